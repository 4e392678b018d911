#!/usr/bin/env python3
# Generates doc/bathtub_tt.png and doc/scan_grid_tt.png from the model of a lane or blocks run at tt:
#   python3 doc/plots/scan.py build/signoff/lane.sim.lane/spec/lane/tt
import argparse
import sys
from pathlib import Path
from types import SimpleNamespace

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.colors import LogNorm  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from rxbench import bathtub, measure, model_fit, scan, spice  # noqa: E402
from rxbench.levels import AGGRESSOR_SEEDS  # noqa: E402
from rxbench.prbs import prbs  # noqa: E402

WORK = ROOT / "build" / "plots" / "scan"
NOISE = ["budget_noise_mv", "budget_jitter_ps"]
PHASES = np.linspace(0.0, 1.0, 129)
FLOOR = 1e-24


# BATHTUB

def model_bathtub(params, figures, workdir=WORK):
    """Error rate over the sampling phase of the model's choice pattern, and the data clocks' phase."""
    table = model_fit.read(params)
    ui = table["ui_s"][0]
    settle, count = model_fit.CHOICE_SETTLE, model_fit.CHOICE_BITS
    # one bit more than the eye, so that the jitter of the last bit stays inside the waveform
    bits = prbs(7, settle + count + 1)
    t, v, crossing = model_fit.model_wave(SimpleNamespace(workdir=Path(workdir)), params, ui, model_fit.CHOICE_START,
                                          bits.size, AGGRESSOR_SEEDS, label="bathtub")
    first = model_fit.CHOICE_START + crossing + settle * ui
    sigma_v, sigma_t = 1e-3 * figures["budget_noise_mv"], 1e-12 * figures["budget_jitter_ps"]
    rate = bathtub.error_rate(t, v, ui, first, bits[settle:settle + count], PHASES, sigma_v, sigma_t)

    # data clocks sit half a UI after the crossings at the middle code, as model_fit.delay_choice has it
    crossings = measure.crossings(t, v, 0.0)
    crossing = measure.circular_mean(crossings[crossings > first] - first, ui) / ui
    delays = table["delay_s"]
    offset = (delays[int(figures["lock_delay"])] - delays[model_fit.MIDDLE]) / ui
    sampled = ((crossing + 0.5) % 1.0 + offset) % 1.0
    return rate, sampled, sigma_v, sigma_t


def plot_bathtub(rate, sampled, sigma_v, sigma_t, level, corner, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.semilogy(PHASES, np.maximum(rate, FLOOR), color="tab:blue")
    axis.axhline(level, color="tab:red", linewidth=0.8, linestyle="--")
    axis.axvline(sampled, color="tab:gray", linewidth=0.8)
    axis.text(sampled, 1e-2, " data clocks", fontsize=7, color="tab:gray")
    axis.set_ylim(FLOOR, 1)
    axis.set_xlim(0, 1)
    axis.set_xlabel("sampling phase (UI from the crossing of a lone edge)")
    axis.set_ylabel(f"bit error rate (floor {FLOOR:g})")
    axis.grid(alpha=0.3)
    axis.set_title(f"Bathtub of the model at {corner}, {1e3 * sigma_v:.2f} mV and {1e12 * sigma_t:.2f} ps rms",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# SCAN GRID

def plot_grid(offsets, codes, words, errors, found, trained, corner, out):
    figure, axis = plt.subplots(figsize=(5, 3.6), dpi=110)
    shown = np.ma.masked_equal(errors, 0)
    mesh = axis.pcolormesh(codes, offsets, shown, shading="nearest", cmap="viridis",
                           norm=LogNorm(vmin=1, vmax=max(2, errors.max())))
    bar = figure.colorbar(mesh, ax=axis)
    bar.set_label(f"bits against data slicer 0 in {int(words.max())} words", fontsize=8)

    # the scan's eye, half a step beyond its last error-free points
    code = trained["delay"]
    left, right = code + found["scan_delay_early"] - 0.5, code + found["scan_delay_late"] + 0.5
    low, high = found["scan_trim_low"] - 0.5, found["scan_trim_high"] + 0.5
    axis.add_patch(Rectangle((left, low), right - left, high - low, fill=False, linestyle="--", color="tab:red"))
    axis.plot([code], [0], "+", color="tab:red")

    # far from the eye every point fails, so the view keeps twice the scan's reach
    reach_delay = 2 * max(-found["scan_delay_early"], found["scan_delay_late"]) + 2
    reach_trim = 2 * max(-found["scan_trim_low"], found["scan_trim_high"]) + 2
    axis.set_xlim(max(codes[0], code - reach_delay), min(codes[-1], code + reach_delay))
    axis.set_ylim(max(offsets[0], -reach_trim), min(offsets[-1], reach_trim))
    axis.set_xlabel("monitor delay code")
    axis.set_ylabel("monitor trim from its calibration (steps)")
    axis.set_title(f"Monitor margin scan on the model at {corner}, blank where error-free", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="bathtub and margin-scan grid of the model of one run")
    parser.add_argument("run", type=Path, help="folder of a signoff sim run of lane or blocks")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--grid-steps", type=int, nargs=2, default=(4, 4), metavar=("TRIM", "DELAY"))
    parser.add_argument("--harness", type=Path, default=scan.HARNESS)
    parser.add_argument("--budget-run", type=Path, metavar="FOLDER",
                        help="folder that printed the noise budget, by default the blocks folder of the same run and corner")
    args = parser.parse_args(argv)
    params = args.run / "model_params.txt"
    budget = args.budget_run or args.run.parent.parent / "blocks" / args.run.name
    failed = False
    try:
        figures = scan.read_run(args.run, scan.INPUTS + scan.LOCK)
        figures.update(scan.read_run(budget, NOISE))
        table = model_fit.read(params)
        corner = table["corner"]
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"scan.py: {error}", file=sys.stderr)
        return 1

    try:
        level = model_fit.load_budget().TARGET_BER
        rate, sampled, sigma_v, sigma_t = model_bathtub(params, figures)
        plot_bathtub(rate, sampled, sigma_v, sigma_t, level, corner, args.out / f"bathtub_{corner}.png")
        edges = bathtub.opening(PHASES, rate, level)
        print(f"bathtub_sample_phase_ui = {sampled:.4g}")
        print(f"bathtub_ber_at_sample_log10 = {np.log10(max(np.interp(sampled, PHASES, rate), 1e-300)):.4g}")
        print(f"bathtub_width_ui = {edges[1] - edges[0] if edges else 0.0:.4g}")
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"scan.py: bathtub: {error}", file=sys.stderr)
        failed = True

    try:
        grid = WORK / "grid.csv"
        trained, found = scan.run_harness(WORK, params, figures, args.harness, grid=grid, grid_steps=args.grid_steps)
        scan.same_codes(trained, scan.run_codes(figures, table))
        offsets, codes, words, errors = scan.read_grid(grid)
        plot_grid(offsets, codes, words, errors, found, trained, corner, args.out / f"scan_grid_{corner}.png")
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"scan.py: scan grid: {error}", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
