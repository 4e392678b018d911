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
WINDOW = FIRST_EDGE + (SETTLE_CYCLES + KEPT_CYCLES - 1) * RING + LATEST
STEP = "1p"
MAX_STEP = "10p"
GUARD = 30e-12  # kept after the last edge read, beyond the last two steps, which ngspice evens out before a stop
GROWTH = 30e-12  # allowance for one code step on the edge of the code before
SKEW_WINDOW = WINDOW + RING / 2
SKEW_ALLOWANCE = 100e-12  # start skew that the skew deck's stop leaves room for
LOAD = "47f"  # drawn slicer clk (17 fF extracted), demux ck and wire
WORKERS = 2
SUPPLY_STEP = 0.01  # of vdd each side, small so that the slope is local
SUPPLY_CODES = (0, MIDDLE_DELAY, CODES - 1)
SUPPLY_LABELS = ("low", "nominal", "high")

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


def _stop_lines(vdd, full):
    """Stop of the next code's run, from the first output edge of this one.

    The step control only looks back and MAX_STEP is explicit, so a run that stops GUARD after the
    last edge read holds the same samples as the whole window up to there. The next code's third
    rising edge is taken as this code's first plus two periods and one code step. The duty of a
    deck with full figures also reads a fourth rising edge where one falls inside the window.
    """
    third = (SETTLE_CYCLES + KEPT_CYCLES - 1) * RING
    lines = [f"meas tran first when v(out)={vdd / 2:g} rise=1",
             f"let stop = first + {third + GROWTH + GUARD:.4e}"]
    if full:
        lines += [f"if first + {third + RING:.4e} lt {WINDOW + GUARD:.4e}",
                  f"  let stop = first + {third + RING + GROWTH + GUARD:.4e}", "end"]
    return lines + [f"if stop gt {WINDOW:.4e}", f"  let stop = {WINDOW:.4e}", "end"]


def _deck(ctx, name, codes, full, predicted=True):
    netlist = ctx.netlist.read_text().lower()
    source, series, driver = _clock(netlist)
    if ".subckt clkbuf" in netlist:
        driver = "vbuf vbuf 0 {vdd}\n" + driver

    # The window starts at zero because edges are paired by count, and the
    # insertion delay at ss is longer than one period.
    nodes = " ".join(f"v(xdelay.{node})" for node in NODES) if full else ""
    runs = [f"let stop = {WINDOW:.4e}"]
    for index, code in enumerate(codes):
        probes = "v(in) v(out)" + (" i(vvdd)" if full else "") + (f" {nodes}" if full and code == CODES - 1 else "")
        if full and code == CODES - 1:
            runs.append(f"let stop = {WINDOW:.4e}")
        runs += [
            _code_lines(code, ctx.vdd),
            f"tran {STEP} $&stop 0 {MAX_STEP}",
            f"wrdata code{code:03d}.txt {probes}",
        ]
        if predicted and index < len(codes) - 1:
            runs += _stop_lines(ctx.vdd, full)
    saved = "v(in) v(out)" + (f" i(vvdd) {nodes}" if full else "")
    return spice.run(ctx, name, _body(ctx, f"{source}\n{series}\n{driver}", saved, runs))


def _body(ctx, clock, saved, runs):
    """A delay line at a code on vdd behind the clock lines, saving saved over the control runs."""
    return f"""
vvdd vdd 0 {{vdd}}
{clock}
{spice.code_sources("d", 0, BITS, ctx.vdd)}
xdelay in out {' '.join(f"d{bit}" for bit in range(BITS))} vdd 0 delay
cload out 0 {LOAD}
* With a tight truncation limit, 10 ps steps give every code step within 1 ps of a 2 ps run at ff, at a quarter of the CPU.
.options trtol=1 klu
.control
{spice.WRITE}
save {saved}
{chr(10).join(runs)}
.endc
"""


def holds_figures(t, target, level, window=WINDOW, full=False):
    """Whether a run that ended at t[-1] holds every edge that the figures read, GUARD before its end.

    A run of the whole window always does. Otherwise the third rising edge must be there, and with
    full also the second falling edge and every rising edge of the window, the next one being a
    period after the last.
    """
    if t[-1] >= window * (1 - 1e-9):
        return True
    count = SETTLE_CYCLES + KEPT_CYCLES
    rises = measure.crossings(t, target, level, +1)
    if rises.size < count:
        return False
    last = rises[count - 1]
    if full:
        falls = measure.crossings(t, target, level, -1)
        if falls.size < count - 1 or rises[-1] + RING < window + GUARD:
            return False
        last = max(rises[-1], falls[count - 2])
    return last + GUARD <= t[-1]


def _skew_deck(ctx, name, stop):
    """Two cells at the middle code, one fed the clock and the other its complement."""
    netlist = ctx.netlist.read_text().lower()

    # The second cell starts with its input high, as an edge clock on a complementary ring phase does.
    lines = []
    for cell, start, end in (("a", 0, "{vdd}"), ("b", "{vdd}", 0)):
        lines += _clock(netlist, cell, start, end) + [
            f"xdelay{cell} in{cell} out{cell} {' '.join(f'd{bit}' for bit in range(BITS))} vdd 0 delay",
            f"cload{cell} out{cell} 0 {LOAD}",
        ]
    body = f"""
vvdd vdd 0 {{vdd}}
vbuf vbuf 0 {{vdd}}
{chr(10).join(lines)}
{spice.code_sources("d", MIDDLE_DELAY, BITS, ctx.vdd)}
.options trtol=1 klu
.control
{spice.WRITE}
save v(ina) v(outa) v(inb) v(outb)
tran {STEP} {stop:.4e} 0 {MAX_STEP}
wrdata skew.txt v(ina) v(outa) v(inb) v(outb)
.endc
"""
    return spice.run(ctx, name, body) / "skew.txt"


def _skew(ctx, middle):
    """Start skew at the middle code. The run stops SKEW_ALLOWANCE after the second cell's third
    rising edge as the sweep places it, and is run again over the whole window when it falls short."""
    stop = min(SKEW_WINDOW, middle["start"] + RING / 2 + middle["rise"] + SKEW_ALLOWANCE + GUARD)
    path = _skew_deck(ctx, "delayskew", stop)
    data = spice.read(path)
    level = ctx.vdd / 2
    if not all(holds_figures(data["time"], data[f"v(out{cell})"], level, SKEW_WINDOW) for cell in "ab"):
        path = _skew_deck(ctx, "delayskewrerun", SKEW_WINDOW)
        data = spice.read(path)
    try:
        return start_skew(data["time"], data["v(ina)"], data["v(outa)"], data["v(inb)"], data["v(outb)"], level,
                          SETTLE_CYCLES + KEPT_CYCLES)
    except ValueError as error:
        raise spice.SimulationError(f"delay: {path.name}: {error}") from None


def stepped_supplies(vdd):
    return tuple(vdd * (1 + sign * SUPPLY_STEP) for sign in (-1, 0, 1))


def _supply_deck(ctx, name, codes, predicted=True):
    """Clock buffer and delay line on one supply, stepped below and above vdd at each code, while the
    clock source keeps its swing at vdd as a ring on its own regulated rail drives it. The code bits
    follow the stepped supply, as the edge clocks' tied bit does in the lane."""
    netlist = ctx.netlist.read_text().lower()
    if ".subckt clkbuf" not in netlist:
        raise spice.SimulationError("delay: the supply decks need the clock buffer in the netlist")
    source, series, driver = _clock(netlist)

    # Each code starts over the whole window, and its higher supplies, whose delays are shorter,
    # stop as the code sweep does.
    runs = []
    for code in codes:
        runs.append(f"let stop = {WINDOW:.4e}")
        for index, (label, supply) in enumerate(zip(SUPPLY_LABELS, stepped_supplies(ctx.vdd))):
            runs += [
                f"alter vvdd dc = {supply:.6g}",
                f"alter vbuf dc = {supply:.6g}",
                _code_lines(code, f"{supply:.6g}"),
                f"tran {STEP} $&stop 0 {MAX_STEP}",
                f"wrdata supply{code:03d}_{label}.txt v(src) v(in) v(out)",
            ]
            if predicted and index < len(SUPPLY_LABELS) - 1:
                runs += _stop_lines(supply, False)
    return spice.run(ctx, name, _body(ctx, f"vbuf vbuf 0 {{vdd}}\n{source}\n{series}\n{driver}", "v(src) v(in) v(out)",
                                      runs))


def _supply_sweep(ctx):
    """Data file of every code and supply, the longest code in a deck of its own beside the other two.
    A run that stopped before its third output edge is run again over the whole window."""
    halves = (SUPPLY_CODES[-1:], SUPPLY_CODES[:-1])
    with ThreadPoolExecutor(WORKERS) as pool:
        folders = list(pool.map(lambda item: _supply_deck(ctx, *item),
                                [(f"delaysupply{k}", half) for k, half in enumerate(halves)]))
    files = {(code, label): folder / f"supply{code:03d}_{label}.txt"
             for folder, half in zip(folders, halves) for code in half for label in SUPPLY_LABELS}

    short = set()
    for (code, label), path in files.items():
        data = spice.read(path)
        supply = stepped_supplies(ctx.vdd)[SUPPLY_LABELS.index(label)]
        if not holds_figures(data["time"], data["v(out)"], supply / 2):
            short.add(code)
    if short:
        folder = _supply_deck(ctx, "delaysupplyrerun", sorted(short), predicted=False)
        files.update({(code, label): folder / f"supply{code:03d}_{label}.txt"
                      for code in short for label in SUPPLY_LABELS})
    return files


def _sweep(ctx, codes, full):
    """Run the codes in two decks side by side and return each code's data file. A code whose run
    stopped before an edge that the figures read is run again over the whole window."""
    halves = (codes[: len(codes) // 2], codes[len(codes) // 2:])
    with ThreadPoolExecutor(WORKERS) as pool:
        folders = list(pool.map(lambda item: _deck(ctx, *item, full),
                                [(f"delay{k}", half) for k, half in enumerate(halves)]))
    files = {code: folder / f"code{code:03d}.txt" for folder, half in zip(folders, halves) for code in half}

    short = []
    for code, path in files.items():
        data = spice.read(path)
        if not holds_figures(data["time"], data["v(out)"], ctx.vdd / 2, full=full):
            short.append(code)
    if short:
        folder = _deck(ctx, "delayrerun", short, full, predicted=False)
        files.update({code: folder / f"code{code:03d}.txt" for code in short})
    return files


# EDGES

def paired_delays(t, source, target, level, direction, count, target_level=None):
    """Delay from each of the first count source edges to the target edge of the same rank.

    Both waveforms start settled at zero time, so the k-th target edge answers
    the k-th source edge whatever the insertion delay. The target crosses at level
    unless target_level is given.
    """
    count = int(count)
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    starts = measure.crossings(t, source, level, direction)
    ends = measure.crossings(t, target, level if target_level is None else target_level, direction)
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


def supply_slope(delays, supplies):
    """Mean of the slopes below and above the middle of three supplies, in seconds per volt."""
    delays, supplies = np.asarray(delays, float), np.asarray(supplies, float)
    if delays.shape != (3,) or supplies.shape != (3,):
        raise ValueError(f"{delays.size} delays and {supplies.size} supplies, expected 3 of each")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(supplies))):
        raise ValueError("a delay or a supply is not finite")
    if not np.all(np.diff(supplies) > 0):
        raise ValueError("the supplies do not rise")
    return float(np.mean(np.diff(delays) / np.diff(supplies)))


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

def _rise(data, vdd, path):
    count = SETTLE_CYCLES + KEPT_CYCLES
    try:
        return paired_delays(data["time"], data["v(in)"], data["v(out)"], vdd / 2, +1, count)
    except ValueError as error:
        raise spice.SimulationError(f"delay: {path.name}: {error}") from None


def _code_figures(path, vdd, last):
    data = spice.read(path)
    t = data["time"]
    count = SETTLE_CYCLES + KEPT_CYCLES
    rise = _rise(data, vdd, path)
    try:
        fall = paired_delays(t, data["v(in)"], data["v(out)"], vdd / 2, -1, count - 1)
    except ValueError as error:
        raise spice.SimulationError(f"delay: {path.name}: {error}") from None
    starts = measure.crossings(t, data["v(in)"], vdd / 2, +1)
    figures = dict(rise=rise[-1], fall=fall[-1], settle=abs(rise[-1] - rise[-2]), start=starts[count - 1])

    # OUTPUT DUTY AND CURRENT OVER THE KEPT CYCLES
    kept = t >= starts[SETTLE_CYCLES] + rise[SETTLE_CYCLES] - EDGE
    figures["duty"] = measure.duty(t[kept], data["v(out)"][kept], vdd / 2)
    cycle = (t >= starts[SETTLE_CYCLES]) & (t <= starts[SETTLE_CYCLES] + RING)
    figures["current"] = -np.trapezoid(data["i(vvdd)"][cycle], t[cycle]) / (t[cycle][-1] - t[cycle][0])

    if last:
        settled = t >= starts[SETTLE_CYCLES]
        figures["swing"] = max(slowest_swing(t[settled], data[f"v(xdelay.{node})"][settled], vdd) for node in NODES)
    return figures


def _path_delays(path, vdd, supply):
    """Rising delays at the third edge from the ring-phase input to the buffer's output and to the
    delay's output. The source crosses at half its own swing and the outputs at half their supply."""
    data = spice.read(path)
    count = SETTLE_CYCLES + KEPT_CYCLES
    try:
        return [paired_delays(data["time"], data["v(src)"], data[node], vdd / 2, +1, count, supply / 2)[-1]
                for node in ("v(in)", "v(out)")]
    except ValueError as error:
        raise spice.SimulationError(f"delay: {path.name}: {error}") from None


def supply_figures(ctx):
    """Insertion delay against supply at each of SUPPLY_CODES, as ps per mV."""
    files = _supply_sweep(ctx)
    steps = stepped_supplies(ctx.vdd)
    slopes, buffer = {}, None
    for code in SUPPLY_CODES:
        delays = np.array([_path_delays(files[(code, label)], ctx.vdd, supply)
                           for label, supply in zip(SUPPLY_LABELS, steps)])
        try:
            slopes[code] = supply_slope(delays[:, 1], steps)
            if code == MIDDLE_DELAY:
                buffer = supply_slope(delays[:, 0], steps)
        except ValueError as error:
            raise spice.SimulationError(f"delay: supply slope at code {code}: {error}") from None

    # Magnitudes, so that a row with a lone max can never pass on a negative slope.
    return {
        "delay_supply_ps_per_mv": abs(slopes[MIDDLE_DELAY]) * 1e9,
        "delay_supply_max_ps_per_mv": max(abs(slope) for slope in slopes.values()) * 1e9,
        "clkbuf_supply_ps_per_mv": abs(buffer) * 1e9,
    }


def _measured(ctx, full):
    """Figures of every code, or with full False only the rising delays. The model fit takes the
    rising delays alone, so its sweep stops at the third rising edge of every code."""
    key = (str(ctx.workdir), ctx.corner, str(ctx.netlist))
    if (key, True) in _sweeps:
        return _sweeps[(key, True)]
    if (key, full) not in _sweeps:
        files = _sweep(ctx, list(range(CODES)), full)
        if full:
            _sweeps[(key, full)] = [_code_figures(files[code], ctx.vdd, code == CODES - 1) for code in range(CODES)]
        else:
            _sweeps[(key, full)] = [dict(rise=_rise(spice.read(files[code]), ctx.vdd, files[code])[-1])
                                    for code in range(CODES)]
    return _sweeps[(key, full)]


def table(ctx):
    """Rising delay of every code into the lane's slicer-clock load, in seconds."""
    return np.array([code["rise"] for code in _measured(ctx, full=False)])


def run(ctx):
    codes = _measured(ctx, full=True)
    rise = np.array([code["rise"] for code in codes])
    settle = max(code["settle"] for code in codes)

    # A delay still moving between the kept cycles means the nodes have not settled.
    if settle > 1e-12:
        raise spice.SimulationError(f"delay: rising delay moves {settle * 1e12:.2f} ps between cycles")

    # A cell whose input starts high must match one whose input starts low, because the edge
    # clocks come from complementary ring phases.
    middle = codes[MIDDLE_DELAY]
    skew = _skew(ctx, middle)

    early, late, step = measure.delay_metrics(rise, middle=MIDDLE_DELAY, ui=UI, codes=CODES)
    duty = np.array([code["duty"] for code in codes])
    figures = {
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
    figures.update(supply_figures(ctx))
    return figures
