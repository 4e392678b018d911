# Slicer trim DAC: missing step at the sign carry

## What failed

The trim DAC gave the same trim voltage at code 0 and code -1 (both -3 mV between the trim gates at tt, against 6.3 mV for the other steps). The threshold search found the same threshold at both codes.

## Cause

Every select switch was a single 0.42 µm nfet, so the 64-unit sign group dropped 0.2 V more across its switch than the small groups. Its mirror then ran at a lower drain voltage and gave about 1.5 % less current, which is one unit, and the error lands on the carry between code -1 and code 0.

## Fix

Each select switch is now made of unit switches, one for every unit current in its group, so every group sits at the same drain voltage. The step at the carry is 6.26 mV between the trim gates like every other step.
