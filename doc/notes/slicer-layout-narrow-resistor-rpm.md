# Slicer layout: rpm width of the 0.35 µm resistors

## What failed

The scratch cell's single res_high_po of w = 0.35 µm failed rpm.1a in the kit's KLayout deck ("min.
rpm width : 1.27um"). The same rule failed again on XRtp and XRtn once the sense resistors XRs1 and
XRs2 were cut into 15 segments of 7 µm, which are shorter than the trim resistors.

## Cause

`resistor` draws the rpm, psdm and npc 0.2 µm around the poly, which is 0.75 µm wide for w = 0.35.
This passes only where neighbouring resistors abut, so that their implants merge into one wider
shape. The trim resistor stands 4.1 µm above the sense segments beside it, and that part was alone.

## Fix

The sense segments abut one another and the trim resistor. The trim resistor widens its rpm, psdm
and npc by 0.8 µm on its outer side over its whole length. The segments are joined in series by met1
at their heads, which LVS merges into one resistor of l = 105 µm.
