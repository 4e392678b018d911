# Ring stage bias ran out of headroom at ss

## What failed

In the first cut the control diode (vp) and the tail bias diode of the ring were 8 um and 4 um wide at L = 0.5 um, carrying up to 146 uA at band 15. At ss (1.71 V, 125 C) the operating point put vp at 0.37 V, so the control diode needed 1.35 V of source-gate voltage. The starving sources then left saturation for most of the swing and the band sinks into vp sat near the edge of triode. The top bands compressed, and the frequency rose only 2.3 times over the band code where 2.5 times was needed.

## Fix

The control and tail diodes and the starving devices were widened three times (24 um and 12 um, with the diodes 10 % wider again to bring band 0 back to 330 MHz). At ss vp now sits at 0.59 V, the frequency follows the control current much more closely, and the band chain was retrimmed to 6.3 % a band.

## Measurement note

After the start-up kick the stage rails need a few periods to settle, and the first edges of a short transient read the period low by up to 2 % at 1 GHz. The ring bench therefore measures only the second half of the rising edges of each run.
