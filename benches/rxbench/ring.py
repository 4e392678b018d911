import re
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import cells, measure, spice

BANDS = 16
FINE = 256
FINE_BITS = 8
PHASES = 8
LOCK_RANGE = (450e6, 550e6)
TARGET = 500e6
REFERENCE = "20u"  # into the bias cell, which feeds the ring as in the lane
CONTROL = "@m.xring.xs0.msky130_fd_pr__pfet_01v8[id]"  # the vp diode carries the whole control current
FIT_POINTS = 7
FIT_DEGREE = 4
SETTLE = 16e-9  # after the start is released, at least this long
SETTLE_PERIODS = 10  # and at least this many periods, which take longer below 600 MHz
KEPT = 3
SHORT_SETTLE = 4  # periods
RELEASE = 0.5e-9  # start begins to fall
RELEASE_RAMP = 50e-12
SLOWEST = 280e6  # below band 0 fine 0 at every corner, sets the length of each run
STEP = "5p"
MAX_STEP = "10p"  # 20p beats with the period and moves it by 250 ppm
DECKS = 2
# DRIFT
# The lane may lock anywhere over supply and temperature and then drift to any other point of the grid.
DRIFT_SUPPLIES = (0.95, 1.0, 1.05)  # of 1.8 V
DRIFT_TEMPS = (-40.0, 27.0, 125.0)
DRIFT_NOMINAL = 1.8
DRIFT_FIT_POINTS = 5
DRIFT_FIT_DEGREE = 3
DRIFT_GUARD_BANDS = 1  # bands beyond the lock bands of the corner's own table
TX_OFFSETS_PPM = (-300.0, 300.0)  # transmitter against the reference, as the lock rows
# FINE-CODE STEPS
# The CDR moves the fine code by one a word, so a step that switches many DAC units must not move
# the ring's phase beyond what the new code's frequency gives. Each step is run beside a run held at
# the new code, and both carry the clock buffers as in the power-up deck.
KICK_STEPS = ((127, 128), (128, 127), (63, 64), (31, 32), (144, 145))
KICK_AT = 25e-9  # the code lines start to move
KICK_EDGE = 100e-12
KICK_WINDOW = 50e-9  # phase gained over this long after the step
KICK_UI_PER_PERIOD = 4  # four bits a ring period
KICK_COLD = ("ring_kick_cold", 1.89, -40.0)  # a crossing of the supply and temperature ranges, at tt
SLICER_INPUT = (1.25, 0.05)  # CTLE output common mode, half the differential input

_tables = {}
_tables_lock = threading.Lock()  # the blocks bench asks for the table from several steps at once
_kicks = {}
_kicks_lock = threading.Lock()


# LANE CLOCK LOAD

def _instance(name, cell, nets):
    """An instance line of a leaf cell, its pins taken from the cell's own port list."""
    ports = cells.subckt(cell)[0]
    missing = [port for port in ports if port not in nets]
    if missing:
        raise spice.SimulationError(f"ring: no net for {cell} pin {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def _code_nets(cell, prefix, value, high, low="0"):
    """Nets of a code bus, bit k of value on pin prefix k, for as many bits as the cell has."""
    pins = [port for port in cells.subckt(cell)[0] if re.fullmatch(rf"{prefix}\d+", port)]
    if not pins:
        raise spice.SimulationError(f"ring: {cell} has no {prefix} code pins")
    return {pin: high if value >> int(pin[len(prefix):]) & 1 else low for pin in pins}


def lane_load():
    """Every phase as the lane loads it: clock buffer, delay at its middle code, slicer clock and demux clock,
    with the monitor's delay, slicer and retiming on phase 0 and data clock 2."""
    middle = 1 << (len(_code_nets("delay", "d", 0, "1")) - 1)
    lines = [
        "vload vload 0 {vdd}",
        f"vsip sip 0 {SLICER_INPUT[0] + SLICER_INPUT[1]:.4g}",
        f"vsin sin 0 {SLICER_INPUT[0] - SLICER_INPUT[1]:.4g}",
        "vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
    ]
    lines += [f"xcb{k} ph{k} bk{k} vbuf 0 clkbuf" for k in range(PHASES)]
    for j in range(4):
        for kind, phase in (("d", 2 * j), ("e", 2 * j + 1)):
            clock = f"{kind}ck{j}"
            nets = {"in": f"bk{phase}", "out": clock, "vdd": "vload", "vss": "0"}
            nets.update(_code_nets("delay", "d", middle, "vload"))
            lines.append(_instance(f"x{kind}d{j}", "delay", nets))
            nets = dict(inp="sip", inn="sin", clk=clock, qp=f"{kind}p{j}", qn=f"{kind}n{j}",
                        ibias=f"ib{kind}{j}", vdd="vload", vss="0")
            nets.update(_code_nets("slicer", "t", 0, "vload"))
            lines.append(_instance(f"xs{kind}{j}", "slicer", nets))
            lines.append(f"ib{kind}{j} vload ib{kind}{j} 20u")
    for kind, divided, reset in (("d", "clk250", "rst"), ("e", "clk250_edge", "vload")):
        nets = dict(wck="clk250", clk250=divided, rst=reset, vdd="vload", vss="0")
        nets.update({f"d{j}": f"{kind}p{j}" for j in range(4)})
        nets.update({f"ck{j}": f"{kind}ck{j}" for j in range(4)})
        nets.update({f"q{k}": f"{kind}q{k}" for k in range(8)})
        lines.append(_instance(f"xdm{kind}", "demux", nets))
        lines += [f"cl_{kind}q{k} {kind}q{k} 0 10f" for k in range(8)]
    nets = {"in": "bk0", "out": "mck", "vdd": "vload", "vss": "0"}
    nets.update(_code_nets("delay", "d", middle, "vload"))
    lines.append(_instance("xdm", "delay", nets))
    nets = dict(inp="sip", inn="sin", clk="mck", qp="mp", qn="mn", ibias="ibm", vdd="vload", vss="0")
    nets.update(_code_nets("slicer", "t", 0, "vload"))
    lines += [_instance("xsm", "slicer", nets), "ibm vload ibm 20u"]
    lines.append(_instance("xrm", "retime", dict(d="mp", ck="dck2", wck="clk250", q0="mq0", q1="mq1", vdd="vload", vss="0")))
    lines += ["cl_mq0 mq0 0 10f", "cl_mq1 mq1 0 10f"]
    lines.append("cl_clk250 clk250 0 50f")
    return "\n".join(lines)


def buffer_load(supply="vbuf"):
    """Clock buffers alone, each with 5 fF for the delay input."""
    return "\n".join(f"xcb{k} ph{k} bk{k} {supply} 0 clkbuf\ncl_bk{k} bk{k} 0 5f" for k in range(PHASES))


# DECKS

def ring_nets(supply, start="start"):
    """Pins of the ring on phases ph0 to ph7, code nets b and f, the bias cell's ring output and start."""
    nets = {f"p{k}": f"ph{k}" for k in range(PHASES)}
    nets.update({f"b{k}": f"b{k}" for k in range(4)})
    nets.update({f"f{k}": f"f{k}" for k in range(FINE_BITS)})
    nets.update(ibias="ibias", start=start, vdd=supply, vss="0")
    return nets


def bias_nets(supply):
    """Pins of the bias cell with only its ring output used."""
    # the other bias outputs sit at vdd, where their mirrors carry nothing
    nets = {port: supply for port in cells.subckt("bias")[0]}
    nets.update(iref="iref", o_ring="ibias", vss="0")
    return nets


def vreg_nets(out, supply):
    """Pins of the regulator on its output and supply nets."""
    return {"out": out, "vdd": supply, "vss": "0"}


def _ring(fine=None):
    """The ring on its regulator with its bias cell, every code at 0, or the fine code lines given."""
    # Start is high in every operating point and falls early in the transient. It holds the ring
    # off its metastable point, so no deck sets an initial condition on a ring node.
    release = f"{RELEASE:.4g} {{vdd}} {RELEASE + RELEASE_RAMP:.4g} 0"
    # The ring runs on the regulator's rail, and vring measures its current alone.
    return "\n".join([
        "vsupply vsupply 0 {vdd}",
        _instance("xvreg", "vreg", vreg_nets("vreg", "vsupply")),
        "vring vring vreg 0",
        "vbuf vbuf 0 {vdd}",
        "vbias vbias 0 {vdd}",
        f"vstart start 0 pwl(0 {{vdd}} {release})",
        f"iref vbias iref {REFERENCE}",
        _instance("xbias", "bias", bias_nets("vbias")),
        spice.code_sources("b", 0, 4, 0),
        fine or spice.code_sources("f", 0, FINE_BITS, 0),
        _instance("xring", "ring", ring_nets("vring")),
    ])


def _band_alter(ctx, band):
    return [f"alter @vb{bit}[dc]={ctx.vdd if band >> bit & 1 else 0}" for bit in range(4)]


def _alter(ctx, band, fine):
    return _band_alter(ctx, band) + [f"alter @vf{bit}[dc]={ctx.vdd if fine >> bit & 1 else 0}" for bit in range(FINE_BITS)]


def _current_deck(ctx, codes):
    """Operating point of every code, writing the control current to currents.txt."""
    lines = [_ring(), ".options reltol=1e-7", ".control", spice.WRITE, "echo > currents.txt"]
    for band, fine in codes:
        lines += _alter(ctx, band, fine)
        lines += ["op", f"let control_{band}_{fine} = abs({CONTROL})", f"print control_{band}_{fine} >> currents.txt"]
    return "\n".join(lines + [".endc"])


def _transient_deck(ctx, runs, load):
    """A transient for every (band, fine, stop) in runs, each from its own operating point, stop counted
    from the end of the start release."""
    lines = [_ring(), load, ".options klu"]
    saved = " ".join([f"v(bk{k})" for k in range(PHASES)] + ["i(vring)", "i(vbuf)"])
    lines += [".control", spice.WRITE, f"save {saved}"]
    for index, (band, fine, stop) in enumerate(runs):
        lines += _alter(ctx, band, fine)
        lines += [f"tran {STEP} {RELEASE + RELEASE_RAMP + stop:.4g} 0 {MAX_STEP}", f"wrdata run{index}.txt {saved}",
                  "destroy all"]
    return "\n".join(lines + [".endc"])


# MEASUREMENT

def settled_period(t, v, level, kept, skip=None):
    """Mean period over kept periods, and how far the last of them moved from the first.

    The periods are the last ones of the run, or with skip those that follow the first skip periods.
    Returns the period, the drift and the number of rising edges left out before them.
    """
    if kept < 2:
        raise ValueError(f"need at least two kept periods, got {kept}")
    rising = measure.crossings(t, v, level, +1)
    first = rising.size - kept - 1 if skip is None else skip
    if first < 1 or first + kept >= rising.size:
        raise ValueError(f"{rising.size} rising edges, need {kept} periods after at least one other")
    edges = rising[first:first + kept + 1]
    period = (edges[-1] - edges[0]) / kept
    drift = abs((edges[-1] - edges[-2]) - (edges[1] - edges[0])) / period
    return float(period), float(drift), int(first)


def _duty(t, v, level, start, count):
    """High time over period of count periods from the first rising edge at or after start."""
    rising = measure.crossings(t, v, level, +1)
    falling = measure.crossings(t, v, level, -1)
    rising = rising[rising >= start][:count + 1]
    if rising.size < count + 1 or falling[-1] < rising[-2]:
        raise spice.SimulationError(f"ring: a phase has fewer than {count} whole periods")
    high = sum(falling[falling > edge][0] - edge for edge in rising[:-1])
    return float(high / (rising[-1] - rising[0]))


def _figures(ctx, data, skip=None):
    t = data["time"]
    level = ctx.vdd / 2
    try:
        period, drift, first = settled_period(t, data["v(bk0)"], level, KEPT, skip)
    except ValueError as error:
        raise spice.SimulationError(f"ring: {error}") from None
    rising = measure.crossings(t, data["v(bk0)"], level, +1)[first:first + KEPT + 1]
    window = (t >= rising[0]) & (t <= rising[-1])

    def average(name):
        return float(-np.trapezoid(data[name][window], t[window]) / (t[window][-1] - t[window][0]))

    duty = [_duty(t, data[f"v(bk{k})"], level, rising[0] - period, KEPT) for k in range(PHASES)]

    # phase k must lag phase 0 by k * 45 degrees
    lag_error = 0.0
    for k in range(1, PHASES):
        later = measure.crossings(t, data[f"v(bk{k})"], level, +1)
        index = np.searchsorted(later, rising[:-1])
        if np.any(index >= later.size):
            raise spice.SimulationError(f"ring: phase {k} stops before phase 0")
        lag = ((later[index] - rising[:-1]) / period * 360.0) % 360.0
        error = (lag - 45.0 * k + 180.0) % 360.0 - 180.0
        lag_error = max(lag_error, float(np.abs(error).max()))

    return dict(frequency=1.0 / period, drift=drift, duty=duty, ring_current=average("i(vring)"),
                buffer_current=average("i(vbuf)") / PHASES, phase_error=lag_error)


def _parallel(function, groups):
    with ThreadPoolExecutor(min(DECKS, len(groups))) as pool:
        return list(pool.map(function, range(len(groups))))


def control_currents(ctx, codes):
    """DC control current of every code, in A. The clock load does not reach vp, so the ring runs alone."""
    groups = [codes[index::DECKS] for index in range(DECKS) if codes[index::DECKS]]

    def one(index):
        folder = spice.run(ctx, f"ring_current{index}", _current_deck(ctx, groups[index]))
        text = (folder / "currents.txt").read_text()
        values = {(int(band), int(fine)): float(value)
                  for band, fine, value in re.findall(r"^control_(\d+)_(\d+) = (\S+)$", text, re.MULTILINE)}
        if sorted(values) != sorted(groups[index]):
            raise spice.SimulationError(f"ring_current{index}: {len(values)} currents for {len(groups[index])} codes")
        return values

    found = {}
    for result in _parallel(one, groups):
        found.update(result)
    return found


def _frequencies(ctx, name, runs, load, skip=None):
    groups = [runs[index::DECKS] for index in range(DECKS) if runs[index::DECKS]]

    def one(index):
        folder = spice.run(ctx, f"{name}{index}", _transient_deck(ctx, groups[index], load))
        return [_figures(ctx, spice.read(folder / f"run{run}.txt"), skip) for run in range(len(groups[index]))]

    found = {}
    for group, result in zip(groups, _parallel(one, groups)):
        found.update(((band, fine), figures) for (band, fine, _), figures in zip(group, result))
    return [found[(band, fine)] for band, fine, _ in runs]


def _stop(current, lowest, periods, settle=0.0, settle_periods=0):
    """Run length for a settling time, or as many periods if they last longer, and a number of periods
    after it, from a frequency that rises no faster than the control current."""
    period = 1.0 / (SLOWEST * (current / lowest) ** 0.9)
    return max(settle, settle_periods * period) + periods * period


# FREQUENCY AGAINST CONTROL CURRENT
# Band and fine codes reach the stages only through the current in the vp diode, so the frequency is
# one smooth function of that current. A few transients fit it, and DC operating points place every code on it.

def fit_codes(currents, count):
    """Codes whose currents lie nearest count points spaced evenly in log current, both ends included."""
    codes = sorted(currents, key=lambda code: currents[code])
    logs = np.log([currents[code] for code in codes])
    chosen = []
    for target in np.linspace(logs[0], logs[-1], count):
        code = codes[int(np.argmin(np.abs(logs - target)))]
        if code not in chosen:
            chosen.append(code)
    return chosen


def fit_frequency(currents, frequencies, degree=FIT_DEGREE):
    """Frequency as a polynomial in log current, fitted on log frequency. Returns the function and its worst residual."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.size != frequencies.size or currents.size <= degree:
        raise ValueError(f"{currents.size} currents and {frequencies.size} frequencies for degree {degree}")
    if np.any(currents <= 0) or np.any(frequencies <= 0):
        raise ValueError("currents and frequencies must be positive")
    centre = np.exp(np.mean(np.log(currents)))
    coefficients = np.polyfit(np.log(currents / centre), np.log(frequencies), degree)

    def frequency(current):
        return np.exp(np.polyval(coefficients, np.log(np.asarray(current, dtype=float) / centre)))

    residual = float(np.max(np.abs(frequency(currents) / frequencies - 1.0)))
    return frequency, residual


def lock_bands(low, high, reach=LOCK_RANGE):
    """Bands whose fine range touches the lock range."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    return [int(band) for band in np.flatnonzero((high >= reach[0]) & (low <= reach[1]))]


def fine_lsb_ppm(low, weights):
    """Frequency step of the fine LSB in ppm of the band's fine-0 frequency, for each band."""
    return {band: float(weight[0] / low[band] * 1e6) for band, weight in weights.items()}


def code_currents(currents, band):
    """Control current of every fine code of a band from its fine-0 and single-bit currents, since the
    DAC's units add in current."""
    base = currents[(band, 0)]
    steps = np.array([currents[(band, 1 << bit)] - base for bit in range(FINE_BITS)])
    return base + _bits() @ steps


def _bits():
    return (np.arange(FINE)[:, None] >> np.arange(FINE_BITS)) & 1


def fit_weights(frequency, currents, band):
    """Bit weights and a curve term whose sum on the fine-0 frequency lies nearest the fitted
    frequency of every code (least squares), and the worst miss as a fraction. The ring follows its
    current with an exponent that falls from about 0.86 to 0.76 over the lock bands, so on a fine
    range of 13 % bit weights alone miss by 0.1 to 0.3 % and fold back by a few hundred ppm where the
    code passes from 127 to 128. The curve term (Hz per code squared) takes that bow out."""
    ring = frequency(code_currents(currents, band))
    codes = np.arange(FINE, dtype=float)
    terms = np.column_stack([_bits(), codes**2]).astype(float)
    solved = np.linalg.lstsq(terms[1:], ring[1:] - ring[0], rcond=None)[0]
    miss = np.abs(ring[0] + terms @ solved - ring) / ring
    return solved[:FINE_BITS], float(solved[FINE_BITS]), float(miss.max())


def fine_min_step_ppm(frequency, currents, bands):
    """Least frequency step between adjacent fine codes, in ppm of the band's fine-0 frequency, for
    each band, on the fitted frequency of the summed DAC currents. A DAC whose MSB is short folds back
    where the code passes from 127 to 128."""
    steps = {}
    for band in bands:
        ring = frequency(code_currents(currents, band))
        steps[band] = float(np.diff(ring).min() / ring[0] * 1e6)
    return steps


def table_min_step_ppm(found, band):
    """Least step between adjacent fine codes that the table itself gives a band, in ppm of fine 0."""
    steps = np.diff([predict(found, band, fine) for fine in range(FINE)])
    return float(steps.min() / found["low"][band] * 1e6)


def predict(found, band, fine):
    """Frequency of a code from the band's fine-0 point, its bit weights and its curve term."""
    weights = found["weights"][band]
    curve = found["curve"][band]
    return float(found["low"][band] + sum(weights[bit] for bit in range(FINE_BITS) if fine >> bit & 1)
                 + curve * fine**2)


def pick(found, target_hz):
    """The band whose middle code lies nearest the target, and the fine code nearest it in that band."""
    bands = list(found["weights"])
    if not bands:
        raise ValueError("no band with measured weights")
    low, high = found["low"], found["high"]
    candidates = [band for band in bands if low[band] <= target_hz <= high[band]] or bands
    band = min(candidates, key=lambda band: abs(np.log(predict(found, band, FINE // 2) / target_hz)))
    fine = min(range(FINE), key=lambda fine: abs(predict(found, band, fine) - target_hz))
    return band, fine


# TABLE

def _fitted(ctx, bands, count, degree):
    """Control currents of the codes that a table reads in the given bands, and frequency against
    control current fitted on the ring with its clock buffers at count of them. Returns the currents,
    the fitted function, its worst residual and the transients' figures."""
    codes = [(band, fine) for band in bands for fine in [0, FINE - 1] + [1 << bit for bit in range(FINE_BITS)]]
    currents = control_currents(ctx, codes)
    lowest = min(currents.values())
    points = fit_codes(currents, count)
    runs = [(band, fine, _stop(currents[(band, fine)], lowest, KEPT + 2, SETTLE, SETTLE_PERIODS)) for band, fine in points]
    fitted = _frequencies(ctx, "ring_fit", runs, buffer_load())
    frequency, residual = fit_frequency([currents[code] for code in points], [run["frequency"] for run in fitted], degree)
    return currents, frequency, residual, fitted


def _band_fits(frequency, currents, bands):
    """Bit weights, curve term and worst miss of each band, as fit_weights gives them."""
    fits = {band: fit_weights(frequency, currents, band) for band in bands}
    return ({band: fit[0] for band, fit in fits.items()}, {band: fit[1] for band, fit in fits.items()},
            max((fit[2] for fit in fits.values()), default=0.0))


def _measure(ctx):
    currents, frequency, residual, fitted = _fitted(ctx, range(BANDS), FIT_POINTS, FIT_DEGREE)
    low = frequency([currents[(band, 0)] for band in range(BANDS)])
    high = frequency([currents[(band, FINE - 1)] for band in range(BANDS)])
    weights, curve, miss = _band_fits(frequency, currents, lock_bands(low, high))
    if not weights:
        raise spice.SimulationError("ring: no band reaches into 450 to 550 MHz")
    found = dict(low=low, high=high, weights=weights, curve=curve)

    # The whole lane load is run once, at the code nearest 500 MHz, beside the same short run with the
    # clock buffers alone. Their start-up tails are alike, so the ratio of the same periods in both is
    # the load's own shift long before either has settled.
    band, fine = pick(found, TARGET)
    run = [(band, fine, (SHORT_SETTLE + KEPT + 1.5) / predict(found, band, fine))]
    with ThreadPoolExecutor(min(2, DECKS)) as pool:
        loaded = pool.submit(_frequencies, ctx, "ring_lane_load", run, lane_load(), SHORT_SETTLE)
        light = pool.submit(_frequencies, ctx, "ring_buffer_load", run, buffer_load(), SHORT_SETTLE)
        loaded, light = loaded.result()[0], light.result()[0]
    shift = loaded["frequency"] / light["frequency"]
    found = dict(low=low * shift, high=high * shift, weights={key: value * shift for key, value in weights.items()},
                 curve={key: value * shift for key, value in curve.items()})
    details = dict(band=band, fine=fine, loaded=loaded, shift=shift, residual=residual, frequency=frequency,
                   drift=max(run["drift"] for run in fitted), currents=currents, miss=miss)
    return found, details


def _cached(ctx):
    key = (str(ctx.workdir), str(ctx.netlist), ctx.corner)
    with _tables_lock:
        if key not in _tables:
            _tables[key] = _measure(ctx)
        return _tables[key]


def table(ctx):
    """Frequency at fine 0 and 255 of every band, and the weight of every fine bit and the curve term
    in the bands that reach into 450 to 550 MHz, all in Hz and with the lane's clock load."""
    found = _cached(ctx)[0]
    return dict(low=found["low"].copy(), high=found["high"].copy(),
                weights={band: weight.copy() for band, weight in found["weights"].items()},
                curve=dict(found["curve"]))


def sweep(ctx):
    found = table(ctx)
    return found["low"], found["high"]


# DRIFT OVER SUPPLY AND TEMPERATURE

def drift_conditions():
    """Supply and temperature of every point of the drift grid, with its folder name."""
    return [(f"ring_drift_{supply:.3g}v_{temp:g}c".replace("-", "m"), supply, temp)
            for supply in (round(DRIFT_NOMINAL * scale, 6) for scale in DRIFT_SUPPLIES) for temp in DRIFT_TEMPS]


def drift_margin(tables, target=TARGET, offsets_ppm=TX_OFFSETS_PPM):
    """Least fine range left, as a fraction of the target, when the lane locks at any condition of
    tables and the ring then drifts to any other, with the transmitter at each offset.

    tables maps a condition to a table as table() gives (low, high and the weights of the bands
    that pick may choose). The band is the one pick takes at the lock condition, and the fine range
    left at a condition is the distance from the target to the nearer end of that band's range there.
    Returns the margin, the lock and drift conditions that set it and the band.
    """
    if not tables:
        raise ValueError("no drift tables")
    worst = None
    for locked, found in tables.items():
        for offset in offsets_ppm:
            wanted = target * (1.0 + 1e-6 * offset)
            band = pick(found, wanted)[0]
            for drifted, there in tables.items():
                if band not in there["weights"]:
                    raise ValueError(f"band {band} locked at {locked} is not measured at {drifted}")
                left = min(there["high"][band] / wanted - 1.0, 1.0 - there["low"][band] / wanted)
                if worst is None or left < worst[0]:
                    worst = (float(left), locked, drifted, band)
    return worst


def fixed_code_drift(tables, nominal, target=TARGET):
    """Change of the code nearest the target in the nominal table at every condition, as fractions."""
    band, fine = pick(tables[nominal], target)
    base = predict(tables[nominal], band, fine)
    return {condition: predict(found, band, fine) / base - 1.0 for condition, found in tables.items()}


def _drift_table(ctx, bands):
    """Band table of the given bands on the ring with its clock buffers, from a fit of frequency
    against control current over their range alone."""
    currents, frequency, residual, _ = _fitted(ctx, bands, DRIFT_FIT_POINTS, DRIFT_FIT_DEGREE)
    low = {band: float(frequency(currents[(band, 0)])) for band in bands}
    high = {band: float(frequency(currents[(band, FINE - 1)])) for band in bands}
    weights, curve, _ = _band_fits(frequency, currents, bands)
    return dict(low=low, high=high, weights=weights, curve=curve), residual


def drift(ctx):
    """Fine range left after the worst drift over the grid, from a lock anywhere on it, at the
    corner's process."""
    found = table(ctx)
    lock = sorted(found["weights"])
    bands = list(range(max(0, lock[0] - DRIFT_GUARD_BANDS), min(BANDS, lock[-1] + DRIFT_GUARD_BANDS + 1)))
    conditions = drift_conditions()

    def one(index):
        name, supply, temp = conditions[index]
        return _drift_table(spice.at_condition(ctx, name, supply, temp), bands)

    # Each condition already runs two decks at once.
    results = [one(index) for index in range(len(conditions))]
    tables = {(supply, temp): result[0] for (_, supply, temp), result in zip(conditions, results)}
    nominal = min(tables, key=lambda key: (abs(key[0] - ctx.vdd), abs(key[1] - ctx.temp)))
    left, locked, drifted, band = drift_margin(tables)
    moved = fixed_code_drift(tables, nominal)
    supply_moved = [value for (supply, temp), value in moved.items() if temp == nominal[1]]
    temp_moved = [value for (supply, temp), value in moved.items() if supply == nominal[0]]
    figures = {
        "fine_margin_drift_pct": 100.0 * left,
        "fine_margin_drift_band": float(band),
        "fine_margin_lock_vdd": locked[0], "fine_margin_lock_temp": locked[1],
        "fine_margin_drift_vdd": drifted[0], "fine_margin_drift_temp": drifted[1],
        "ring_drift_min_ppm": 1e6 * min(moved.values()),
        "ring_drift_max_ppm": 1e6 * max(moved.values()),
        "ring_drift_supply_pct": 100.0 * max(abs(value) for value in supply_moved),
        "ring_drift_temp_pct": 100.0 * max(abs(value) for value in temp_moved),
        "ring_drift_fit_residual_ppm": 1e6 * max(result[1] for result in results),
    }
    return figures


# FINE-CODE STEPS

def step_sources(before, after, vdd, at=KICK_AT, edge=KICK_EDGE):
    """Fine code lines that hold before and move to after at `at`, each bit that changes over `edge`."""
    for code in (before, after):
        if not 0 <= code < FINE:
            raise ValueError(f"fine code {code} outside 0 to {FINE - 1}")
    lines = []
    for bit in range(FINE_BITS):
        old, new = (vdd * (code >> bit & 1) for code in (before, after))
        if old == new:
            lines.append(f"vf{bit} f{bit} 0 {old:g}")
        else:
            lines.append(f"vf{bit} f{bit} 0 pwl(0 {old:g} {at:.6g} {old:g} {at + edge:.6g} {new:g})")
    return "\n".join(lines)


def switched_units(before, after):
    """DAC units that a fine-code change switches on and off."""
    on = sum(1 << bit for bit in range(FINE_BITS) if after >> bit & 1 and not before >> bit & 1)
    off = sum(1 << bit for bit in range(FINE_BITS) if before >> bit & 1 and not after >> bit & 1)
    return on, off


def phase_gain_ui(stepped, held, at=KICK_AT, window=KICK_WINDOW, per_period=KICK_UI_PER_PERIOD):
    """Phase in UI that a stepped ring gains over `window` after `at` beyond the frequency of a ring
    held at the new code, from the rising edges of both. Positive where the stepped ring runs ahead.

    The held ring's mean period over the window extends the stepped ring's last edge before `at`,
    and the gain is how far the stepped edge nearest the window's end lies before that extension.
    """
    stepped = measure._vector("stepped", stepped)
    held = measure._vector("held", held)
    for name, edges in (("stepped", stepped), ("held", held)):
        if np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name}: edge times must increase")
    inside = held[(held >= at) & (held <= at + window)]
    if inside.size < 3:
        raise ValueError(f"held: {inside.size} edges between {at:.4g} and {at + window:.4g} s")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    before = stepped[stepped < at]
    if before.size == 0:
        raise ValueError(f"stepped: no edge before {at:.4g} s")
    if stepped[-1] < at + window:
        raise ValueError(f"stepped: the edges end at {stepped[-1]:.4g} s, before {at + window:.4g} s")
    start = before[-1]
    later = stepped[stepped > start]
    count = np.arange(1, later.size + 1)
    index = int(np.argmin(np.abs(later - (at + window))))
    return float((start + count[index] * period - later[index]) / (period / per_period))


def kick_per_unit(steps):
    """UI of phase gained per DAC unit switched on, a least-squares line through zero over
    {(before, after): UI}, and the largest miss of that line at a step. Units switched on and off
    differ by one at every carry, so they can't be fitted apart."""
    if not steps:
        raise ValueError("no steps to fit")
    units = np.array([switched_units(*step)[0] for step in steps], dtype=float)
    gains = measure._vector("gains", list(steps.values()))
    if not np.any(units):
        raise ValueError("no step switches a unit on")
    slope = float(units @ gains / (units @ units))
    return slope, float(np.abs(slope * units - gains).max())


def _kick_stop():
    return KICK_AT + KICK_WINDOW + 4e-9


def _kick_run(ctx, name, band, fine):
    """Rising edges of clock buffer 0 in one run, the fine code lines as given."""
    body = "\n".join([
        _ring(fine), buffer_load(), ".options klu", ".control", spice.WRITE, "save v(bk0)",
        *_band_alter(ctx, band),
        f"tran {STEP} {_kick_stop():.4g} 0 {MAX_STEP}", "wrdata kick.txt v(bk0)", ".endc",
    ])
    data = spice.read(spice.run(ctx, name, body) / "kick.txt")
    return measure.crossings(data["time"], data["v(bk0)"], ctx.vdd / 2, +1)


def _kicks_at(ctx, band):
    """Phase gained at every step of KICK_STEPS, in UI, at one condition."""
    held_codes = sorted({after for _, after in KICK_STEPS})
    runs = [(f"ring_kick_{before}_{after}", step_sources(before, after, ctx.vdd)) for before, after in KICK_STEPS]
    runs += [(f"ring_kick_held_{code}", spice.code_sources("f", code, FINE_BITS, ctx.vdd)) for code in held_codes]
    with ThreadPoolExecutor(DECKS) as pool:
        edges = list(pool.map(lambda run: _kick_run(ctx, run[0], band, run[1]), runs))
    held = dict(zip(held_codes, edges[len(KICK_STEPS):]))
    gains = {}
    for (before, after), stepped in zip(KICK_STEPS, edges):
        try:
            gains[before, after] = phase_gain_ui(stepped, held[after])
        except ValueError as error:
            raise spice.SimulationError(f"ring_kick_{before}_{after}: {error}") from None
    return gains


def kicks(ctx):
    """Phase gained at each fine-code step in the band nearest 500 MHz, and the fitted UI per unit
    switched on with its largest miss, at the corner's condition."""
    found, _ = _cached(ctx)
    band = pick(found, TARGET)[0]
    key = (str(ctx.workdir), str(ctx.netlist), ctx.corner)
    with _kicks_lock:
        if key not in _kicks:
            gains = _kicks_at(ctx, band)
            slope, miss = kick_per_unit(gains)
            _kicks[key] = dict(band=band, gains=gains, per_unit=slope, miss=miss)
        return _kicks[key]


def kick_figures(ctx):
    """The steps' figures at the corner, and at tt also at 1.89 V and -40 C."""
    found = kicks(ctx)
    figures = {f"ring_kick_{before}_{after}_ui": gain for (before, after), gain in found["gains"].items()}
    figures["ring_kick_max_ui"] = max(abs(gain) for gain in found["gains"].values())
    figures["ring_kick_ui_per_unit"] = found["per_unit"]
    figures["ring_kick_fit_miss_ui"] = found["miss"]
    if ctx.corner == "tt":
        name, supply, temp = KICK_COLD
        gains = _kicks_at(spice.at_condition(ctx, name, supply, temp), found["band"])
        figures.update({f"ring_kick_cold_{before}_{after}_ui": gain for (before, after), gain in gains.items()})
        figures["ring_kick_cold_max_ui"] = max(abs(gain) for gain in gains.values())
    return figures


# FIGURES

def run(ctx):
    found, details = _cached(ctx)
    low, high = found["low"], found["high"]
    band, fine, loaded = details["band"], details["fine"], details["loaded"]
    steps = fine_lsb_ppm(low, found["weights"])
    figures = {
        "ring_low_mhz": low[0] / 1e6,
        "ring_high_mhz": high[-1] / 1e6,
        "ring_overlap_mhz": measure.band_overlap_mhz(low, high),
        "ring_fine_lsb_ppm": max(steps.values()),
        "ring_fine_min_step_ppm": min(fine_min_step_ppm(details["frequency"], details["currents"],
                                                        found["weights"]).values()),
        "ring_table_miss_ppm": details["miss"] * 1e6,
        "ring_table_min_step_ppm": min(table_min_step_ppm(found, band) for band in found["weights"]),
        "ring_current_ma": loaded["ring_current"] * 1e3,
        "clkbuf_duty_pct": max(loaded["duty"], key=lambda duty: abs(duty - 0.5)) * 100.0,
        "clkbuf_current_ma": loaded["buffer_current"] * 1e3,
        "ring_phase_error_deg": loaded["phase_error"],
        "ring_band_500": float(band),
        "ring_fine_500": float(fine),
        "ring_freq_500_mhz": predict(found, band, fine) / 1e6,
        "ring_lane_load_ppm": (details["shift"] - 1.0) * 1e6,
        "ring_fit_residual_ppm": details["residual"] * 1e6,
        "ring_settle_ppm": details["drift"] * 1e6,
    }
    for band_code, step in steps.items():
        figures[f"ring_fine_lsb_ppm_b{band_code}"] = step
    for band_code, weights in found["weights"].items():
        figures[f"ring_f7_weight_mhz_b{band_code}"] = weights[FINE_BITS - 1] / 1e6
    return figures
