# Signal detect on the crossings after a loss

## What failed

In the first run of the logic bench with the monitor slicer (commit af54a7d), on a copy of the
typical parameters with a ninth slicer offset, the data_gap case missed with error code 12, a lost
signal, although the data had only been held low between logic and model. Every other case that
loses lock passed.

## Cause

The first detect asked for three quarters agreement between the monitor and data slicer 0 on each
side of zero and decisions beyond the threshold in a quarter of the pair's bits. In LOS the CDR is
stopped, and the held ring drifts through the UI. The pair that ended 1.1 µs after the gap sampled
0.36 UI from the eye's middle, where the transitions of the data lie near zero. It read 204 and 192
agreements of 256 and 115 decisions beyond the threshold, under the limit of 128, so the sequencer
took the line for dead.

## Fix

The two sides' agreements are summed and held to five eighths of both windows (320 of 512), and the
decisions beyond the threshold to one sixteenth (32 of 512). Noise gives about 256 agreements, 5.7
standard deviations under the limit, and no decision beyond it. The same pair then passes with 396
and 115, and at commit 82fa8a7 data_gap relocked with error code 0, 13.0 µs after the gap.
