# Slicer extraction with its DAC units apart

## What failed

Magic keeps every drawn unit of the slicer's trim DAC as a device of its own, so the first drawing of
the slicer extracted to 1555 transistors (1346 DAC units, their dummies and the fingers of the core)
against 83 in the schematic. The lane holds eight slicers. We ran the early pass of the lane deck
(`lanerun.first_pass`, 24 ns at a fixed UI of 500 ps) at tt three times from a scratch driver, on the
header of a `signoff sim` run at tt and on netlists of the schematic cells with the extracted TIA, at
band 8, fine 85, CTLE codes 6 and 0, delay code 65 and every trim at 0:

| Slicers in the lane | Transistors a slicer | CPU a UI (s) | Memory |
|---|---|---|---|
| Schematic | 83 | 4.16 | 1.9 GB |
| Extraction, units merged | 78 (and 708 capacitors) | 5.13 | 1.9 GB |
| Extraction, units apart | 1555 (and 708 capacitors) | stopped | 10.9 GB after 112 CPU seconds, before the first time step |

The run with the units apart was stopped, because it would have taken the machine's memory from the
other runs. The slicer's own deck on the unmerged extraction took about 5 minutes a corner against
about 10 s on the schematic.

## Cause

Each kit transistor is a subcircuit whose parameters ngspice evaluates instance by instance. Eight
copies of 1555 instances cost memory and set-up time before any time step, whatever their sizes.

## Fix

`make extract` runs `signoff extract signoff/slicer.toml slicer` and then `layout/merge_units.py`,
which writes every set of parallel transistors of one model, size and set of nets as one device with
`m=` and `mult=` (the kit's mismatch scales with `w * mult`, so a merged device draws the mismatch of
its units together) and keeps every capacitor of the extraction. `signoff/slicer.toml` names the
merged netlist as its `extracted` netlist, which signoff matches against the schematic, and
`signoff/lane.toml` takes it as the slicer's `extracted` netlist too. The merged netlist is built, never
committed. Because `signoff extract` copies a configuration's own `extracted` netlist when it names one,
`make extract` takes Magic's extraction through a copy of `signoff/slicer.toml` without that key.

The early pass with the merged slicers costs 23 % more CPU a UI than with schematic slicers. The merged
extraction holds about as many transistors as the schematic and adds 708 capacitors a slicer.
