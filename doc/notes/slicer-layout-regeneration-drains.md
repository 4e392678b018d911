# Slicer layout: regeneration pair with more than one drain strip

## What failed

A scratch copy of the slicer with the regeneration pair drawn as four fingers a device (XMnp and XMnn
at w = 3, XMpp and XMpn at w = 2), the tail as eight fingers and the precharge pfets at w = 1 passed
DRC, but LVS against a schematic of the same sizes found 51 nfets and 27 pfets in the layout against
49 and 25 in the schematic, and split ln and lp into two nets each.

## Cause

With four fingers each side has two drain strips. Their columns join the nfet and pfet drains of
the same strip, but nothing joined the two strips, and the cross-coupling wire left from the first
of them only.

## Fix

The cross-coupling wire starts at the outer drain strip of its side and has a via on every drain
strip it passes, so any even finger count draws one ln and one lp. The same copy then matched, and
so did a second one with the latch devices resized at their drawn finger counts.

The regeneration pair was later redrawn with one drain strip a side between two sources, and the
drawing now takes exactly two fingers a device (see "Slicer layout: decision time on the extraction").
