# Demux word setup after the frequency check

## What failed

With the frequency check added to `freq_acq` and the sequencer (about 100 cells and 6 flops), the
`flow` bench of the `.ci/run` of 5072c9d missed setup at the slow corner (`ss_100C_1v60`) by
0.0127 ns, with every other flow row met. The worst path was `demux_words.data_word[4]` on clk250,
from its own output back through its load-enable mux to its input. The output reached the mux
through three buffers that placement had put on the word's long net to the word domain, 2.4 ns of
the 3.7 ns period. The same kind of path was the worst one before too, at 0.151 ns in the `.ci/run`
of 77d94d9.

## Cause

The setup repair after CTS stops at a margin of 0.05 ns on estimated wires, and the repair after
global routing is skipped (note "Word-clock crossing at the slow corner"). The new cells moved the
placement, and the routed wires on this net took more than the margin.

## Fix

The repair after CTS now aims at 0.2 ns (`SETUP_SLACK_MARGIN` in `flow/config.mk`). Two scratch
runs of `python3 benches/flow.py` on copies of 5072c9d with the margin changed, side by side and
beside one lane run, gave:

| Margin (ns) | Setup slack slow, fast (ns) | Hold slack slow, fast (ns) | Cells | Wall, CPU (min) |
|---|---|---|---|---|
| 0.05 (the CI run) | −0.0127, 1.479 | 0.266, 0.086 | 14361 | 15.0, 35.7 |
| 0.2 | 0.173, 1.483 | 0.261, 0.083 | 14363 | 10.4, 26.4 |
| 0.3 | 0.167, 1.480 | 0.265, 0.085 | 14362 | 9.3, 22.1 |

Route DRC and antenna violations were 0 in every run. The CI run shared the machine with the lanes.
In the `.ci/run` of 996cd28, with the margin at 0.2 ns, the `flow` bench gave the same slacks and
cell count as the scratch run at 0.2 and took 13.2 minutes and 33.8 CPU minutes beside the lanes.
