# Offset calibration: a trial variable inside the clocked block

## What failed

The first synthesis of `rx_logic` warned "asynchronous load value missing for variable kept" in
`offset_cal`. The bit kept by each successive-approximation step was a variable declared inside the
loop of the clocked block.

## Cause

A variable assigned in an `always_ff` with an asynchronous reset is read as a register, and this one
had no reset value. It would have become a flop without a reset, or a mismatch between simulation
and gates.

## Fix

The kept code of each slicer is now computed in an `always_comb` block from the vote count and the
current code, and the clocked block only loads it. Synthesis is free of warnings from the front end,
and the logic bench gives the same trims.
