# Slicer layout: tap rail end cuts

## What failed

The first DRC of the drawn switch rows, `signoff run` on the slicer with the `--only drc` check, failed li.5 in
both decks at the two ends of the bottom row's tap rail: "Local interconnect overlap of diffusion
contact < 0.08um in one direction" in Magic's full rules and "min. li enclosure of licon of 2
adjacent edges" in the kit's KLayout deck. The other rails of the cell passed.

## Cause

`tap_strip` centres its licon column in the strip, so the li1 left beyond the end cuts depends on
the strip's length and lies anywhere between 0.06 and 0.23 µm. Across the strip the li1 keeps only
0.04 µm around a licon (0.25 µm of li1 over a 0.17 µm cut), so an end cut with less than 0.08 µm of
li1 beyond it has two short edges at one corner. The TIA's strips and the other slicer rails have
lengths that happen to leave enough.

## Fix

`tap_rail` lengthens a strip in 10 nm steps until the end cuts keep at least 0.08 µm of li1, and
every rail of the slicer is drawn with it. `tap_strip` itself is unchanged, so the TIA's drawing
stays as it was.
