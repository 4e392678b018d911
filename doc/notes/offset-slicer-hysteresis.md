# Slicer hysteresis in the offset search

## What failed

With mismatch, the threshold read by the offset deck was not monotonic in the trim code. In sample 14 at tt it read -4.6 mV at code -3, +3.6 mV at code -2 and -0.3 mV at code -1, although the static trim gate voltages stepped evenly. The search stopped at code -3 because code -2 voted qp = 0.

The slicer tended to repeat its previous decision. The offset deck then read the half-width of this hysteresis at 3.0 to 3.9 mV at tt, 1.3 to 1.6 mV at ss and 6.4 to 8.4 mV at ff, and the margin scan would have read the eye height short by twice that.

## Cause

The pfets of the SR latch that pull qp and qn high had their gates on the latch nodes ln and lp themselves. When ln falls at the start of a decision, the latch pfet on that side turns on. If its output was low (the other decision last time), it starts to pull that output up, and the rising drain couples back through the gate-drain capacitance and slows ln. If its output was already high, nothing moves and ln falls freely. The side that won last time therefore wins a near-balanced decision.

We showed it with two threshold bisections at code 0 without mismatch, each tran two clock cycles long, the first cycle setting the previous decision with 50 mV of either sign and the second read:

| Slicer variant (no mismatch, common mode 1.2 V) | tt | ss | ff |
|---|---|---|---|
| Latch pfets on ln and lp, as built | 3.2 mV | 1.3 mV | 7.1 mV |
| Same, latch pfet gates fed from ideal copies of ln and lp (diagnostic only) | | | 0.0 mV |
| Same, trim gate and common-mode capacitors made 100 pF (diagnostic only) | | | 7.1 mV |
| Latch pfets fed through two inverters (the fix) | 0.0 mV | 0.0 mV | 0.0 mV |

Figures are the hysteresis half-width. The bisection resolves 0.2 mV, so 0.0 means less than that. Removing the latch load from ln and lp removed the hysteresis, while stiffening the trim gates and the sensed common mode changed nothing, so incomplete reset of the trim nodes is not the cause.

## Fix

The latch pfets now take their gates from a second inverter on each side (lnd, lpd), so ln and lp see only the first inverter, whose output is low in precharge whatever the held state. The latch nfets stay on the first inverter outputs. With mismatch, the offset deck now reads a hysteresis of at most 0.125 mV in 20 samples at each of tt, ss and ff, which is the resolution of its bisection. The deck still sets the previous decision in the first cycle of every tran and reads the threshold after each state, so that the hysteresis stays measured (printed as hysteresis_mv, the half-width), and the trim search still starts each step from the decision of the step before, as offset_cal does in the lane.
