# A new training on the flags of the last one

## What failed

In a run of the signal_loss case with the sequencer's state printed, the first new training from LOS
left BAND one word clock after it entered it, while the band search had only just started. The
offset calibration started at the same time, and FINE then waited for the band search and the fine
set together.

## Cause

`freq_start` and `cal_start` are registered pulses, and `freq_acq` and `offset_cal` clear their
done flags on the edge that sees them. In that cycle `band_found`, `freq_finished` and
`cal_finished` still held the values of the last training, which had finished. From RESET the
flags were always clear, so no earlier case met this. A stale `cal_rail` would have sent a lane
whose last calibration hit a rail straight back to LOS on every attempt.

## Fix

BAND ignores `band_found` while `freq_start` is high, and FINE ignores the calibration's flags while
`cal_start` is high.
