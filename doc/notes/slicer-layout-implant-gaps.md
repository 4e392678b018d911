# Slicer layout: implant gaps between neighbouring bars and islands

## What failed

Three DRC runs of the growing slicer failed the implant spacing rules of the kit's KLayout deck:

| Rule | Place |
|---|---|
| npc.2 (0.27 µm) | between the trim pair's top bar and the input pair's bottom bar, and between the two bottom bars of the island that holds XMn8, XMn0 and XMp0 |
| psdm.1 (0.38 µm) | between each regeneration pfet and the precharge pfets beside it |
| nsdm.1 (0.38 µm) | across the diffusion break of the split slot in the DAC block with XMu0 and XMu8 |

## Cause

Each bar and each island draws its own npc, psdm or nsdm box around itself. Where two of them stand
closer than the implant's spacing but farther apart than zero, the gap between the boxes is too
narrow. The deck asks for such implants to be merged by hand.

## Fix

The implants are merged: one npc box spans the gap between two bars on one level, a psdm box fills
the gap between the regeneration and precharge pfets, and a DAC block draws one nsdm or psdm box over
all the islands of its rows. `fingers` merges the npc of two bars on one side of a row itself when
they stand less than 0.35 µm apart.
