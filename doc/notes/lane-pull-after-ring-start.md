# Lane pull line after the ring start

## What failed

With the ring started by its reset instead of an `.ic` hold, the three-pass lane bench still met every
row at tt, but the lane was held less well. `lock_phase_error_ui` rose from −0.003 to +0.036 UI and
`edge_clock_prediction_ps` from 2.8 to 20.3 ps. The figures come from `signoff sim signoff/lane.toml
lane --corner tt` on the lane bench of commit 142b541 with the ring of commit 46bb11f, before either
was merged.

## Cause

The pull pass fitted a line to how far the ring moved from pass 1 between 11.5 and 23.5 ns, and pass 2
placed its bits on pass 1's edges moved by that line (−324 ppm). The ring in pass 2 did not follow a
line. Against pass 1 it moved by −0.8 ps at 8 to 16 ns, −9.4 ps at 48 to 56 ns and +0.8 ps at 80 to
88 ns, so the line, extrapolated to the end of the run, put the last bits 26 ps early. With the old
kick the pull had looked like a steady 300 to 600 ppm, which a line fitted well.

## Fix

Pass 2 places its bits on pass 1's recorded edges as they are, with no pull line, so the lane bench
needs two passes: pass 1 settles the ring and records its edges, and pass 2 is compared. The pull pass
and its short copy of pass 1 are gone, which saves about 11 CPU minutes a corner. Pass 2 prints how
far its edges moved from pass 1 (`edge_clock_prediction_ps`) and the slope of a line through that move
(`ring_pull_ppm`).
