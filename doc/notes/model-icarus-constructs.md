# Model constructs in Icarus

## What failed

The first cut of the model built in Verilator and ran a lane with no bit errors, but in Icarus 13 it either failed to elaborate or crashed `vvp` with a segmentation fault at time 0.

## Cause

Icarus 13 lacks several constructs that Verilator takes:
- function arguments other than inputs (`output` and `ref`), and unpacked array parameters,
- a `case` on a string, and string parameters built by concatenation,
- the escape `"\r"`, which it reads as the letter r, so every r in the parameter file split a word,
- a variable declared with an initializer inside a loop body, and a local queue in an automatic function, which both crashed `vvp`.

## Fix

The parser returns through package variables and plain inputs, compares strings with `if`, writes whitespace as numeric codes, and every loop-body variable is declared at the top of its function. A test builds the eye harness in Icarus and compares its file with the Verilator one. The package `model_params` must come first on the Icarus command line.
