# Data-clock delay chosen a UI away at ss

## What failed

In a `blocks` run at ss the logic never locked on the model: all eight training runs ended in error
code 7 (edge word misaligned), so `lock_time_us` read the 100 µs limit. The model had chosen data-clock
delay code 119.

## Cause

The delay choice took the sampling phase of each code modulo one UI. At ss one step is 0.02 UI and the
codes reach 1.1 UI past the middle, so code 119 sampled the next bit at the wanted phase. The data
clocks then sat more than half a UI from the edge clocks, every edge bit was paired with the wrong data
bits, and the logic's alignment detector stopped training, as it should.

## Fix

`model_fit.delay_choice` takes only codes within half a UI of the middle code and compares phases
without wrapping. It chose codes 65, 63 and 59 at tt, ss and ff in the clean CI runs of commits 6dca968
and 9ee681e,
and the logic locked at every corner. A test holds a case with steps of 0.02 UI.
