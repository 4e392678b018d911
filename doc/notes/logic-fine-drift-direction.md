# Fine-drift case after the typical refit

## What failed

After `make model-params-tt` refitted `model/params_tt.txt` from a `blocks` run at tt with the drawn
slicer, `signoff sim signoff/lane.toml logic --corner tt` missed one check. Case `fine_drift` ran its
drift to the case's 1500 µs end without a rail retrain:

    MISS fine_drift: lock_time_us=36.547 band=7 rail_us=1500.010 rail_level=93 ring_drift_ppm=43843 ...

## Cause

The case starts from the worst place, halfway between the middle codes of the two bands that bracket
the target, and then drifts the model's ring faster by 30 ppm a µs, which walks the fine code down.
On the earlier parameters the search kept the upper band and locked at fine 85, 77 codes above the
rail check. On the refitted ring table it keeps the lower band and locks at fine 211, about 200 codes
and 80,000 ppm above it, which the drift does not cover in 1500 µs. Which band the search keeps at
the halfway point is a near tie and may go either way.

## Fix

The case drifts toward the nearer rail: slower when the lock code is 128 or more, faster below. On
the refitted parameters it reached code 248 at 452.9 µs, retrained once, and locked again at band 8,
fine 80. A scratch copy of the project with the sequencer's rail check removed
(`near_rail` tied low) still fails the case, leaving LOCKED on a lost lock with error code 6, when
`benches/logic.py` is run in it.
