# Front-end AC deck killed for memory

## What failed

The first clean CI run with the extracted TIA lost its `lane` bench at ff: the kernel killed the
front-end AC deck, which held 3.8 GB when six benches ran at once.

## Cause

That deck runs 64 AC analyses, one for each pair of CTLE codes, and kept every vector of each, and
the extracted TIA's 331 fingers bring many more nodes than the schematic's 22 devices.

## Fix

The deck now saves only the pad, TIA-output and slicer-input nodes and drops each plot once it is
written. The same deck at ff then peaked at 0.79 GB instead of 4.2 GB (`/usr/bin/time -v` on the
deck of that run, with signoff's start-up file) and wrote the same 64 files byte for byte.
