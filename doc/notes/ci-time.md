# CI time against its aim of 30 minutes

## What was seen

The `.ci/run` of ad34f2a took twice the aim ("RX lane, 2 GBd NRZ on SKY130", the README, section
"Running it", gives its time bench by bench). With one or two scratch lanes beside it, it shared the
machine more than the `.ci/run` of 072afc4, which took 35.3 minutes (2118 s) with nothing else
running.

In the `.ci/run` of 996cd28 the lanes set the spec group, and the three corners run side by side, so
the group lasted as long as the slowest of them, ff at 29.8 minutes. The aim of 30 minutes was missed
by 5.8 minutes there. The lane's CPU seconds a UI in that run, with the slicer's merged extraction,
stand beside those of schematic slicers in "TIA and slicer layout", section "Extraction beside the
schematic". Since the `.ci/run` of 77d94d9 the compared pass senses edge clock 0 through a 1 pF, 1 Ω
filter (note "Follower's clock sense and the solver's step").

## Cause

In the `.ci/run` of ad34f2a the flow set the end of the spec group. It starts only when the offset
samples have freed cores, 26.8 minutes in, and it then took 27.2 minutes beside the lanes, against
13.2 in the `.ci/run` of 996cd28.

In that run the lanes' compared pass took 9.00, 7.03 and 10.72 CPU seconds a UI at tt, ss and ff,
against 6.49 at tt in the `.ci/run` of 072afc4. Part of that is the busier machine (the `pulse` deck
of `blocks`, whose netlist did not change in size, took 351 CPU seconds at tt here against 111 in a
scratch run on a quiet machine), and part is the new delay lines, which add 135 devices each, about
1100 to the lane.

## Fix

Since the `.ci/run` of 77d94d9, the decks of `blocks` and `ring` and the flow run at niceness 10, so
that the lanes get the cores first while they share the machine (every bench runs in the one session
of `signoff run`, where niceness counts).

Not fixed otherwise. On the timing of 996cd28, the aim would need the lane at ff under about 24
minutes, about a fifth less CPU a bit in both passes or fewer bits in the compared pass.
