# Slicer layout: vic joined to the supply feed

## What failed

Twice after the core grew taller, LVS of the slicer (`signoff run` with the `--only drc,lvs` check,
on a copy of signoff/slicer.toml without its extracted key) reported "45 nets in the layout, 46 in
the schematic; in the layout, port vdd also has 1 cap_mim_m3_1 top plate, 4 res_high_po end;
unmatched nets of the schematic: vic". DRC passed.

## Cause

The core's supply rail reaches the vdd edge riser on a met2 feed at the rail's height, which passes
the far head of each trim resistor. The vic line took that head through a via stack at the head's
middle, and later at its top end. Each time the rail rose, the feed met the stack's met2 landing.

## Fix

The trim head's stack stands at whichever of its middle or its two ends lies farthest from the feed's
height. The vic line itself crosses the core over the supply rail in met4, at the feed's height,
where no other met4 runs and where it stays clear of the clk bars (it had crossed 0.25 fF from clk
when it ran at the height of the stacks). The two vic risers of each side stand 0.15 µm apart, so the
gap between them is filled to meet the met4 spacing.
