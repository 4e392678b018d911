# Pulse deck memory

## What failed

In a `signoff sim signoff/lane.toml blocks lane --corner tt,ss,ff` of commit 665307d, the `blocks`
benches at ss and ff stopped in their pulse deck with `exit -9`. The kernel had killed ngspice for
lack of memory. One pulse deck had reached 4.7 GB of resident memory, and six of them ran at once on
a machine of 23 GB, beside the other decks of the six benches.

## Cause

The pulse deck runs 68 AC analyses (every pair of CTLE codes, and the aggressors at two of them)
in one ngspice session. Each analysis kept a plot of every node of the front end, and none was
dropped. Before the benches ran their decks side by side, the six pulse decks had seldom met.

## Fix

The deck saves only the pad and slicer-input nodes and destroys each plot once it is written, as the
front end's AC deck already did. A rerun at tt from the same header and netlist peaked at 0.77 GB,
and 69 of its 70 data files were identical byte for byte. The one that differed, `dc.dat`, holds the
same operating point under another scale vector (the first saved node instead of `vdd`), and only
its last column is read. The `.ci/run` of 21b3cce ran all six benches at once with no deck killed.
