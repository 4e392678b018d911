# CDR integrator stuck at a code boundary

## What failed

The fine_drift case lets the model's ring drift faster after lock until the fine code nears its
rail. With the fine code taken from the integer part of the integrator, the drift ended in LOS
instead:

| Drift (ppm/µs) | Worst net votes in a lock window (limit 32) | Result |
|---|---|---|
| 40 | -33, 6 µs into the drift | loss |
| 20 | -33, 31 µs into the drift, at its second code boundary | loss |
| 15 | -32 | rail retrain |
| 10 | -28 | the run's limit of 1500 µs before the rail |

The figures come from runs of the case with every lock window printed, on this design before the
fix. The worst windows came each time the integer part stepped down a code, and they hardly depend
on the rate.

## Cause

While the ring's need moved across a code, the integrator dwelt just above the boundary for many
windows, and the code's average was kept by short dips across it. Once the need left the code, the
integrator ran through the whole code within about two windows, on one-sided votes. A true
temperature ramp is far slower, but it crosses the same boundaries, so a locked lane would have seen
a loss now and then for every code of drift.

## Fix

A first-order sigma-delta adds the integrator's fraction to the fine code as a carry, so that the
code's average follows the integrator between codes. In the same runs with the fix, the worst
window of fine_drift fell to -14 at 15 ppm/µs, -18 at 30 and -20 at 40, and the case runs at
30 ppm/µs.

While the integrator settles after the fine set, one more balance or lock window now sometimes
fails. lock_m300, overshoot_m700 and the training harness's runs at -300 ppm with the reference at
0 and 4 ns lock one window (2 µs) later than with the integer part alone, at 38.1 to 40.2 µs. A
scratch copy with the integer part alone and every other change of this design locked lock_m300 at
36.17 µs and overshoot_m700 at 38.13 µs.
