# Offset calibration a step short

## What failed

The offset_spread case runs the calibration with eight unequal slicer offsets up to ±40 mV and
checks every trim to within one trim step of the trim that cancels its offset. Its first run missed
by 0.03 steps: data slicer 2, at 22 mV, ended at trim -11 against an ideal of -9.97.

## Cause

The successive approximation keeps a trial bit while the slicer reads ones in at least half its
samples, so it ends on the last code whose threshold lies below zero. That truncates by up to a
whole step, and the noise of the last vote can add a little more.

## Fix

Two more votes follow the search, one at its result and one at the code above. Their thresholds lie
on either side of zero, and the code above lies nearer zero exactly when the two counts of ones sum
to more than the 32 samples of one vote, whatever the noise, as long as it is symmetric. The trims
now end within half a step plus the noise of the votes. In offset_spread the worst was 0.63 steps
(3 against 3.6). The votes take 18 words, which the fine set hides.
