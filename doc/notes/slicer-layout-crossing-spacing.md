# Slicer layout: spacing at the crossings

## What failed

The first DRC of the reworked core (`signoff run` with the `--only drc,lvs` check, on a copy of
signoff/slicer.toml without its extracted key) failed in both decks:

| Rule | Place |
|---|---|
| m2.2 and m3.2 (KLayout), met2.2 and met3.2 (Magic) | the cross-coupling twist beside the axis |
| m1.2 (KLayout), met1.2 (Magic) | the band, between the jogs of the SR latch's outer nfet pad and the first inverter's inner pad |

Once dp and dn crossed as a twisted pair, m2.5 ("min. m2 enclosure of via of 2 adjacent edges") and
Magic's met2.5 - met2.4 failed at the two vias of the crossing.

## Cause

The via2 of the twist's bridge was drawn on 0.32 µm landings, which `Drawing.via` widens to 0.37 µm,
so the met2 landing came 0.115 µm from the ln wire's vertical step and the met3 left 0.02 µm notches.
In the band, a column with a pad on its outer end stood three places from the next column's inner
pad, and the two pads' met1 jogs came 0.12 µm apart. The dp and dn vias at the crossing had 0.075 µm
of met2 on their long sides, and a wider landing came within 0.13 µm of the other level.

## Fix

The twist's levels step by 0.48 µm, and its bridge is drawn at the widened size (the bridge later
moved to met1, see "Slicer layout: systematic offset"). A band column with a pad on its outer end
takes one place more before the next column. The dp and dn levels stand 0.47 µm apart, with 0.32 µm
landings at the two vias of the crossing.
