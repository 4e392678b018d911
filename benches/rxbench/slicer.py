import math
import re

import numpy as np

from . import spice

PERIOD = 2e-9
FIRST_EDGE = 0.5e-9
EDGE = 30e-12
COMMON_MODE = 1.2
COMMON_LOW = 1.03
COMMON_HIGH = 1.4
SOURCE_OHMS = 300.0
BITS = 8
CODE_MIN = -(2 ** (BITS - 1))
CODE_MAX = 2 ** (BITS - 1) - 1
NEAR_CODE = 4
RESOLVE_LEVEL = 0.01
SMALL_LEVEL = 0.001
RESOLVE_BUDGET = 300e-12
APERTURE_LEVEL = 0.02
GUARD = 10e-12  # run kept after the last sample read, five of the 2 ps steps

# Threshold searches: (name, code, previous decision, low, high), volts
TRIM_POINTS = (
    ("after_one", 0, 1, -0.05, 0.05),
    ("after_zero", 0, -1, -0.05, 0.05),
    ("near_high", NEAR_CODE, 1, -0.05, 0.08),
    ("near_low", -NEAR_CODE, 1, -0.08, 0.05),
    ("top", CODE_MAX, 1, 0.1, 0.45),
    ("below_top", CODE_MAX - 1, 1, 0.1, 0.45),
    ("bottom", CODE_MIN, 1, -0.45, -0.1),
    ("above_bottom", CODE_MIN + 1, 1, -0.45, -0.1),
)
HALVINGS = 13
POINT = re.compile(r"^point (\S+) = (\S+)$", re.MULTILINE)
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
DECIDE_DECK = spice.ROOT / "benches" / "slicer_decide.sp"
CELL_INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/cells/\S+\s*$", re.IGNORECASE)

_memo = {}


def code_bits(code):
    """Two's complement bits of a signed trim code, t0 first."""
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code} outside {CODE_MIN} ... {CODE_MAX}")
    return code & (2**BITS - 1)


def slicer_line():
    pins = " ".join(f"t{k}" for k in range(BITS))
    return f"xslicer inp inn clk qp qn {pins} ib vdd 0 slicer"


def fixture(ctx, common, drive="diff"):
    """Supply, bias, source resistance and flip-flop loads around one slicer, driven from the node drive."""
    return f"""
* SUPPLIES
vdd vdd 0 {ctx.vdd}
vsup sup 0 {ctx.vdd}
iref sup ib 20u

* INPUT THROUGH THE CTLE OUTPUT RESISTANCE
vcm cm 0 {common}
einp inps cm {drive} 0 0.5
einn inns cm {drive} 0 -0.5
rinp inps inp {SOURCE_OHMS}
rinn inns inn {SOURCE_OHMS}
cinp inp 0 30f
cinn inn 0 30f

{slicer_line()}

* DEMUX FLIP-FLOP INPUTS AND THE ROUTE TO THE DEMUX
croute qp 0 5f
xloadpn qpb qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadpp qpb qp sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadnn qnb qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadnp qnb qn sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""


def clock(ctx):
    high = PERIOD / 2 - EDGE
    return f"vclk clks 0 pulse(0 {ctx.vdd} {FIRST_EDGE - EDGE / 2} {EDGE} {EDGE} {high} {PERIOD})\nrclk clks clk 50"


def deck(ctx, differential, code, cycles, common=COMMON_MODE, stop=None):
    stop = stop or FIRST_EDGE + cycles * PERIOD
    return f"""
{fixture(ctx, common)}
vdiff diff 0 {differential}

* CLOCK
{clock(ctx)}

* TRIM CODE
{spice.code_sources("t", code_bits(code), BITS, ctx.vdd)}

.options klu
.control
{spice.WRITE}
tran 2p {stop:.4e} 0 2p
wrdata wave.txt v(clk) v(qp) v(qn) v(inp) v(inn) v(inps) v(inns) i(vdd) i(vclk)
.endc
"""


def simulate(ctx, name, differential, code=0, cycles=3, common=COMMON_MODE, stop=None):
    folder = spice.run(ctx, name, deck(ctx, differential, code, cycles, common, stop))
    return spice.read(folder / "wave.txt")


def rising_edges(cycles):
    return FIRST_EDGE + PERIOD * np.arange(cycles)


def crossing(t, v, level, start, stop, settled=False):
    """First crossing of level in the window, or with settled the last one, if the window ends on
    the other side from where it began."""
    window = np.flatnonzero((t >= start) & (t <= stop))
    above = v[window] > level
    flips = np.flatnonzero(above[1:] != above[:-1])
    if flips.size == 0 or settled and above[0] == above[-1]:
        return None
    i = window[flips[-1] if settled else flips[0]]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def decisions(wave, cycles):
    """qp > qn just before each precharge, one entry a cycle."""
    t = wave["time"]
    out = []
    for edge in rising_edges(cycles):
        i = np.searchsorted(t, edge + PERIOD / 2 - 50e-12)
        out.append(bool(wave["v(qp)"][i] > wave["v(qn)"][i]))
    return out


# THRESHOLD SEARCH
def search_deck(ctx, common, points, halvings=HALVINGS):
    """Bisections of the DC input at which qp wins, each in the cycle after a set previous decision."""
    read = int(round((FIRST_EDGE + PERIOD + PERIOD / 2 - 50e-12) / 50e-12))
    stop = (read + 1) * 50e-12
    steps = []
    for name, code, previous, low, high in points:
        bits = code_bits(code)
        steps += [f"alter vt{k} dc = {ctx.vdd if bits >> k & 1 else 0}" for k in range(BITS)]
        steps += [
            f"alter vprevious dc = {previous}",
            f"let low = {low}",
            f"let high = {high}",
            "let halving = 0",
            f"while halving lt {halvings}",
            "  let middle = (low + high) / 2",
            "  alter vdiff dc = middle",
            f"  tran 50p {stop:.4g} 0 10p",
            "  linearize v(qp)",
            f"  if v(qp)[{read}] gt {ctx.vdd / 2}",
            "    let high = middle",
            "  else",
            "    let low = middle",
            "  end",
            "  destroy all",
            "  let halving = halving + 1",
            "end",
            "let found = (low + high) / 2",
            f'echo "point {name} = $&found"',
        ]
    # The first cycle carries 50 mV of the chosen sign to set the previous decision, and is not read.
    history = FIRST_EDGE + PERIOD / 2
    return f"""
{fixture(ctx, common, drive="sum")}
vdiff diff 0 0
vprevious previous 0 0
vshape shape 0 pwl(0 1 {history - 0.1e-9:.4g} 1 {history + 0.1e-9:.4g} 0)
bsum sum 0 v = v(diff) + 0.05 * v(previous) * v(shape)

* CLOCK
{clock(ctx)}

* TRIM CODE
{spice.code_sources("t", 0, BITS, ctx.vdd)}

.option noinit
.options klu
.control
save v(qp)
{chr(10).join(steps)}
.endc
"""


def parse_points(text, names):
    """Values echoed as 'point NAME = VALUE', one for every name and nothing else."""
    found = {}
    for name, value in POINT.findall(text):
        if name in found:
            raise spice.SimulationError(f"threshold search: point {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise spice.SimulationError(f"threshold search: point {name} = {value} is no number") from None
    missing = [name for name in names if name not in found]
    extra = [name for name in found if name not in names]
    if missing or extra:
        raise spice.SimulationError(f"threshold search: missing {missing}, unexpected {extra}")
    return found


def thresholds(ctx, name, common, points=TRIM_POINTS):
    folder = spice.run(ctx, name, search_deck(ctx, common, points))
    return parse_points((folder / "run.log").read_text(), [point[0] for point in points])


def trim_summary(found):
    """Offset, hysteresis, trim step near code 0, largest end step and reach, in volts."""
    ends = (found["top"] - found["below_top"], found["above_bottom"] - found["bottom"])
    if min(ends) <= 0 or found["near_high"] <= found["near_low"]:
        raise spice.SimulationError("threshold search: the trim is not monotonic")
    return dict(
        offset=0.5 * (found["after_one"] + found["after_zero"]),
        hysteresis=0.5 * abs(found["after_zero"] - found["after_one"]),
        step=(found["near_high"] - found["near_low"]) / (2 * NEAR_CODE),
        end_step=max(ends),
        top=found["top"],
        bottom=found["bottom"],
    )


def trim_figures(ctx, common):
    key = (str(ctx.workdir), ctx.corner, "trim", common)
    if key not in _memo:
        _memo[key] = trim_summary(thresholds(ctx, f"slicer_trim_{common:.2f}", common))
    return _memo[key]


# RESOLUTION
def resolve_s(ctx, common=COMMON_MODE, level=RESOLVE_LEVEL):
    """Worst delay from the clk crossing to both outputs crossing mid-rail, the input flipping every cycle."""
    key = (str(ctx.workdir), ctx.corner, "resolve", common, level)
    if key in _memo:
        return _memo[key]
    cycles = 4
    points = ["0", f"{-level}"]
    for n in range(cycles):
        flip = FIRST_EDGE + n * PERIOD + 0.75 * PERIOD
        sign = -1 if n % 2 else 1
        points += [f"{flip - 10e-12}", f"{-sign * level}", f"{flip + 10e-12}", f"{sign * level}"]
    name = f"slicer_resolve_{common:.2f}_{1e3 * level:g}mv"
    stop = rising_edges(cycles)[-1] + PERIOD / 2 + GUARD
    wave = simulate(ctx, name, f"pwl({' '.join(points)})", cycles=cycles, common=common, stop=stop)
    worst = resolve_time(wave, ctx.vdd, cycles)
    _memo[key] = (worst, wave)
    return worst, wave


def resolve_time(wave, vdd, cycles):
    t = wave["time"]
    half = vdd / 2
    worst = 0.0
    for edge in rising_edges(cycles)[1:]:
        clock_time = crossing(t, wave["v(clk)"], half, edge - 100e-12, edge + 100e-12)
        if clock_time is None:
            raise spice.SimulationError("resolve: the clock did not cross mid-rail")
        # An output that dips past mid-rail and comes back has not decided, so the settled crossing counts.
        outputs = [crossing(t, wave[name], half, clock_time, edge + PERIOD / 2, settled=True) for name in ("v(qp)", "v(qn)")]
        if None in outputs:
            raise spice.SimulationError("resolve: an output did not switch within the evaluation phase")
        worst = max(worst, max(outputs) - clock_time)
    return worst


def sensitivity_v(resolve_large, resolve_small, large=RESOLVE_LEVEL, small=SMALL_LEVEL, budget=RESOLVE_BUDGET):
    """Input decided within the budget, from the regeneration time constant of two resolve times."""
    if resolve_small <= resolve_large:
        raise spice.SimulationError("sensitivity: the smaller input did not resolve more slowly")
    tau = (resolve_small - resolve_large) / math.log(large / small)
    return large * math.exp(-(budget - resolve_large) / tau)


# RESOLUTION ROW
def decide_body(text):
    """The body of the drawn slicer's own resolution deck, for a netlist that already holds every
    cell. Its title, its includes of cell files and its .end are dropped."""
    lines = text.splitlines()[1:]
    return "\n".join(line for line in lines if not CELL_INCLUDE.match(line) and line.strip().lower() != ".end")


def printed_value(text, name):
    """The one value that a run printed as 'NAME = VALUE'."""
    values = [value for key, value in PRINTED.findall(text) if key == name]
    if len(values) != 1:
        raise spice.SimulationError(f"{name}: printed {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise spice.SimulationError(f"{name} = {values[0]} is no number") from None


def resolution_ps(ctx):
    """Row slicer_resolution's figure, from the deck that signoff/slicer.toml runs on the drawn slicer."""
    folder = spice.run(ctx, "slicer_decide", decide_body(DECIDE_DECK.read_text()))
    return printed_value((folder / "run.log").read_text(), "resolution_ps")


# APERTURE
def aperture_deck(ctx, halvings=10):
    """Bisection of the instant at which a step of the input from +A to -A flips the second decision."""
    edge = FIRST_EDGE + PERIOD
    read = int(round((edge + PERIOD / 2 - 50e-12) / 50e-12))
    stop = (read + 1) * 50e-12
    return f"""
{fixture(ctx, COMMON_MODE)}
vstep at 0 {edge}
bdiff diff 0 v = {APERTURE_LEVEL} * tanh((v(at) - time) / 5e-12)

* CLOCK
{clock(ctx)}

* TRIM CODE
{spice.code_sources("t", 0, BITS, ctx.vdd)}

.option noinit
.options klu
.control
save v(qp) v(clk)
tran 1p {edge + EDGE + GUARD:.4g} 0 2p
meas tran clock_time when v(clk)={ctx.vdd / 2} rise=2
echo "point clock = $&clock_time"
destroy all
let early = {edge - 200e-12}
let late = {edge + 200e-12}
let halving = 0
while halving lt {halvings}
  let middle = (early + late) / 2
  alter vstep dc = middle
  tran 1p {stop:.4g} 0 2p
  linearize v(qp)
  if v(qp)[{read * 50}] gt {ctx.vdd / 2}
    let late = middle
  else
    let early = middle
  end
  destroy all
  let halving = halving + 1
end
let flip = (early + late) / 2
echo "point flip = $&flip"
.endc
"""


def aperture_s(ctx):
    """Decision instant after the clock's mid-rail crossing."""
    key = (str(ctx.workdir), ctx.corner, "aperture")
    if key not in _memo:
        folder = spice.run(ctx, "slicer_aperture", aperture_deck(ctx))
        found = parse_points((folder / "run.log").read_text(), ["flip", "clock"])
        _memo[key] = found["flip"] - found["clock"]
    return _memo[key]


# SUPPLY AND KICKBACK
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


def model_figures(ctx):
    """Slicer figures for the model at the nominal common mode, in volts and seconds."""
    trim = trim_figures(ctx, COMMON_MODE)
    large, _ = resolve_s(ctx, COMMON_MODE, RESOLVE_LEVEL)
    small, _ = resolve_s(ctx, COMMON_MODE, SMALL_LEVEL)
    return dict(
        offset_v=trim["offset"],
        trim_step_v=trim["step"],
        hysteresis_v=trim["hysteresis"],
        sensitivity_v=sensitivity_v(large, small),
        aperture_s=aperture_s(ctx),
        resolve_s=large,
    )


def run(ctx):
    figures = {}
    resolve, wave = resolve_s(ctx)
    figures["slicer_resolve_ps"] = resolve * 1e12
    figures["slicer_resolution_ps"] = resolution_ps(ctx)
    figures["slicer_current_ua"], figures["slicer_clk_cap_ff"] = supply_figures(ctx, wave)
    figures["slicer_kickback_mv"] = kickback_mv(ctx)
    model = model_figures(ctx)
    figures["slicer_sensitivity_mv"] = model["sensitivity_v"] * 1e3
    figures["slicer_aperture_ps"] = model["aperture_s"] * 1e12

    # TRIM OVER THE COMMON-MODE RANGE
    # Reach and steps are the worst of the two ends and the middle, and each end gets its own offset,
    # step and resolution.
    ends = {"low": COMMON_LOW, "high": COMMON_HIGH}
    trims = {common: trim_figures(ctx, common) for common in (COMMON_LOW, COMMON_MODE, COMMON_HIGH)}
    figures["slicer_trim_max_mv"] = min(trim["top"] for trim in trims.values()) * 1e3
    figures["slicer_trim_min_mv"] = max(trim["bottom"] for trim in trims.values()) * 1e3
    figures["slicer_trim_step_mv"] = max(trim["step"] for trim in trims.values()) * 1e3
    figures["slicer_trim_end_step_mv"] = max(trim["end_step"] for trim in trims.values()) * 1e3
    figures["slicer_hysteresis_mv"] = max(trim["hysteresis"] for trim in trims.values()) * 1e3
    figures["slicer_offset_mv"] = trims[COMMON_MODE]["offset"] * 1e3
    for end, common in ends.items():
        figures[f"slicer_cm_{end}_v"] = common
        figures[f"slicer_offset_cm_{end}_mv"] = trims[common]["offset"] * 1e3
        figures[f"slicer_trim_step_cm_{end}_mv"] = trims[common]["step"] * 1e3
        figures[f"slicer_resolve_cm_{end}_ps"] = resolve_s(ctx, common)[0] * 1e12
    return figures
