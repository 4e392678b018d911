# Slicer layout: inverter supply drawn across a switch row

## What failed

After the code inverters were moved from above the switch rows to the end of the bottom row, LVS of
the slicer against its schematic without the cw_ wire loads reported "nfet_01v8: 46 in the layout,
49 in the schematic (parallel ones as one)", with port vdd also holding 8 nfet_01v8 sources or
drains and port ibias lacking 3 nfet_01v8 gates. DRC passed.

## Cause

The inverters' supply rail was still drawn out in met1, at its own height, to the vdd riser on the
left edge of the cell. In its new place that height lies across the bottom switch row, where the
rail ran over the top ends of the c strips' met1 and joined them to vdd.

## Fix

The supply rail is stacked up to met3 at its right end and reaches the vdd riser on a met4 line of
its own among the code lines, which also carries the gate of XMn8. The inverters' ground rail joins
the end of the bottom switch row's rail at the same height. A rail is now drawn out to an edge
riser only where nothing else lies at its height.
