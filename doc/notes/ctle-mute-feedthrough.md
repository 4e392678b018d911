# CTLE mute feedthrough

## What failed

With the pair current steered to the dummy pair and the outputs shorted by a 4 µm PMOS, two muted stages still passed about 3 mVpp of data to the slicer load. The test drove CTLE1 through 2 × 300 Ω with 0.8 Vppd PRBS7 at 2 GBd and 100 ps edges, both stages at code 7, and CTLE2 loaded with 68 fF a side.

## Cause

The muted pair carries no current, but its gate-drain overlap (about 18 fF a side for 80 µm) still couples the input edges onto the loads. Widening the output short barely helped (1 dB for four times the width), because the load resistors already set the node impedance.

## Fix

Each input now has an 18 fF MIM to the output of its own polarity (inp to outp, inn to outn), so the cap cancels the overlap of the opposite device. The residual through two muted stages dropped below 0.1 mV at tt, ss and ff in the same run, and the muted gain at 1 GHz is 42 to 51 dB below the live code 0 gain. The cancellation depends on the MIM tracking the overlap capacitance, so mismatch and layout parasitics will leave more residual than these noiseless schematic runs show.
