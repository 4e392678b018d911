# Lock window on slicer noise

## What failed

In the first run of the signal_loss case, the model's transmitter was silent for 100 µs from 50 µs,
and the lane stayed in LOCKED with `locked` high through all of it. The loss was only seen at
150.7 µs, when the data came back and the first lock window on it failed.

## Cause

A run of the case with every lock window printed showed why. With the calibrated trims, each
slicer's threshold lies within about a trim step (2.2 mV) of zero, about two sigma of the 1 mV
slicer noise. The decisions on noise alone are random, with a bias that differs from slicer to
slicer. To the lock window that looks much like data:

- 1700 or more transitions a window, against the 256 needed,
- votes that balance, so their sum stays within ±32,
- 15 to 41 % of the steady pairs with an odd edge bit, which often stays below the quarter at which
  the words count as misaligned, because the biased slicers mostly agree.

## Fix

A good lock window also needs fewer than one steady pair in 16 with an odd edge bit. In lock on the
model 0 or 1 of about 2030 steady pairs a window have one. With the change, signal_loss goes to LOS
at 52.4 µs, 2.4 µs into the silence. The quarter stays the limit for the misalignment, whose code 7
ends a training.
