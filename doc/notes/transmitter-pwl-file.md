# Transmitter PWL data in files

## What failed

The transmitter's tail currents were meant to be read with `pwl file=...`. ngspice 45 refuses every
form of it (`pwl file=p.txt` gives "Undefined parameter [p.txt]", the quoted forms give an error on
the source line), in batch mode with and without `ngbehavior=hsa`.

## Cause

The PWL of ngspice takes its points inline only. Reading a waveform from a file needs the XSPICE
`filesource` model, an A element.

## Fix

Each driver writes its two PWL current sources, one `+` line a point, to its own include file in the
run folder (`tx_victim.spice`, `tx_aggressor_a.spice`, `tx_aggressor_b.spice`), and the deck holds
only the `.include` line and the back-termination resistors. The deck stays short and no A element is
used.
