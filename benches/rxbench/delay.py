from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, spice
from .levels import MIDDLE_DELAY, UI

BITS = 7
CODES = 2**BITS
NODES = tuple(f"n{k}" for k in range(1, 9))  # loaded nodes of the cell
RING = 2e-9
EDGE = 60e-12
SOURCE_OHMS = 200.0
FIRST_EDGE = 0.1e-9
SETTLE_CYCLES = 1
KEPT_CYCLES = 2
LATEST = 1.5 * RING  # longest insertion delay the window leaves room for
STEP = "1p"
MAX_STEP = "10p"
LOAD = "47f"  # drawn slicer clk (17 fF extracted), demux ck and wire
WORKERS = 2

_sweeps = {}


# DECK

def _code_lines(code, vdd):
    return "\n".join(f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(BITS))


def _clock(netlist, name="", start=0, end="{vdd}"):
    """Clock source and its driver into net in<name>, through the ring's own phase buffer when the
    cell is there. The buffer's supply vbuf is left to the deck."""
    high = RING / 2 - EDGE
    if ".subckt clkbuf" in netlist:
        driver = f"xbuf{name} src{name} in{name} vbuf 0 clkbuf"
    else:
        driver = f"rsrc{name} src{name} in{name} 50"
    return [
        f"vclk{name} clk{name} 0 pulse({start} {end} {FIRST_EDGE:.4e} {EDGE:.1e} {EDGE:.1e} {high:.4e} {RING:.1e})",
        f"rclk{name} clk{name} src{name} {SOURCE_OHMS}",
        driver,
    ]


def _deck(ctx, name, codes):
    netlist = ctx.netlist.read_text().lower()
    stop = FIRST_EDGE + (SETTLE_CYCLES + KEPT_CYCLES - 1) * RING + LATEST
    source, series, driver = _clock(netlist)
    if ".subckt clkbuf" in netlist:
        driver = "vbuf vbuf 0 {vdd}\n" + driver

    # The window starts at zero because edges are paired by count, and the
    # insertion delay at ss is longer than one period.
    nodes = " ".join(f"v(xdelay.{node})" for node in NODES)
    runs = []
    for code in codes:
        probes = "v(in) v(out) i(vvdd)" + (f" {nodes}" if code == CODES - 1 else "")
        runs += [
            _code_lines(code, ctx.vdd),
            f"tran {STEP} {stop:.4e} 0 {MAX_STEP}",
            f"wrdata code{code:03d}.txt {probes}",
        ]
    body = f"""
vvdd vdd 0 {{vdd}}
{source}
{series}
{driver}
{spice.code_sources("d", 0, BITS, ctx.vdd)}
xdelay in out {' '.join(f"d{bit}" for bit in range(BITS))} vdd 0 delay
cload out 0 {LOAD}
* With a tight truncation limit, 10 ps steps give every code step within 1 ps of a 2 ps run at ff, at a quarter of the CPU.
.options trtol=1
.control
{spice.WRITE}
save v(in) v(out) i(vvdd) {nodes}
{chr(10).join(runs)}
.endc
"""
    return spice.run(ctx, name, body)


def _skew_deck(ctx):
    """Two cells at the middle code, one fed the clock and the other its complement."""
    netlist = ctx.netlist.read_text().lower()
    stop = FIRST_EDGE + (SETTLE_CYCLES + KEPT_CYCLES - 1) * RING + RING / 2 + LATEST

    # The second cell starts with its input high, as an edge clock on a complementary ring phase does.
    lines = []
    for name, start, end in (("a", 0, "{vdd}"), ("b", "{vdd}", 0)):
        lines += _clock(netlist, name, start, end) + [
            f"xdelay{name} in{name} out{name} {' '.join(f'd{bit}' for bit in range(BITS))} vdd 0 delay",
            f"cload{name} out{name} 0 {LOAD}",
        ]
    body = f"""
vvdd vdd 0 {{vdd}}
vbuf vbuf 0 {{vdd}}
{chr(10).join(lines)}
{spice.code_sources("d", MIDDLE_DELAY, BITS, ctx.vdd)}
.options trtol=1
.control
{spice.WRITE}
save v(ina) v(outa) v(inb) v(outb)
tran {STEP} {stop:.4e} 0 {MAX_STEP}
wrdata skew.txt v(ina) v(outa) v(inb) v(outb)
.endc
"""
    return spice.run(ctx, "delayskew", body) / "skew.txt"


def _sweep(ctx, codes):
    """Run the codes in two decks side by side and return each code's data file."""
    halves = (codes[: len(codes) // 2], codes[len(codes) // 2:])
    with ThreadPoolExecutor(WORKERS) as pool:
        folders = list(pool.map(lambda item: _deck(ctx, *item), [(f"delay{k}", half) for k, half in enumerate(halves)]))
    return {code: folder / f"code{code:03d}.txt" for folder, half in zip(folders, halves) for code in half}


# EDGES

def paired_delays(t, source, target, level, direction, count):
    """Delay from each of the first count source edges to the target edge of the same rank.

    Both waveforms start settled at zero time, so the k-th target edge answers
    the k-th source edge whatever the insertion delay.
    """
    count = int(count)
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    starts = measure.crossings(t, source, level, direction)
    ends = measure.crossings(t, target, level, direction)
    if starts.size < count or ends.size < count:
        raise ValueError(f"{starts.size} source and {ends.size} target edges, expected {count} of each")
    if ends.size > starts.size:
        raise ValueError(f"{ends.size} target edges against {starts.size} source edges")
    delays = ends[:count] - starts[:count]
    if np.any(delays <= 0):
        raise ValueError("a target edge comes before its source edge")
    return delays


def start_skew(t, first_in, first_out, second_in, second_out, level, count):
    """Magnitude of the difference between two cells' rising delays at the count-th edge."""
    first = paired_delays(t, first_in, first_out, level, +1, count)[-1]
    second = paired_delays(t, second_in, second_out, level, +1, count)[-1]
    return abs(first - second)


def slowest_swing(t, v, vdd):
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
    if worst == 0.0:
        raise ValueError("no complete 10-90 transition")
    return worst


# FIGURES

def _code_figures(path, vdd, last):
    data = spice.read(path)
    t = data["time"]
    count = SETTLE_CYCLES + KEPT_CYCLES
    try:
        rise = paired_delays(t, data["v(in)"], data["v(out)"], vdd / 2, +1, count)
        fall = paired_delays(t, data["v(in)"], data["v(out)"], vdd / 2, -1, count - 1)
    except ValueError as error:
        raise spice.SimulationError(f"delay: {path.name}: {error}") from None
    figures = dict(rise=rise[-1], fall=fall[-1], settle=abs(rise[-1] - rise[-2]))

    # OUTPUT DUTY AND CURRENT OVER THE KEPT CYCLES
    starts = measure.crossings(t, data["v(in)"], vdd / 2, +1)
    kept = t >= starts[SETTLE_CYCLES] + rise[SETTLE_CYCLES] - EDGE
    figures["duty"] = measure.duty(t[kept], data["v(out)"][kept], vdd / 2)
    cycle = (t >= starts[SETTLE_CYCLES]) & (t <= starts[SETTLE_CYCLES] + RING)
    figures["current"] = -np.trapezoid(data["i(vvdd)"][cycle], t[cycle]) / (t[cycle][-1] - t[cycle][0])

    if last:
        settled = t >= starts[SETTLE_CYCLES]
        figures["swing"] = max(slowest_swing(t[settled], data[f"v(xdelay.{node})"][settled], vdd) for node in NODES)
    return figures


def _measured(ctx):
    key = (str(ctx.workdir), ctx.corner, str(ctx.netlist))
    if key not in _sweeps:
        files = _sweep(ctx, list(range(CODES)))
        _sweeps[key] = [_code_figures(files[code], ctx.vdd, code == CODES - 1) for code in range(CODES)]
    return _sweeps[key]


def table(ctx):
    """Rising delay of every code into the lane's slicer-clock load, in seconds."""
    return np.array([code["rise"] for code in _measured(ctx)])


def run(ctx):
    codes = _measured(ctx)
    rise = np.array([code["rise"] for code in codes])
    settle = max(code["settle"] for code in codes)

    # A delay still moving between the kept cycles means the nodes have not settled.
    if settle > 1e-12:
        raise spice.SimulationError(f"delay: rising delay moves {settle * 1e12:.2f} ps between cycles")

    # A cell whose input starts high must match one whose input starts low, because the edge
    # clocks come from complementary ring phases.
    path = _skew_deck(ctx)
    data = spice.read(path)
    try:
        skew = start_skew(data["time"], data["v(ina)"], data["v(outa)"], data["v(inb)"], data["v(outb)"], ctx.vdd / 2,
                          SETTLE_CYCLES + KEPT_CYCLES)
    except ValueError as error:
        raise spice.SimulationError(f"delay: {path.name}: {error}") from None

    early, late, step = measure.delay_metrics(rise, middle=MIDDLE_DELAY, ui=UI, codes=CODES)
    duty = np.array([code["duty"] for code in codes])
    middle = codes[MIDDLE_DELAY]
    return {
        "delay_early_ui": early,
        "delay_late_ui": late,
        "delay_step_ui": step,
        "delay_mid_ps": float(middle["rise"] * 1e12),
        "delay_fall_mid_ps": float(middle["fall"] * 1e12),
        "delay_node_swing_ps": float(codes[-1]["swing"] * 1e12),
        "delay_duty_pct": float(duty[np.argmax(np.abs(duty - 0.5))] * 100),
        "delay_current_ua": float(middle["current"] * 1e6),
        "delay_start_skew_ps": float(skew * 1e12),
    }
