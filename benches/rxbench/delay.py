import numpy as np

from . import measure, spice

CODES = 64
MIDDLE = 32
UI = 500e-12
RING = 2e-9
EDGE = 60e-12
SOURCE_OHMS = 200.0
FIRST_EDGE = 0.1e-9
SETTLE_CYCLES = 3
KEPT_CYCLES = 2
STEP = "1p"
MAX_STEP = "2p"
LOAD = "35f"  # slicer clk, demux ck and wire


def _code_lines(code, vdd):
    return "\n".join(f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(6))


def _deck(ctx, codes):
    netlist = ctx.netlist.read_text().lower()
    high = RING / 2 - EDGE
    stop = FIRST_EDGE + (SETTLE_CYCLES + KEPT_CYCLES + 0.5) * RING
    start = FIRST_EDGE + SETTLE_CYCLES * RING - 0.2e-9

    # Drive through the ring's own phase buffer when the cell is there.
    if ".subckt clkbuf" in netlist:
        driver = "vbuf vbuf 0 {vdd}\nxbuf src in vbuf 0 clkbuf"
    else:
        driver = "rsrc src in 50"

    runs = []
    for code in codes:
        runs += [
            _code_lines(code, ctx.vdd),
            f"tran {STEP} {stop:.4e} {start:.4e} {MAX_STEP}",
            f"wrdata code{code:02d}.txt v(in) v(out) v(xdelay.n1) v(xdelay.n2) i(vvdd)",
        ]
    body = f"""
vvdd vdd 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} {EDGE:.1e} {EDGE:.1e} {high:.4e} {RING:.1e})
rclk clk src {SOURCE_OHMS}
{driver}
{spice.code_sources("d", 0, 6, ctx.vdd)}
xdelay in out d0 d1 d2 d3 d4 d5 vdd 0 delay
cload out 0 {LOAD}
.control
{spice.WRITE}
{chr(10).join(runs)}
.endc
"""
    return spice.run(ctx, "delay", body)


def _edges(name, t, v, level, direction, count):
    found = measure.crossings(t, v, level, direction)
    if found.size < count:
        raise spice.SimulationError(f"delay: {name} has {found.size} crossings, expected {count}")
    return found


def _swing(t, v, vdd):
    """Slowest 10-90 transition of a node, rising or falling."""
    worst = 0.0
    for direction in (+1, -1):
        low = measure.crossings(t, v, 0.1 * vdd, direction)
        high = measure.crossings(t, v, 0.9 * vdd, direction)
        first, second = (low, high) if direction > 0 else (high, low)
        for begin in first:
            after = second[second > begin]
            if after.size:
                worst = max(worst, after[0] - begin)
    return worst


def _figures(folder, vdd):

    rise = np.empty(CODES)
    fall = np.empty(CODES)
    settle = np.empty(CODES)
    duty = np.empty(CODES)
    for code in range(CODES):
        data = spice.read(folder / f"code{code:02d}.txt")
        t = data["time"]

        # DELAY FROM THE LATEST INPUT EDGE
        delays = {}
        for direction in (+1, -1):
            source = _edges("in", t, data["v(in)"], vdd / 2, direction, KEPT_CYCLES)
            target = _edges("out", t, data["v(out)"], vdd / 2, direction, KEPT_CYCLES)
            target = target[target > source[0]]
            before = np.searchsorted(source, target) - 1
            delays[direction] = target - source[before]
        if delays[+1].size < 2 or delays[-1].size < 1:
            raise spice.SimulationError(f"delay: code {code} has too few output edges after the first input edge")
        rise[code] = delays[+1][-1]
        fall[code] = delays[-1][-1]
        settle[code] = abs(delays[+1][-1] - delays[+1][-2])

        # OUTPUT DUTY
        # Start a little early so that the first rising crossing is inside the window.
        window = t >= _edges("out", t, data["v(out)"], vdd / 2, +1, 1)[0] - EDGE
        duty[code] = measure.duty(t[window], data["v(out)"][window], vdd / 2)

        if code == CODES - 1:
            swing = max(_swing(t, data[f"v(xdelay.{node})"], vdd) for node in ("n1", "n2"))
        if code == MIDDLE:
            edges = _edges("in", t, data["v(in)"], vdd / 2, +1, 2)
            window = (t >= edges[-2]) & (t <= edges[-1])
            current = -np.trapezoid(data["i(vvdd)"][window], t[window]) / (edges[-1] - edges[-2])

    # A delay still moving between the kept cycles means the nodes have not settled.
    if settle.max() > 1e-12:
        raise spice.SimulationError(f"delay: rising delay moves {settle.max() * 1e12:.2f} ps between cycles")

    early, late, step = measure.delay_metrics(rise, middle=MIDDLE, ui=UI, codes=CODES)
    worst_duty = duty[np.argmax(np.abs(duty - 0.5))]
    return {
        "delay_early_ui": early,
        "delay_late_ui": late,
        "delay_step_ui": step,
        "delay_mid_ps": float(rise[MIDDLE] * 1e12),
        "delay_fall_mid_ps": float(fall[MIDDLE] * 1e12),
        "delay_node_swing_ps": float(swing * 1e12),
        "delay_duty_pct": float(worst_duty * 100),
        "delay_current_ua": float(current * 1e6),
    }


def run(ctx):
    return _figures(_deck(ctx, range(CODES)), ctx.vdd)
