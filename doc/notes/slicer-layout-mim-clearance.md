# Slicer layout: met3 beside the trim MIMs

## What failed

The first DRC with the trim network failed capm.2b_a in the kit's KLayout deck ("min. spacing
between met3_bot_plate and met3 : 1.2um") and capm.11 in Magic's full rules ("MiM cap spacing to
unrelated metal3 < 1.34um"), at the via stacks that take vtp and vtn up to the top plates of XCtp
and XCtn. After the MIMs were lifted off the top switch row, m3.4_a ("via2 must be enclosed by
met3") failed at their three bottom-plate via2, and LVS found the three bottom plates unconnected.

## Cause

The stacks stood 0.65 µm from the MIMs' met3. Magic measures from the capm, which lies 0.2 µm inside
the bottom plate, so the met3 of a stack must keep 1.34 µm from the capm and 1.2 µm from the plate.
The MIMs were then raised by 0.8 µm to keep 1.2 µm from the met3 of the top switch row, and their
bottom-plate via2 stayed on the core's ground line, which now ran below the plates.

## Fix

Each top-plate stack stands 1.4 µm from its MIM, with a met4 strap from the stack to the plate. The
bottom plates take vss from a met2 line of their own, 0.6 µm above the vtp pad, which the core's two
ground risers feed.
