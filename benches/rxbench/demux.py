import numpy as np

from . import measure, spice
from .prbs import prbs

RING = 2e-9
EDGE = 40e-12
SLICER_DELAY = 150e-12
SOURCE_OHMS = 500.0
FIRST_EDGE = 0.1e-9
SETTLE_CYCLES = 4
LANE_BITS = 40


def pulse(node, vdd, delay):
    high = RING / 2 - EDGE
    return f"v{node} {node} 0 pulse(0 {vdd} {delay:.4e} {EDGE:.1e} {EDGE:.1e} {high:.4e} {RING:.1e})"


def pwl(node, vdd, times, bits):
    points = [(0.0, 0.0)]
    level = 0
    for time, bit in zip(times, bits):
        if bit != level:
            points += [(time - EDGE / 2, level * vdd), (time + EDGE / 2, bit * vdd)]
            level = bit
    text = " ".join(f"{t:.5e} {v:.4g}" for t, v in points)
    return f"v{node} {node}_src 0 pwl({text})\nr{node} {node}_src {node} {SOURCE_OHMS}"


def run(ctx):
    vdd = ctx.vdd
    cycles = SETTLE_CYCLES + LANE_BITS + 4
    bits = prbs(7, 4 * cycles).astype(int)
    stop = FIRST_EDGE + cycles * RING

    # STIMULUS
    sources = []
    for lane in range(4):
        rise = FIRST_EDGE + lane * RING / 4
        sources.append(pulse(f"ck{lane}", vdd, rise))
        decisions = rise + EDGE / 2 + RING * np.arange(cycles) + SLICER_DELAY
        sources.append(pwl(f"d{lane}", vdd, decisions, bits[lane::4]))

    ports = " ".join([f"d{k}" for k in range(4)] + [f"ck{k}" for k in range(4)] + [f"q{k}" for k in range(8)])
    probes = " ".join(f"v(q{k})" for k in range(8))
    body = f"""
vvdd vdd 0 {vdd}
xdemux {ports} clk250 vdd 0 demux
* a nodeset is lost in gmin stepping, so the divider start is pinned low
.ic v(xdemux.div)=0 v(xdemux.fdiv_s1)={vdd}
{chr(10).join(sources)}
.control
tran 20p {stop:.4e}
{spice.WRITE}
wrdata demux.txt {probes} v(clk250) i(vvdd)
.endc
"""
    folder = spice.run(ctx, "demux", body)
    data = spice.read(folder / "demux.txt")
    t = data["time"]

    # SAMPLES AT CLK250 FALLING
    settle = FIRST_EDGE + SETTLE_CYCLES * RING
    waves = [data[f"v(q{k})"] for k in range(8)]
    falls = measure.crossings(t, data["v(clk250)"], vdd / 2, -1)
    rises = measure.crossings(t, data["v(clk250)"], vdd / 2, +1)
    words = measure.sample_bus(t, waves, data["v(clk250)"], vdd / 2)[falls > settle]
    falls = falls[falls > settle]
    if len(falls) < 8 or len(rises) < 8:
        raise spice.SimulationError(f"demux: clk250 has {len(falls)} falling edges after settling")
    received = words.astype(int).reshape(-1)

    # WORD ALIGNMENT
    # The divider has no reset, so q0 can start on bit 8m or on bit 8m + 4. The shift mod 8 tells which.
    shift, errors, checked = measure.align(bits, received, len(bits) - len(received), len(received))

    # SUPPLY CURRENT OVER WHOLE CLK250 PERIODS
    start = rises[rises > settle][0]
    periods = int((rises[-1] - start) / (2 * RING))
    window = (t >= start) & (t <= start + periods * 2 * RING)
    current = -np.trapezoid(data["i(vvdd)"][window], t[window]) / (periods * 2 * RING)

    # Q MARGINS AROUND THE SAMPLING EDGE
    changes = np.concatenate([measure.crossings(t, wave, vdd / 2, 0) for wave in waves])
    changes = changes[(changes > falls[0]) & (changes < falls[-1])]
    after = np.searchsorted(falls, changes)
    setup = np.min(falls[after] - changes)
    hold = np.min(changes - falls[after - 1])

    settled = rises[rises > settle]
    high = [falls[falls > rise][0] - rise for rise in settled[:-1]]
    return {
        "demux_errors": float(errors),
        "demux_bits_checked": float(checked),
        "demux_word_phase": float(shift % 8),
        "demux_current_ua": current * 1e6,
        "demux_setup_margin_ps": setup * 1e12,
        "demux_hold_margin_ps": hold * 1e12,
        "demux_clk250_duty": float(np.mean(high) / (2 * RING)),
    }
