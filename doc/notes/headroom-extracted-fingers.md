# Headroom of extracted fingers read with the wrong sign

## What failed

The first `blocks` run at tt on the extracted TIA printed a least vds − vdsat of −1522 mV for the
front end, against 172 mV on the schematic. The table of the headroom deck showed XM2P, XM2N, XM3N, XM4
and XM6 between −0.8 and −1.5 V while their currents were as before.

## Cause

Magic names either end of an extracted finger its drain, so a finger that the bench picked for a
schematic device could have drain and source the other way round. The front-end headroom deck took
vds − vdsat with signs, and a reversed finger gives a negative vds. The TIA's own headroom deck takes
magnitudes and was not hit.

## Fix

The benches find each schematic device in the simulated netlist by model, gate and the pair of nets on
its channel, and take a finger whose drain is the schematic's drain where there is one
(`rxbench.cells.probe_names`). The front-end deck now takes |vds| − |vdsat| as the TIA deck does,
which also covers a single finger drawn the other way (XM4, XM6). The next run at tt gave 161 mV.
