import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model_fit, training
from .slicer import CODE_MAX, CODE_MIN
from .spice import SimulationError

HARNESS = training.HARNESS
SCAN = ["scan_done", "scan_error", "scan_words", "scan_delay_code", "scan_trim_high", "scan_trim_low",
        "scan_trim_high_prev0", "scan_trim_high_prev1", "scan_trim_low_prev0", "scan_trim_low_prev1",
        "scan_delay_early", "scan_delay_late", "scan_us", "scan_phase_error_max_ui", "scan_codes_moved"]
WHOLE = ["scan_done", "scan_error", "scan_words", "scan_delay_code", "scan_trim_high_prev0", "scan_trim_high_prev1",
         "scan_trim_low_prev0", "scan_trim_low_prev1", "scan_codes_moved"]
HALF = ["scan_trim_high", "scan_trim_low", "scan_delay_early", "scan_delay_late"]   # means of the two classes
CLASSES = ("prev0", "prev1")
DATA_TRIMS = [f"trim_d{k}" for k in range(4)]
DELAY_CODES = model_fit.DELAY_CODES
WORD_BITS = 32
GRID_HEADER = "trim_offset,delay_code,words,errors_prev0,errors_prev1"
# figures of the lane run that the scan repeats and compares with
INPUTS = ["model_ctle1", "model_ctle2", "model_delay_code", "lock_worst_ppm", "lock_worst_ref_phase_ps"]
TRANSISTOR = ["monitor_eye_height_mv", "monitor_eye_early_ui", "monitor_eye_late_ui", "ring_period_ps"]
NOISE = "_noise"   # suffix of the figures of the scan with the model's noise


# HARNESS OUTPUT

def parse(text, source="Vtrain +scan"):
    """(training figures, scan figures) of one harness run with +scan=1."""
    figures = training.read_lines(text, source)
    scan = {name: value for name, value in figures.items() if name.startswith("scan_")}
    trained = training.check({name: value for name, value in figures.items() if name not in scan}, source)
    missing = [name for name in SCAN if name not in scan]
    if missing:
        raise SimulationError(f"{source}: no {', '.join(missing)} in the output")
    unknown = [name for name in scan if name not in SCAN]
    if unknown:
        raise SimulationError(f"{source}: unexpected figures {', '.join(unknown)}")
    return trained, check(scan, trained, source)


def check(scan, trained, source="Vtrain +scan"):
    if scan["scan_done"] != 1:
        raise SimulationError(f"{source}: scan_done = {scan['scan_done']:g}, the scan did not finish")
    if scan["scan_error"] != 0:
        raise SimulationError(f"{source}: scan_error = {scan['scan_error']:g}")
    for name in WHOLE:
        if scan[name] != int(scan[name]):
            raise SimulationError(f"{source}: {name} = {scan[name]:g} is not a whole number")
    for name in HALF:
        if 2 * scan[name] != int(2 * scan[name]):
            raise SimulationError(f"{source}: {name} = {scan[name]:g} is not a whole or half step")
    if scan["scan_words"] <= 0 or scan["scan_us"] < 0:
        raise SimulationError(f"{source}: scan_words = {scan['scan_words']:g} and scan_us = {scan['scan_us']:g}")
    if trained["locked"] != 1:
        raise SimulationError(f"{source}: the scan ran on a lane that did not lock")
    if scan["scan_codes_moved"] != 0:
        raise SimulationError(f"{source}: the data codes or the CDR moved during the scan")
    if scan["scan_phase_error_max_ui"] < 0:
        raise SimulationError(f"{source}: scan_phase_error_max_ui = {scan['scan_phase_error_max_ui']:g}")
    if scan["scan_delay_code"] != trained["delay"]:
        raise SimulationError(f"{source}: scan_delay_code = {scan['scan_delay_code']:g} against the trained "
                              f"delay {trained['delay']:g}")
    for edge in ("high", "low"):
        mean = (scan[f"scan_trim_{edge}_prev0"] + scan[f"scan_trim_{edge}_prev1"]) / 2
        if scan[f"scan_trim_{edge}"] != mean:
            raise SimulationError(f"{source}: scan_trim_{edge} = {scan[f'scan_trim_{edge}']:g} is not the mean "
                                  f"{mean:g} of its two classes")

    # The calibrated point at the trained code is where the lane locked, so every edge must enclose it.
    for kind in CLASSES:
        if not scan[f"scan_trim_low_{kind}"] <= 0 <= scan[f"scan_trim_high_{kind}"]:
            raise SimulationError(f"{source}: the calibrated trims lie outside the error-free trims of {kind}")
    if not scan["scan_delay_early"] <= 0 <= scan["scan_delay_late"]:
        raise SimulationError(f"{source}: the trained delay code lies outside the error-free codes")

    # A first failing point beyond the code range means that the scan ran out of codes, not of eye.
    trim = int(trained["trim_m"])
    high = max(scan[f"scan_trim_high_{kind}"] for kind in CLASSES)
    low = min(scan[f"scan_trim_low_{kind}"] for kind in CLASSES)
    if trim + high + 1 > CODE_MAX or trim + low - 1 < CODE_MIN:
        raise SimulationError(f"{source}: a first failing trim lies outside {CODE_MIN} to {CODE_MAX}")
    code = int(trained["delay"])
    if code + scan["scan_delay_early"] - 1 < 0 or code + scan["scan_delay_late"] + 1 > DELAY_CODES - 1:
        raise SimulationError(f"{source}: a first failing delay code lies outside 0 to {DELAY_CODES - 1}")
    return scan


# FIGURES

def figures(scan, trained, table, transistor):
    """The scan's eye and the transistor eye at the monitor's sampling point, in the scan's own steps.

    The scan's eye reaches half a step beyond each last error-free point, so that its height is
    high - low + 1 trim steps and its width late - early + 1 delay codes. The transistor eye's
    edges, in UI from the monitor's sampling phase, are turned into fractional monitor codes through
    the model's delay table, so that both widths count the same codes."""
    step_v = _one(table, "slicer_trim_step_v")
    delays = np.asarray(table.get("delay_s", []), float)
    if delays.size != DELAY_CODES:
        raise SimulationError(f"model parameters: {delays.size} delay_s values, not {DELAY_CODES}")
    if step_v <= 0:
        raise SimulationError("model parameters: slicer_trim_step_v must be positive")
    if np.any(np.diff(delays) <= 0):
        raise SimulationError("model parameters: delay_s does not rise with the code")
    missing = [name for name in TRANSISTOR if name not in transistor]
    if missing:
        raise SimulationError(f"no transistor {', '.join(missing)} to compare the scan with")
    ui = 0.25e-12 * transistor["ring_period_ps"]
    if ui <= 0 or transistor["monitor_eye_early_ui"] < 0 or transistor["monitor_eye_late_ui"] < 0:
        raise SimulationError("transistor eye: ring_period_ps must be positive and both monitor edges at least 0")

    code = int(trained["delay"])
    codes = np.arange(DELAY_CODES, dtype=float)
    ends = delays[code] + ui * np.array([-transistor["monitor_eye_early_ui"], transistor["monitor_eye_late_ui"]])
    if ends[0] < delays[0] or ends[1] > delays[-1]:
        raise SimulationError(f"the transistor eye at the monitor reaches beyond the delay codes from code {code}")
    early_code, late_code = np.interp(ends, delays, codes) - code

    early, late = scan["scan_delay_early"], scan["scan_delay_late"]
    height = scan["scan_trim_high"] - scan["scan_trim_low"] + 1
    width = late - early + 1
    height_transistor = 1e-3 * transistor["monitor_eye_height_mv"] / step_v
    width_transistor = late_code - early_code
    span = np.interp([code + early - 0.5, code + late + 0.5], codes, delays)
    result = {name: scan[name] for name in SCAN if name not in ("scan_done", "scan_error", "scan_codes_moved")}
    result.update(
        scan_height_steps=height,
        scan_width_steps=width,
        scan_height_mv=1e3 * height * step_v,
        scan_width_ui=(span[1] - span[0]) / ui,
        scan_trim_step_mv=1e3 * step_v,
        scan_delay_step_ui=(span[1] - span[0]) / width / ui,
        scan_transistor_height_steps=height_transistor,
        scan_transistor_width_steps=width_transistor,
        scan_transistor_delay_early=early_code,
        scan_transistor_delay_late=late_code,
        scan_height_error_steps=abs(height - height_transistor),
        scan_width_error_steps=abs(width - width_transistor),
    )
    return result


def _one(table, name):
    values = table.get(name)
    if not values or len(values) != 1:
        raise SimulationError(f"model parameters: {name} must hold one value")
    return float(values[0])


def edge_points(scan, trained):
    """Monitor trim and delay code of the transistor points at the scan's edges, by name.

    The data slicers stay at their trained codes at every point. The transistor lane decides both
    previous-decision classes at once, so its trim points are taken at the nearer class edge, where
    neither class failed, and one step beyond it. The delay edges come only as the mean of their
    classes, so a half step is rounded toward the trained code."""
    trim = int(trained["trim_m"])
    code = int(trained["delay"])
    high = int(min(scan[f"scan_trim_high_{kind}"] for kind in CLASSES))
    low = int(max(scan[f"scan_trim_low_{kind}"] for kind in CLASSES))
    early, late = int(np.ceil(scan["scan_delay_early"])), int(np.floor(scan["scan_delay_late"]))
    points = {
        "trim_high_fail": (high + 1, code),
        "trim_high_pass": (high, code),
        "trim_low_pass": (low, code),
        "trim_low_fail": (low - 1, code),
        "delay_early_fail": (0, code + early - 1),
        "delay_early_pass": (0, code + early),
        "delay_late_pass": (0, code + late),
        "delay_late_fail": (0, code + late + 1),
    }
    return {name: dict(offset=offset, trim=trim + offset, delay=delay, model_errors=name.endswith("fail"))
            for name, (offset, delay) in points.items()}


# SCAN GRID

def read_grid(path):
    """Errors of the scan grid as (trim offsets, delay codes, words, errors[trim, delay]), both classes summed."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no scan grid {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != GRID_HEADER:
        raise SimulationError(f"{path}: header is not '{GRID_HEADER}'")
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        values = line.split(",")
        if len(values) != 5:
            raise SimulationError(f"{path}:{number}: expected 5 values, got {len(values)}")
        try:
            offset, code, words, prev0, prev1 = (int(value) for value in values)
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a whole number in {line!r}") from None
        if not 0 <= code < DELAY_CODES:
            raise SimulationError(f"{path}:{number}: delay code {code} outside 0 to {DELAY_CODES - 1}")
        if words <= 0 or prev0 < 0 or prev1 < 0 or prev0 + prev1 > WORD_BITS * words:
            raise SimulationError(f"{path}:{number}: {prev0} and {prev1} errors in {words} words")
        if (offset, code) in rows:
            raise SimulationError(f"{path}:{number}: trim offset {offset}, delay code {code} given twice")
        rows[offset, code] = (words, prev0 + prev1)
    offsets = np.array(sorted({offset for offset, _ in rows}))
    codes = np.array(sorted({code for _, code in rows}))
    if offsets.size < 2 or codes.size < 2:
        raise SimulationError(f"{path}: fewer than two trim offsets or delay codes")
    absent = [(offset, code) for offset in offsets for code in codes if (offset, code) not in rows]
    if absent:
        raise SimulationError(f"{path}: no point at trim offset {absent[0][0]}, delay code {absent[0][1]}")
    words = np.array([[rows[offset, code][0] for code in codes] for offset in offsets])
    errors = np.array([[rows[offset, code][1] for code in codes] for offset in offsets])
    return offsets, codes, words, errors


# RUNS

def run_harness(folder, params_path, inputs, harness=HARNESS, words=None, grid=None, grid_steps=(1, 1), quiet=False):
    """One harness run that trains as the worst training case did and then scans, without the
    slicers' noise from the scan's start when quiet is set."""
    harness = Path(harness).resolve()
    if not harness.is_file():
        raise SimulationError(f"no training harness {harness} (make logic)")
    if not Path(params_path).is_file():
        raise SimulationError(f"no model parameters {params_path}")
    missing = [name for name in INPUTS if name not in inputs]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} among the lane figures")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ctle = (int(inputs["model_ctle1"]), int(inputs["model_ctle2"]))
    command = training.command(harness, params_path, ctle, int(inputs["model_delay_code"]),
                               inputs["lock_worst_ppm"], inputs["lock_worst_ref_phase_ps"]) + ["+scan=1"]
    if words is not None:
        command.append(f"+scan_words={int(words)}")
    if quiet:
        command.append("+quiet_scan=1")
    if grid is not None:
        grid = Path(grid).resolve()
        grid.unlink(missing_ok=True)
        command += [f"+scan_grid={grid}", f"+grid_trim_step={int(grid_steps[0])}",
                    f"+grid_delay_step={int(grid_steps[1])}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "scan.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"scan: exit {result.returncode}{training.first_fatal(result.stdout + result.stderr)}")
    if result.stderr.strip():
        raise SimulationError(f"scan: unexpected output on stderr: {result.stderr.strip().splitlines()[0]!r}")
    trained, scan = parse(result.stdout)
    if grid is not None and not grid.is_file():
        raise SimulationError(f"scan: no grid written to {grid}")
    return trained, scan


def same_codes(trained, codes):
    """Raise unless the scan's run trained to the codes that the transistor lane ran at."""
    found = {"band": trained["band"], "fine": trained["fine"], "delay": trained["delay"],
             "monitor_delay": trained["monitor_delay"], "ctle1": trained["ctle1"], "ctle2": trained["ctle2"],
             "td": [trained[f"trim_d{k}"] for k in range(4)], "te": [trained[f"trim_e{k}"] for k in range(4)],
             "tm": [trained["trim_m"]]}
    wanted = {name: codes[name] for name in ("band", "fine", "delay", "monitor_delay", "ctle1", "ctle2")}
    wanted.update({kind: list(codes["trims"][kind]) for kind in ("td", "te", "tm")})
    differ = [name for name in wanted if list(np.atleast_1d(found[name])) != list(np.atleast_1d(wanted[name]))]
    if differ:
        raise SimulationError(f"scan: the harness trained to other {', '.join(differ)} than the lane ran at")


def run(ctx, params_path, codes, lane_figures, harness=HARNESS, words=None):
    """Scan figures of the lane run, from the worst training case repeated with +scan=1.

    The rows take the scan on the model without its slicers' noise, so that both sides see
    noiseless decisions, and the scan with the noise is printed beside it. The noise goes only once
    the harness has locked, because a training without it can end on another fine code."""
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(run_harness, ctx.workdir / name, params_path, lane_figures, harness, words, quiet=quiet)
                for name, quiet in (("scan_quiet", True), ("scan", False))]
    (trained, found), (trained_noise, found_noise) = (job.result() for job in jobs)
    table = model_fit.read(params_path)
    result = {}
    for run_trained, run_found, suffix in ((trained, found, ""), (trained_noise, found_noise, NOISE)):
        same_codes(run_trained, codes)
        result.update({name + suffix: value for name, value in figures(run_found, run_trained, table, lane_figures).items()})
    return result


# RUN FOLDERS

LOCK = (["lock_band", "lock_fine", "lock_ctle1", "lock_ctle2", "lock_delay", "lock_monitor_delay"]
        + [f"lock_{name}" for name in training.TRIMS])


def read_run(folder, names):
    """Named figures that a lane or blocks run printed into its command.log.

    The log also holds the bench's notes on stderr, so lines that are not figures are passed over,
    while every name asked for must be there exactly once."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise SimulationError(f"no {path} (the folder of a signoff sim run of lane or blocks)")
    found = {}
    for line in path.read_text().splitlines():
        match = training.LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise SimulationError(f"{path}: {match.group(1)} printed twice")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)}")
    return found


def run_codes(figures, table):
    """Codes of the lane run from its lock figures, with the ring period that the model's table gives."""
    codes = {name: int(figures[f"lock_{name}"]) for name in ("band", "fine", "ctle1", "ctle2", "delay", "monitor_delay")}
    codes["trims"] = {f"t{kind}": [int(figures[f"lock_trim_{kind}{k}"]) for k in range(4)] for kind in "de"}
    codes["trims"]["tm"] = [int(figures["lock_trim_m"])]
    frequency = model_fit.ring_frequency(table, codes["band"], codes["fine"])
    codes.update(mute=0, model_period=1 / frequency, ui=1 / (4 * frequency))
    return codes


def run_context(folder, workdir):
    """Context of a run folder: its corner, supply and temperature from the header that signoff wrote."""
    from .spice import Context

    # ngspice reads the includes from the deck's own folder, so the paths must be absolute
    folder = Path(folder).resolve()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"no {path}")
    lines = header.read_text().splitlines()
    corner = lines[0][1:].strip() if lines and lines[0].startswith("*") else ""
    temps = [line.split()[1] for line in lines if line.startswith(".temp ")]
    supplies = [line.split("=", 1)[1] for line in lines if line.startswith(".param vdd=")]
    if not corner or len(temps) != 1 or len(supplies) != 1:
        raise SimulationError(f"{header}: expected a '* corner' title, one .temp and one .param vdd=")
    return Context(corner, float(supplies[0]), float(temps[0]), header, netlist, Path(workdir).resolve())
