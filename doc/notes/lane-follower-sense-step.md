# Follower's clock sense and the solver's step

## What failed

In the `.ci/run` of e853807, the first with the drawn slicer in the lane, the `lane` bench stopped at
ss with "lane_compared: a bit boundary is 5.43 ps from its place on the ring", against the bench's
own bound of 5 ps (0.01 UI). The compared pass at tt and ff ended with 3.85 and 3.66 ps, where the
`.ci/run` of 77d94d9 had every boundary within 3.2 ps.

## Cause

The transmitter of the compared pass senses edge clock 0 through a tanh, a 1 ps RC filter and an
adc_bridge. The adc_bridge reports a crossing at the first time point after it, so its event lags by
up to one step of the solver. Read from the ss run's data, the boundaries lay 2.0 ps late on average,
and every boundary more than 4 ps off followed a clock crossing inside a step of 5.3 to 5.5 ps. The
filter's 1 fF holds 1.7 fC at full swing, below the 10 fC charge tolerance of the truncation-error
control, so nothing held the step short at the crossing. The drawn slicers' netlist moved the steps
that the solver takes around the edge clocks.

## Fix

The filter keeps its 1 ps time constant with 1 pF and 1 Ω, so that its charge counts in the step
control. We reran the ss compared-pass deck of that CI run from a copy of its folder, with its
inputs unchanged but the filter:

| Filter | Worst boundary (ps) | Mean (ps) | Time points |
|---|---|---|---|
| 1 fF, 1 kΩ (as run) | 5.43 | 2.01 | 10922 |
| 1 fF, 200 Ω | 4.64 | 0.75 | 11000 |
| 1 pF, 1 Ω | 0.31 | 0.19 | 13361 |

The rerun with 1 pF took 16.3 minutes of wall time on an idle machine, against 837 CPU seconds for
the deck in the CI run.
