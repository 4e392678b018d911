import math
import subprocess
from pathlib import Path

import numpy as np

from . import model_fit, pulse
from .spice import ROOT, SimulationError
from .training import first_fatal, read_lines

HARNESS = ROOT / "build" / "logic" / "jtol" / "Vjtol"
SJ_MHZ = 1.0
HIGH_UIPP = 2.0                # upper end of the search
HALVINGS = 7                   # 2 UIpp / 2^7, a resolution of 0.016 UIpp
PPM = (300.0, -300.0)
REF_PHASE_PS = 0.0
TX_SEED = 1
LIMIT_US = 100.0               # as in training
SETTLE_PERIODS = 1
PERIODS = 4
PHASE_STEP = 2e-3              # UI, bathtub grid, under half the jitter sigma
PHASE_REACH = 0.25             # UI, bathtub grid beyond the bit on each side
KERNEL_SIGMAS = 8
FLOOR = 1e-300

FIGURES = ["lock_time_us", "locked", "held_lock", "synced", "bits", "bit_errors", "early_ui", "late_ui",
           "phase_samples", "crossing_ps", "band", "fine", "delay", "ctle1", "ctle2"]
FLAGS = ["locked", "held_lock", "synced"]
COUNTS = ["bits", "bit_errors", "phase_samples", "band", "fine", "delay", "ctle1", "ctle2"]


# HARNESS OUTPUT

def parse(text, source="Vjtol"):
    """Figures of one harness run. Every line must be a figure or Verilator's $finish notice."""
    figures = read_lines(text, source)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SimulationError(f"{source}: no {', '.join(missing)} in the output")
    unknown = [name for name in figures if name not in FIGURES]
    if unknown:
        raise SimulationError(f"{source}: unexpected figures {', '.join(unknown)}")
    for name in FLAGS:
        if figures[name] not in (0.0, 1.0):
            raise SimulationError(f"{source}: {name} = {figures[name]:g}, not 0 or 1")
    for name in COUNTS:
        if figures[name] != int(figures[name]) or figures[name] < 0:
            raise SimulationError(f"{source}: {name} = {figures[name]:g} is not a whole number")
    if figures["locked"] != 1:
        raise SimulationError(f"{source}: never locked within {figures['lock_time_us']:g} us")
    if figures["bits"] == 0 or figures["phase_samples"] == 0:
        raise SimulationError(f"{source}: no bits or phase samples recorded after the lock")
    if not -0.5 <= figures["early_ui"] <= figures["late_ui"] <= 0.5:
        raise SimulationError(f"{source}: phase error from {figures['early_ui']:g} to {figures['late_ui']:g} UI "
                              "is not an interval within half a UI")
    return figures


def run_once(folder, params_path, ctle, delay, ppm, amplitude, harness=HARNESS):
    name = f"jtol_{amplitude:.4f}uipp_{ppm:+.0f}ppm"
    command = [str(harness), "+verilator+quiet", f"+params={Path(params_path).resolve()}", f"+tx_ppm={ppm:g}",
               f"+ref_phase_ps={REF_PHASE_PS:g}", f"+tx_seed={TX_SEED}", f"+ctle1={ctle[0]}", f"+ctle2={ctle[1]}",
               f"+delay={delay}", f"+limit_us={LIMIT_US:g}", f"+sj_at_us={LIMIT_US:g}", f"+sj_uipp={amplitude:.6g}",
               f"+sj_mhz={SJ_MHZ:g}", f"+settle_periods={SETTLE_PERIODS}", f"+periods={PERIODS}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: exit {result.returncode}{first_fatal(result.stdout + result.stderr)}")
    if result.stderr.strip():
        raise SimulationError(f"{name}: unexpected output on stderr: {result.stderr.strip().splitlines()[0]!r}")
    figures = parse(result.stdout, name)
    if (figures["ctle1"], figures["ctle2"], figures["delay"]) != (ctle[0], ctle[1], delay):
        raise SimulationError(f"{name}: the lane ran at ctle {figures['ctle1']:g} {figures['ctle2']:g} and "
                              f"delay {figures['delay']:g}, not the codes given")
    return figures


# STATISTICAL EYE

def model_pulses(table):
    """The parameter file's three pulses, already scaled by the large-signal gain, as pulse.Pulses."""
    code = tuple(int(value) for value in table["ctle"])
    victim = np.asarray(table["pulse_victim"], float)
    aggressor = {lane: np.asarray(table[f"pulse_aggressor_{lane}"], float) for lane in pulse.AGGRESSORS}
    if any(values.size != victim.size for values in aggressor.values()):
        raise SimulationError("model parameters: the aggressor pulses differ in length from the victim's")
    t = table["pulse_start_s"][0] + table["pulse_step_s"][0] * np.arange(victim.size)
    return pulse.Pulses(t=t, victim={code: victim}, aggressor={lane: {code: values} for lane, values in aggressor.items()},
                        bulk_delay=0.0, gain=1.0, v_dc=table["v_dc"][0]), code


def noise_error_rate(budget, pulses, code, instant, sigma_v, ui):
    """Error rate at one sampling instant over random data on every lane with Gaussian noise sigma_v."""
    main, others = budget.cursor_table(pulses, code, instant, ui)
    values, density = budget.isi_distribution(others)
    return float(np.dot(density, 0.5 * budget.erfc((main + values) / (sigma_v * math.sqrt(2)))))


def bathtub(budget, pulses, code, crossing, ui, sigma_v, sigma_t, step=PHASE_STEP, reach=PHASE_REACH):
    """Error rate against the sampling phase in UI from the crossing: the noise-only rate on a grid,
    then averaged over Gaussian sampling jitter sigma_t by a convolution on the same grid."""
    if sigma_v <= 0 or sigma_t < 0:
        raise ValueError("the noise must be positive and the jitter not negative")
    phases = np.arange(-reach, 1 + reach + step / 2, step)
    rates = np.array([noise_error_rate(budget, pulses, code, crossing + phase * ui, sigma_v, ui) for phase in phases])
    width = sigma_t / ui / step
    if width > 0:
        half = int(math.ceil(KERNEL_SIGMAS * width))
        kernel = np.exp(-0.5 * (np.arange(-half, half + 1) / width) ** 2)
        rates = np.convolve(np.pad(rates, half, mode="edge"), kernel / kernel.sum(), mode="valid")
    return phases, rates


def rate_at(phases, rates, phase):
    """Bathtub at one phase, interpolated in log; off the grid it is taken as 0.5."""
    if not phases[0] <= phase <= phases[-1]:
        return 0.5
    return float(10 ** np.interp(phase, phases, np.log10(np.maximum(rates, FLOOR))))


def opening(phases, rates, target):
    """Left and right sampling phases of the bathtub at target, around its lowest point."""
    best = int(np.argmin(rates))
    if rates[best] > target:
        return float(phases[best]), float(phases[best])
    left, right = best, best
    while left > 0 and rates[left - 1] <= target:
        left -= 1
    while right < phases.size - 1 and rates[right + 1] <= target:
        right += 1
    return float(phases[left]), float(phases[right])


def sampling_phase(delays, delay, ui):
    """Data-clock phase in UI from the crossing with the loop on it: the edge clocks sit half a UI
    from the data clocks, which the delay code moves from the edge clocks' code 64."""
    return 0.5 + (delays[delay] - delays[model_fit.MIDDLE]) / ui


# ESTIMATE AND SEARCH

def estimate(case, phases, rates, centre):
    """Error rate of one run: the bathtub at its earliest and latest sampling phase, the larger."""
    return max(rate_at(phases, rates, centre + case["early_ui"]), rate_at(phases, rates, centre + case["late_ui"]))


def worst(cases):
    """The case with the most bit errors, then the highest estimated rate, the first of equals."""
    if not cases:
        raise ValueError("no runs to compare")
    return max(cases, key=lambda case: (case["bit_errors"], case["rate"]))


def passes(case, target):
    return case["held_lock"] == 1 and case["bit_errors"] == 0 and case["rate"] <= target


def tolerated(results):
    """Largest amplitude that passed below the smallest that failed, from (amplitude, passed) in any order."""
    if not results:
        raise ValueError("no amplitudes tried")
    failed = [amplitude for amplitude, passed in results if not passed]
    ceiling = min(failed) if failed else math.inf
    below = [amplitude for amplitude, passed in results if passed and amplitude < ceiling]
    return max(below) if below else 0.0


def search(trial, high=HIGH_UIPP, halvings=HALVINGS):
    """Bisection on amplitude from 0 and high, a fixed count of trials. trial(amplitude) returns passed."""
    results = [(0.0, trial(0.0))]
    if not results[0][1]:
        return 0.0, results
    results.append((high, trial(high)))
    low, up = 0.0, high
    if results[-1][1]:
        return high, results
    for _ in range(halvings):
        middle = (low + up) / 2
        results.append((middle, trial(middle)))
        if results[-1][1]:
            low = middle
        else:
            up = middle
    return tolerated(results), results


# FIGURES

def run(ctx, params_path, ctle, delay, sigma_v, sigma_t, harness=HARNESS):
    """Sinusoidal-jitter tolerance at SJ_MHZ on the model, to the budget's error rate."""
    harness = Path(harness)
    if not harness.is_file():
        raise SimulationError(f"no jitter-tolerance harness {harness} (make logic)")
    if not Path(params_path).is_file():
        raise SimulationError(f"no model parameters {params_path}")
    budget = model_fit.load_budget()
    folder = ctx.workdir / "jtol"
    folder.mkdir(parents=True, exist_ok=True)

    table = model_fit.read(params_path)
    ui = table["ui_s"][0]
    pulses, code = model_pulses(table)
    if code != tuple(ctle):
        raise SimulationError(f"model parameters are for ctle {code}, not {tuple(ctle)}")
    centre = sampling_phase(table["delay_s"], delay, ui)

    cases = {}
    crossing = None

    def trial(amplitude):
        nonlocal crossing, phases, rates
        runs = [run_once(folder, params_path, ctle, delay, ppm, amplitude, harness) for ppm in PPM]
        if crossing is None:
            crossing = runs[0]["crossing_ps"] * 1e-12
            phases, rates = bathtub(budget, pulses, code, crossing, ui, sigma_v, sigma_t)
        for case in runs:
            case["rate"] = estimate(case, phases, rates, centre)
        cases[amplitude] = runs
        return passes(worst(runs), budget.TARGET_BER)

    phases = rates = None
    amplitude, results = search(trial)
    chosen = cases[amplitude]
    early = min(case["early_ui"] for case in chosen)
    late = max(case["late_ui"] for case in chosen)
    left, right = opening(phases, rates, budget.TARGET_BER)
    return {
        "jtol_1mhz_uipp": amplitude,
        "jtol_ber_log10": math.log10(max(worst(chosen)["rate"], FLOOR)),
        "jtol_tracking_error_ui": max(-early, late),
        "jtol_tracking_early_ui": early,
        "jtol_tracking_late_ui": late,
        "jtol_sampling_phase_ui": centre,
        "jtol_eye_left_ui": left,
        "jtol_eye_right_ui": right,
        "jtol_noise_mv": 1e3 * sigma_v,
        "jtol_slicer_noise_mv": 1e3 * budget.SLICER_NOISE_RMS,
        "jtol_rj_rms_ps": 1e12 * sigma_t,
        "jtol_bits": sum(case["bits"] for case in chosen),
        "jtol_bit_errors": sum(case["bit_errors"] for case in chosen),
        "jtol_runs": len(results) * len(PPM),
    }
