# Slicer layout: gate bar licons beside the tap rails

## What failed

The scratch cell with one device of each kind, checked with `signoff run --only drc,lvs` before the
slicer was drawn, failed two of Magic's full rules along every gate bar that had a tap rail below
it: licon.14 "poly contact spacing to diffusion < 0.19um" beside the n tap of the pfets (85 places)
and licon.9 + psdm.5a "poly contact spacing to P-diffusion < 0.235um" beside the p tap of the nfets
(56 places). The kit's KLayout deck has neither rule and passed.

## Cause

The rails stood 0.18 µm from the bar's licons. Magic counts a tap as diffusion for licon.14, and for
a p tap it adds the psdm enclosure of the tap, so the nfets need 0.235 µm.

## Fix

Every tap rail under a gate bar has its top at least 0.86 µm below the diffusion it serves, which
leaves 0.25 µm to the bar's licons, since they start 0.61 µm below the diffusion. The tail and the DAC
blocks sit at exactly that distance. The switch rows keep their vtp and vtn tracks between the bar
and the rail.
