#!/usr/bin/env python3
import os
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rxbench import spice  # noqa: E402

# Independent steps of a corner run side by side, each ngspice run in its own folder on one thread.
# The modules below already run two decks at once, so three steps use about six cores at first.
STEPS = max(1, min(3, (os.cpu_count() or 1) // 2))


def side_by_side(steps, workers=None):
    """Results of the steps in the order given. Every step runs to its end before the first
    failure is raised, so that no ngspice run is left behind in the folder."""
    with ThreadPoolExecutor(workers or STEPS) as pool:
        futures = [pool.submit(step) for step in steps]
    return [future.result() for future in futures]


def block_figures(ctx):
    from rxbench import ctle, delay, demux, frontend, openpad, powerup, pulse, retime, ring, slicer, tia, vreg

    # The pulse responses and the mute residual are run here too, for the model fit that follows.
    # The longest steps go first.
    figures = {}
    steps = [ring.run, pulse.responses, demux.run, slicer.run, frontend.run, ring.drift, delay.run,
             frontend.mute_residual_v, openpad.run, tia.run, ctle.run, ring.kick_figures, powerup.run, vreg.run,
             retime.run]
    for step, result in zip(steps, side_by_side([lambda step=step: step(ctx) for step in steps])):
        if step not in (pulse.responses, frontend.mute_residual_v):
            figures.update(result)
    return figures


def fit_inputs(ctx):
    """What the model fit takes from the transistor benches, and nothing that only the blocks bench
    prints: the ring and delay tables, the ring's fine-step gain, the slicer's model figures, the mute
    residual, the demux latency and the front end's pulse responses."""
    from rxbench import delay, demux, frontend, pulse, ring, slicer

    # The longest chains of decks go first, because the training waits for the last of them. The
    # fine steps wait for the ring table, which picks their band.
    steps = [lambda: ring.table(ctx), lambda: pulse.responses(ctx), lambda: frontend.mute_residual_v(ctx),
             lambda: demux.run(ctx), lambda: slicer.model_figures(ctx), lambda: delay.table(ctx),
             lambda: ring.kicks(ctx)]
    return {"demux_latency_ui": side_by_side(steps)[3]["demux_latency_ui"]}


def train(ctx, figures, with_drift=True):
    """Fit the model at this corner and train the logic on it. Returns the parameter file, the
    codes the lane runs at and the fit's chosen codes."""
    from rxbench import model_fit, pulse, training

    pulses = pulse.responses(ctx)
    params, chosen, printed = model_fit.fit(ctx, figures, pulses=pulses, with_drift=with_drift)
    figures.update(printed)
    ctle = (chosen["ctle1"], chosen["ctle2"])
    lock, codes, _ = training.train(ctx, params, ctle, chosen["delay"])
    figures.update(lock)

    # The lane runs at the codes that the logic found, the ring at the period the model's table gives them.
    frequency = model_fit.ring_frequency(model_fit.read(params), codes["band"], codes["fine"])
    codes.update(mute=0, model_period=1 / frequency, ui=1 / (4 * frequency))
    return params, codes, pulses, ctle, chosen


def model(ctx, figures):
    """Train as the lane does, then budget the model's noise and jitter and estimate its jitter
    tolerance, which only the blocks bench prints. The budget takes the clock path's supply slope
    from the delay figures, and the tolerance takes the budget's total jitter."""
    from rxbench import jtol, model_fit

    params, codes, pulses, ctle, chosen = train(ctx, figures)
    figures.update(model_fit.load_budget().run(ctx, pulses, ctle, figures["delay_supply_ps_per_mv"]))

    # The tolerance needs a lane that locks. When a training run has already failed, the lock rows
    # fail on their figures and the tolerance is left out, so that its row fails as not measured
    # instead of the whole bench stopping here.
    if figures["lock_failed_runs"] == 0:
        figures.update(jtol.run(ctx, params, ctle, chosen["delay"], 1e-3 * figures["budget_noise_mv"],
                                1e-12 * figures["budget_jitter_ps"]))
    else:
        print(f"jtol: not estimated, {figures['lock_failed_runs']:g} training runs failed to lock", file=sys.stderr)
    return params, codes


def blocks(ctx):
    figures = block_figures(ctx)
    model(ctx, figures)
    return figures


def ring_alone(ctx):
    from rxbench import ring

    return ring.run(ctx)


def lane(ctx):
    from rxbench import lanerun, scan

    figures = fit_inputs(ctx)
    # The lane bench runs no drift grid, so its parameter file has no drift line, which only the logic
    # bench's drift cases read.
    params, codes, *_ = train(ctx, figures, with_drift=False)
    figures.update(lanerun.run(ctx, codes, params))

    # A scan that fails leaves its two stretch rows without figures, so that they fail, while the
    # lane's own rows are still judged.
    try:
        figures.update(scan.run(ctx, params, codes, figures))
    except (spice.SimulationError, ValueError, OSError):
        traceback.print_exc()
    return figures


BENCHES = {"blocks": blocks, "ring": ring_alone, "lane": lane}
BESIDE_LANE = 10  # niceness of the other benches' decks, which have time to spare beside the lane


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: lane.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    if argv[1] != "lane":
        spice.NICENESS = BESIDE_LANE
    try:
        ctx = spice.Context.from_env()
        figures = BENCHES[argv[1]](ctx)
    except Exception:
        traceback.print_exc()
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
