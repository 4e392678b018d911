# Full adders in the flow's synthesis

## What failed

After placement the longest path inside the word domain, from `pattern_check.local_history` to
`pattern_check.error_count`, took 20.9 ns against the 16 ns word clock at the slow corner, with 11
`sky130_fd_sc_hd__fa_1` and `ha_1` cells in series.

## Cause

The sky130hd platform maps every full and half adder that Yosys extracts onto the kit's adder
cells (ADDER_MAP_FILE). Those cells take 1.0 to 1.3 ns from input to SUM at the slow corner, so a
popcount tree and the carry of the 32-bit sum built from them are slow.

## Fix

`flow/config.mk` empties ADDER_MAP_FILE, so ABC maps the arithmetic to gates. The worst path inside
the word domain then took 12.7 ns after placement. Synthesis grew from 6805 to 8274 cells (68400 to 73800 µm²).
