# Slicer hysteresis in the offset search

## What failed

With mismatch, the threshold read by the offset deck was not monotonic in the trim code. In sample 14 at tt it read -4.6 mV at code -3, +3.6 mV at code -2 and -0.3 mV at code -1, although the static trim gate voltages stepped evenly. The search stopped at code -3 because code -2 voted qp = 0.

## Cause

The slicer tends to repeat its previous decision. Each tran of the deck starts from an operating point in which the SR latch takes either state, and at code -2 that state was qp = 0, so all 32 votes stayed at 0 although the input lay about 2.5 mV above the threshold. The deck measured the half-width of this hysteresis at 3.0 to 3.9 mV at tt, 1.3 to 1.6 mV at ss and 6.4 to 8.4 mV at ff. Its source inside the slicer was not isolated. One candidate is the gate load of the output pfets on ln and lp, which depends on the state held at qp and qn.

## Fix

The deck now drives 50 mV of either sign during the first clock cycle of every tran to set the previous decision, and reads only the cycle after it. The offset is the mean of the thresholds after qp = 1 and after qp = 0, and the hysteresis is half their difference. The trim search starts each step from the decision of the step before, as offset_cal does in the lane. The hysteresis itself is left in the slicer, where it adds to the threshold seen by the data (printed as trimmed_edge_mv).
