import numpy as np

from . import spice

PERIOD = 2e-9
FIRST_EDGE = 0.5e-9
EDGE = 30e-12
COMMON_MODE = 1.2
SOURCE_OHMS = 300.0
SEARCH_STEPS = 9


def code_bits(code):
    """Two's complement bits of a signed trim code, t0 first."""
    if not -64 <= code <= 63:
        raise ValueError(f"trim code {code} outside -64 ... 63")
    return code & 0x7F


def deck(ctx, differential, code, cycles):
    vdd = ctx.vdd
    stop = FIRST_EDGE + cycles * PERIOD
    high = PERIOD / 2 - EDGE
    return f"""
* SUPPLIES
vdd vdd 0 {vdd}
vsup sup 0 {vdd}
iref sup ib 20u

* INPUT THROUGH THE CTLE OUTPUT RESISTANCE
vcm cm 0 {COMMON_MODE}
vdiff diff 0 {differential}
einp inps cm diff 0 0.5
einn inns cm diff 0 -0.5
rinp inps inp {SOURCE_OHMS}
rinn inns inn {SOURCE_OHMS}
cinp inp 0 30f
cinn inn 0 30f

* CLOCK
vclk clks 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2} {EDGE} {EDGE} {high} {PERIOD})
rclk clks clk 50

* TRIM CODE
{spice.code_sources("t", code_bits(code), 7, vdd)}

xslicer inp inn clk qp qn t0 t1 t2 t3 t4 t5 t6 ib vdd 0 slicer

* DEMUX FLIP-FLOP INPUTS
xloadpn qpb qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadpp qpb qp sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadnn qnb qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadnp qnb qn sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
{spice.WRITE}
tran 2p {stop}
wrdata wave.txt v(clk) v(qp) v(qn) v(inp) v(inn) v(inps) v(inns) i(vdd) i(vclk)
.endc
"""


def simulate(ctx, name, differential, code=0, cycles=3):
    folder = spice.run(ctx, name, deck(ctx, differential, code, cycles))
    return spice.read(folder / "wave.txt")


def rising_edges(cycles):
    return FIRST_EDGE + PERIOD * np.arange(cycles)


def crossing(t, v, level, start, stop):
    window = np.flatnonzero((t >= start) & (t <= stop))
    above = v[window] > level
    flips = np.flatnonzero(above[1:] != above[:-1])
    if flips.size == 0:
        return None
    i = window[flips[0]]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def decisions(wave, cycles):
    """qp > qn just before each precharge, one entry a cycle."""
    t = wave["time"]
    out = []
    for edge in rising_edges(cycles):
        i = np.searchsorted(t, edge + PERIOD / 2 - 50e-12)
        out.append(bool(wave["v(qp)"][i] > wave["v(qn)"][i]))
    return out


def threshold(ctx, code, low, high):
    """Bisect the DC differential input at which qp starts to win, skipping the first cycle."""
    for step in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        wave = simulate(ctx, f"threshold_{code:+d}_{step}", middle, code)
        votes = decisions(wave, 3)[1:]
        if all(votes):
            high = middle
        elif not any(votes):
            low = middle
        else:
            return middle
    return 0.5 * (low + high)


def resolve_ps(ctx):
    # The input flips sign in the middle of every precharge, so each cycle changes the outputs.
    cycles = 4
    level = 0.01
    points = ["0", f"{-level}"]
    for n in range(cycles):
        flip = FIRST_EDGE + n * PERIOD + 0.75 * PERIOD
        sign = -1 if n % 2 else 1
        points += [f"{flip - 10e-12}", f"{-sign * level}", f"{flip + 10e-12}", f"{sign * level}"]
    wave = simulate(ctx, "resolve", f"pwl({' '.join(points)})", cycles=cycles)
    t = wave["time"]
    half = ctx.vdd / 2
    worst = 0.0
    for edge in rising_edges(cycles)[1:]:
        clock = crossing(t, wave["v(clk)"], half, edge - 100e-12, edge + 100e-12)
        outputs = [crossing(t, wave[name], half, clock, edge + PERIOD / 2) for name in ("v(qp)", "v(qn)")]
        if clock is None or None in outputs:
            raise spice.SimulationError("resolve: an output did not switch within the evaluation phase")
        worst = max(worst, max(outputs) - clock)
    return worst * 1e12, wave


def supply_figures(ctx, wave):
    """Average slicer current and clk pin capacitance over two whole cycles after the first."""
    t = wave["time"]
    start, stop = rising_edges(3)[1] - PERIOD / 4, rising_edges(3)[1] + 2 * PERIOD - PERIOD / 4
    span = (t >= start) & (t <= stop)
    current = -np.trapezoid(wave["i(vdd)"][span], t[span]) / (stop - start)
    charges = []
    for edge in rising_edges(3)[1:3]:
        rise = (t >= edge - 50e-12) & (t <= edge + 400e-12)
        charges.append(-np.trapezoid(wave["i(vclk)"][rise], t[rise]))
    return current * 1e6, np.mean(charges) / ctx.vdd * 1e15


def kickback_mv(ctx):
    """Input-node error 250 ps after each clk edge, when the next slicer samples."""
    wave = simulate(ctx, "kickback", 0.01, cycles=3)
    t = wave["time"]
    worst = 0.0
    for edge in rising_edges(3)[1:]:
        for moment in (edge + 250e-12, edge + PERIOD / 2 + 250e-12):
            i = np.searchsorted(t, moment)
            for node in ("inp", "inn"):
                worst = max(worst, abs(wave[f"v({node})"][i] - wave[f"v({node}s)"][i]))
    return worst * 1e3


def run(ctx):
    figures = {}
    figures["slicer_resolve_ps"], wave = resolve_ps(ctx)
    figures["slicer_current_ua"], figures["slicer_clk_cap_ff"] = supply_figures(ctx, wave)
    figures["slicer_kickback_mv"] = kickback_mv(ctx)

    # TRIM
    near = 4
    above = threshold(ctx, near, -0.05, 0.05)
    below = threshold(ctx, -near, -0.05, 0.05)
    figures["slicer_trim_step_mv"] = (above - below) / (2 * near) * 1e3
    figures["slicer_trim_max_mv"] = threshold(ctx, 63, 0.0, 0.3) * 1e3
    figures["slicer_trim_min_mv"] = threshold(ctx, -64, -0.3, 0.0) * 1e3
    return figures
