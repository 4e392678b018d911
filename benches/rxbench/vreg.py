import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import cells, measure, spice

SUPPLIES = (1.71, 1.80, 1.89)
TEMPERATURES = (-40, 27, 125)
LOADS = (0.1e-3, 1.0e-3, 2.0e-3)
LEVEL_LOAD = 1.0e-3
REJECTION_LOADS = (0.1e-3, 2.0e-3)
REJECTION_BAND = (1e3, 10e6)
STEP_LOADS = (0.1e-3, 1.0e-3)
SMALL_STEP = 60e-6  # a band change of the ring
STEP_EDGE = 1e-9
STEP_HOLD = 1e-6  # every level of the step sequence is held this long
STEP_MAX = 0.2e-9  # largest time step of the step deck
STEP_FRACTION = 0.1  # a lobe counts as an overshoot above this share of the first excursion
SETTLED = 3.2e-3  # V, 0.2 % of 1.60 V around the final level for the settling time
RAMP = 100e-9  # supply from 0 to its value, for the start time
# A board's supply may take from 100 ns to 1 ms to come up, and the lane's reset is released 2 us after
# vdd reaches its level (datasheet, section "Operating conditions").
RAMPS = (100e-9, 50e-6, 1e-3)
RESET_HOLD = 2e-6
RAMP_LOAD = 2e-12  # the ring's decoupling beside the 1 mA load
START_STOP = 10e-6  # after the ramp
START_BAND = 0.01
START_AGREEMENT = 1e-3  # V, start-up end level against the DC level at the same condition
WORKERS = 2


# MEASUREMENT

def drift_pct(levels):
    """Spread of the levels as (max - min) / (max + min), in percent."""
    levels = measure._vector("levels", levels)
    if np.any(levels <= 0):
        raise ValueError("levels: a level at or below zero")
    return float((levels.max() - levels.min()) / (levels.max() + levels.min()) * 100)


def least_rejection_db(freq, gain_db, low=REJECTION_BAND[0], high=REJECTION_BAND[1]):
    """Least rejection from vdd to out inside the band, in dB, from the gain vdb(out) of a 1 V source."""
    freq, gain_db = measure._series(freq, gain_db, names=("freq", "gain_db"))
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if not inside.any() or freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ValueError(f"freq: {freq[0]:.3g} to {freq[-1]:.3g} Hz does not cover {low:.3g} to {high:.3g} Hz")
    return float(-gain_db[inside].max())


def rejection_at_db(freq, gain_db, at):
    """Rejection at one frequency, interpolated on log frequency."""
    freq, gain_db = measure._series(freq, gain_db, names=("freq", "gain_db"))
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"freq: {at:.3g} Hz outside {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    return float(-np.interp(np.log(at), np.log(freq), gain_db))


def step_response(t, v, start, stop, fraction=STEP_FRACTION, band=SETTLED):
    """Overshoots, largest excursion and settling time of a load step at start, up to stop.

    The final level is the mean of the last tenth of the window. The response is cut into lobes where
    it crosses the final level. The first excursion is the lobe in which the response first passes
    fraction of its largest deviation, and every later lobe whose peak passes fraction of that
    excursion's peak counts as an overshoot. The settling time ends where the response last leaves the band.
    """
    t, v = measure._series(t, v)
    window = (t >= start) & (t <= stop)
    if window.sum() < 20:
        raise ValueError(f"t: {window.sum()} samples between {start:.3g} and {stop:.3g} s")
    t, v = t[window], v[window]
    final = float(v[t >= stop - 0.1 * (stop - start)].mean())
    deviation = v - final
    signs = np.sign(deviation)
    crossings = np.flatnonzero(signs[1:] * signs[:-1] < 0) + 1
    lobes = [deviation[begin:end] for begin, end in zip(np.r_[0, crossings], np.r_[crossings, deviation.size])]
    peaks = np.array([np.abs(lobe).max() for lobe in lobes])
    largest = np.abs(deviation).max()
    if largest == 0:
        raise ValueError("v: no response to the step")
    begin = int(np.flatnonzero(np.abs(deviation) > fraction * largest)[0])
    first = int(np.searchsorted(crossings, begin, side="right"))
    overshoots = int(np.sum(peaks[first + 1:] > fraction * peaks[first]))
    outside = np.flatnonzero(np.abs(deviation) > band)
    settle = float(t[outside[-1]] - start) if outside.size else 0.0
    return dict(overshoots=overshoots, peak=float(deviation[np.argmax(np.abs(deviation))]), settle=settle,
                final=final)


def start_time(t, v, final, band=START_BAND):
    """Time at which v enters and stays within band of final."""
    return measure.time_within(t, v, final, band)


def rail_error_pct(t, v, at, level):
    """Distance of v from level at time at, in percent of level."""
    t, v = measure._series(t, v)
    level = measure._scalar("level", level, positive=True)
    at = measure._scalar("at", at)
    if not t[0] <= at <= t[-1]:
        raise ValueError(f"t: {at:.4g} s outside the run, {t[0]:.4g} to {t[-1]:.4g} s")
    return float(abs(np.interp(at, t, v) - level) / level * 100)


def ramp_figures(errors):
    """Worst rail error of each ramp over its temperatures, and of all, from {(temp, ramp): percent}."""
    if not errors:
        raise ValueError("errors: no ramp runs")
    figures = {"vreg_ramp_error_pct": max(errors.values())}
    for ramp in sorted({ramp for _, ramp in errors}):
        figures[f"vreg_ramp_{ramp_label(ramp)}_error_pct"] = max(pct for (_, each), pct in errors.items() if each == ramp)
    return figures


def ramp_label(ramp):
    """Short name of a ramp time, as in the figure names (100ns, 50us, 1ms)."""
    ramp = measure._scalar("ramp", ramp, positive=True)
    for unit, scale in (("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if ramp >= scale * (1 - 1e-9):
            return f"{ramp / scale:.3g}{unit}"
    raise ValueError(f"ramp: {ramp:g} s is shorter than 1 ns")


# DECKS

def _instance(ctx):
    ports = cells.netlist_ports(ctx.netlist.read_text(), "vreg")
    if ports is None:
        raise spice.SimulationError(f"vreg: no vreg subcircuit in {ctx.netlist}")
    nets = dict(out="out", vdd="vdd", vss="0")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise spice.SimulationError(f"vreg: no net for pin {', '.join(missing)}")
    return f"xvreg {' '.join(nets[port] for port in ports)} vreg"


def _points(ctx):
    """Every condition of the drift grid and, last, the corner's own supply and temperature at each load."""
    grid = [(temp, vdd, load) for temp in TEMPERATURES for vdd in SUPPLIES for load in LOADS]
    return grid + [(ctx.temp, ctx.vdd, load) for load in LOADS]


def _dc_deck(ctx, points):
    # The temperature is set between operating points, because one deck of 30 points costs far less
    # than nine decks on their own headers. The start-up runs on such headers check it.
    lines = ["vvdd vdd 0 {vdd}", "iload out 0 1m", _instance(ctx), ".options reltol=1e-5", ".control",
             "echo > levels.txt"]
    for index, (temp, vdd, load) in enumerate(points):
        lines += [f"option temp={temp:g}", f"alter vvdd dc = {vdd:g}", f"alter iload dc = {load:g}", "op",
                  f"echo point {index} $&v(out) $&i(vvdd) >> levels.txt"]
    return "\n".join(lines + [".endc"])


def read_levels(path, points):
    """Level and own current of every operating point that the DC deck wrote, in the order of points."""
    if not path.is_file():
        raise spice.SimulationError(f"no level file {path}")
    found = re.findall(r"^point (\d+) (\S+) (\S+)$", path.read_text(), re.MULTILINE)
    if [int(index) for index, _, _ in found] != list(range(len(points))):
        raise spice.SimulationError(f"{path.name}: {len(found)} operating points for {len(points)}")
    rows = []
    for (temp, vdd, load), (_, level, current) in zip(points, found):
        try:
            level, current = float(level), float(current)
        except ValueError:
            raise spice.SimulationError(f"{path.name}: unreadable point {level} {current}") from None
        rows.append(dict(temp=temp, vdd=vdd, load=load, level=level, own=-current - load))
    return rows


def _levels(ctx):
    points = _points(ctx)
    folder = spice.run(ctx, "vreg_levels", _dc_deck(ctx, points))
    return read_levels(folder / "levels.txt", points)


def _rejection_deck(ctx, level):
    """One AC run per load and kind, the load a DC sink or a resistor of level / current."""
    runs = [("sink", load) for load in REJECTION_LOADS] + [("resistor", load) for load in REJECTION_LOADS]
    lines = ["vvdd vdd 0 dc {vdd} ac 1", "iload out 0 0", "rload out 0 1e12", _instance(ctx), ".control",
             spice.WRITE]
    for index, (kind, load) in enumerate(runs):
        sink, ohms = (load, 1e12) if kind == "sink" else (0, level / load)
        lines += [f"alter iload dc = {sink:g}", f"alter rload = {ohms:.6g}",
                  f"ac dec 20 {REJECTION_BAND[0]:g} {REJECTION_BAND[1]:g}", f"wrdata rejection{index}.txt vdb(out)",
                  "destroy all"]
    return runs, "\n".join(lines + [".endc"])


def _rejection(ctx, level):
    runs, body = _rejection_deck(ctx, level)
    folder = spice.run(ctx, "vreg_rejection", body)
    found = []
    for index, (kind, load) in enumerate(runs):
        data = spice.read(folder / f"rejection{index}.txt")
        freq, gain = data["frequency"], data["vdb(out)"]
        try:
            found.append(dict(kind=kind, load=load, least=least_rejection_db(freq, gain),
                              at_1mhz=rejection_at_db(freq, gain, 1e6), at_10mhz=rejection_at_db(freq, gain, 10e6)))
        except ValueError as error:
            raise spice.SimulationError(f"vreg_rejection: run {index}: {error}") from None
    return found


def step_sequence(low, high, small=SMALL_STEP):
    """Loads of the step deck in order, each held for STEP_HOLD, and the kind of every edge between them.

    A small step goes up and back down on both loads, with the large step up and down between them.
    """
    levels = [low, low + small, low, high, high + small, high, low]
    kinds = ["small", "small", "large", "small", "small", "large"]
    return levels, kinds


def step_wave(levels, hold=STEP_HOLD, edge=STEP_EDGE):
    """PWL current through levels, the first edge at hold and each level held for hold."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        points += [(index * hold, levels[index - 1]), (index * hold + edge, levels[index])]
    return "pwl(" + " ".join(f"{time:.6g} {load:.6g}" for time, load in points) + ")"


def _step(ctx):
    levels, kinds = step_sequence(*STEP_LOADS)
    stop = len(levels) * STEP_HOLD
    body = "\n".join(["vvdd vdd 0 {vdd}", f"iload out 0 {step_wave(levels)}", _instance(ctx), ".control", spice.WRITE,
                      "save v(out)", f"tran {STEP_MAX:.4g} {stop:.4g} 0 {STEP_MAX:.4g}", "wrdata step.txt v(out)",
                      ".endc"])
    data = spice.read(spice.run(ctx, "vreg_step", body) / "step.txt")
    edges = {"large": [], "small": []}
    for index, kind in enumerate(kinds, start=1):
        try:
            edges[kind].append(step_response(data["time"], data["v(out)"], index * STEP_HOLD, (index + 1) * STEP_HOLD))
        except ValueError as error:
            raise spice.SimulationError(f"vreg_step: edge {index}: {error}") from None
    return edges


def _start(ctx, temp, ramp, level):
    """Supply ramp from zero with no initial condition and no operating point, on a header at the
    corner's supply and temp, the rail loaded by 1 mA and the ring's decoupling."""
    here = spice.at_condition(ctx, f"vreg_ramp_{ramp_label(ramp)}_{temp:g}", ctx.vdd, temp)
    step, largest = ("1n", "5n") if ramp <= RAMP else ("5n", "20n")
    body = "\n".join([f"vvdd vdd 0 pwl(0 0 {ramp:.4g} {{vdd}})", f"rload out 0 {level / LEVEL_LOAD:.6g}",
                      f"cload out 0 {RAMP_LOAD:.4g}", _instance(here), ".control", spice.WRITE, "save v(out)",
                      f"tran {step} {ramp + START_STOP:.6g} 0 {largest} uic", "wrdata start.txt v(out)", ".endc"])
    data = spice.read(spice.run(here, "deck", body) / "start.txt")
    return data["time"], data["v(out)"]


# FIGURES

def run(ctx):
    rows = _levels(ctx)
    grid, own = rows[:-len(LOADS)], rows[-len(LOADS):]
    level = next(row["level"] for row in own if row["load"] == LEVEL_LOAD)
    levels = np.array([row["level"] for row in grid])

    temperatures = sorted(set(TEMPERATURES) | {ctx.temp})
    ramps = [(temp, ramp) for ramp in RAMPS for temp in temperatures]
    with ThreadPoolExecutor(WORKERS) as pool:
        rejection = pool.submit(_rejection, ctx, level)
        step = pool.submit(_step, ctx)
        runs = [pool.submit(_start, ctx, temp, ramp, level) for temp, ramp in ramps]
    rejection, step = rejection.result(), step.result()
    runs = dict(zip(ramps, (run.result() for run in runs)))

    # Each ramp is judged at the instant that reset may be released, against the DC level at the same
    # condition. A fast start that ends away from that level did not start, or the temperature set
    # inside the DC deck did not take, so it stops the bench.
    errors, starts = {}, {}
    for (temp, ramp), (t, v) in runs.items():
        matching = [row for row in rows if row["temp"] == temp and row["vdd"] == ctx.vdd and row["load"] == LEVEL_LOAD]
        if not matching:
            raise spice.SimulationError(f"vreg: no DC level at {ctx.vdd:g} V and {temp:g} C")
        dc = matching[0]["level"]
        try:
            errors[temp, ramp] = rail_error_pct(t, v, ramp + RESET_HOLD, dc)
            if ramp == RAMP:
                final = float(v[t >= t[-1] - 1e-6].mean())
                if abs(final - dc) > START_AGREEMENT:
                    raise spice.SimulationError(f"vreg: start-up at {temp:g} C ends at {final:.4f} V against "
                                                f"{dc:.4f} V in the DC deck")
                starts[temp] = start_time(t, v, final)
        except ValueError as error:
            raise spice.SimulationError(f"vreg_ramp_{ramp_label(ramp)}_{temp:g}: {error}") from None

    return {
        "vreg_level_v": level,
        "vreg_level_min_v": float(levels.min()),
        "vreg_level_max_v": float(levels.max()),
        "vreg_level_drift_pct": drift_pct(levels),
        "vreg_current_ma": max(row["own"] for row in own) * 1e3,
        "vreg_psrr_1mhz_db": min(run["at_1mhz"] for run in rejection),
        "vreg_psrr_10mhz_db": min(run["at_10mhz"] for run in rejection),
        "vreg_psrr_min_db": min(run["least"] for run in rejection),
        "vreg_step_overshoots": float(max(edge["overshoots"] for edge in step["large"])),
        "vreg_step_peak_mv": max(abs(edge["peak"]) for edge in step["large"]) * 1e3,
        "vreg_step_settle_ns": max(edge["settle"] for edge in step["large"]) * 1e9,
        "vreg_small_step_mv": max(abs(edge["peak"]) for edge in step["small"]) * 1e3,
        "vreg_start_us": starts[ctx.temp] * 1e6,
        "vreg_start_worst_us": max(starts.values()) * 1e6,
        **ramp_figures(errors),
    }
