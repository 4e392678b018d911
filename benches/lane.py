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
    """Fit the model at this corner, train the logic on it, and budget its noise and jitter."""
    from rxbench import model_fit, pulse, training

    pulses = pulse.responses(ctx)
    params, chosen, printed = model_fit.fit(ctx, figures, pulses=pulses)
    figures.update(printed)
    ctle = (chosen["ctle1"], chosen["ctle2"])
    lock, codes, _ = training.train(ctx, params, ctle, chosen["delay"])
    figures.update(lock)
    figures.update(model_fit.load_budget().run(ctx, pulses, ctle))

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
