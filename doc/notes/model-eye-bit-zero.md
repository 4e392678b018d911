# Model eye losing bit 0 at ff

## What failed

In the clean CI run of commit 6dca968 the `lane` bench at ff stopped after all three transistor passes,
when it ran the model on the same bits: "the model ran at ui 5.0005e-10 s from 1.50005e-09 s, not
5.0005e-10 s from 1e-09 s". The eye harness had listed its bits from the second one on. tt and ss ran.

## Cause

The transistor lane sends bit 0 at 1 ns, which is also the eye harness's earliest grid start, so the
harness was asked to list the bits that start at or after exactly the instant of bit 0. The model keeps
its times in femtoseconds, and at the ff ring UI (500.05 ps) bit 0 rounded to just before 1 ns and
dropped out of the list. The old guard, a start phase larger by one part in 10^12, is far below a
femtosecond.

## Fix

`model_fit.model_wave` now starts the model's bit 0 1e-4 UI (50 fs) late, far above the rounding and far
below anything the eye can see. The ff figures of that run were measured again from its own pass-2
waveforms with the fixed call: the model's eye was 191 mVppd and 0.92 UI against the transistors'
216 mVppd and 0.91 UI.
The clean CI run of commit 9ee681e, with the fix in place, finished the ff `lane` bench and printed the
same figures.
