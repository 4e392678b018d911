#!/usr/bin/env python3
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rxbench import spice  # noqa: E402


def block_figures(ctx):
    from rxbench import ctle, delay, demux, frontend, ring, slicer, tia

    figures = {}
    for module in (tia, ctle, frontend, slicer, ring, delay, demux):
        figures.update(module.run(ctx))
    return figures


def model(ctx, figures):
    """Fit the model at this corner, train the logic on it, budget its noise and jitter, and
    estimate its jitter tolerance."""
    from rxbench import jtol, model_fit, pulse, training

    pulses = pulse.responses(ctx)
    params, chosen, printed = model_fit.fit(ctx, figures, pulses=pulses)
    figures.update(printed)
    ctle = (chosen["ctle1"], chosen["ctle2"])
    lock, codes, _ = training.train(ctx, params, ctle, chosen["delay"])
    figures.update(lock)
    figures.update(model_fit.load_budget().run(ctx, pulses, ctle))

    # The tolerance needs a lane that locks. When a training run has already failed, the lock rows
    # fail on their figures and the tolerance is left out, so that its row fails as not measured
    # instead of the whole bench stopping here.
    if lock["lock_failed_runs"] == 0:
        figures.update(jtol.run(ctx, params, ctle, chosen["delay"], 1e-3 * figures["budget_noise_mv"],
                                1e-12 * figures["budget_jitter_ps"]))
    else:
        print(f"jtol: not estimated, {lock['lock_failed_runs']:g} training runs failed to lock", file=sys.stderr)

    # The lane runs at the codes that the logic found, the ring at the period the model's table gives them.
    frequency = model_fit.ring_frequency(model_fit.read(params), codes["band"], codes["fine"])
    codes.update(mute=0, model_period=1 / frequency, ui=1 / (4 * frequency))
    return params, codes


def blocks(ctx):
    figures = block_figures(ctx)
    model(ctx, figures)
    return figures


def lane(ctx):
    from rxbench import lanerun, scan

    figures = block_figures(ctx)
    params, codes = model(ctx, figures)
    figures.update(lanerun.run(ctx, codes, params))

    # A scan that fails leaves its two stretch rows without figures, so that they fail, while the
    # lane's own rows are still judged.
    try:
        figures.update(scan.run(ctx, params, codes, figures))
    except (spice.SimulationError, ValueError, OSError):
        traceback.print_exc()
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "lane"):
        print("usage: lane.py blocks|lane", file=sys.stderr)
        return 2
    try:
        ctx = spice.Context.from_env()
        figures = {"blocks": blocks, "lane": lane}[argv[1]](ctx)
    except Exception:
        traceback.print_exc()
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
