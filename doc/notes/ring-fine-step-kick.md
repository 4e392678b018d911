# Ring phase kick at a fine-code step

## What failed

On transistors a fine-code step that switched on many DAC units moved the ring's phase far beyond
what the new code's frequency gives. The ring bench measured every code statically, the transistor
lane holds its fine code, and the model's ring took a new frequency at once, so no bench stepped
the fine code on transistors, and the lock rows passed on a view that left the hit out.

The step deck of the ring module (`benches/rxbench/ring.py`, the ring on its regulator with the bias
cell and the eight clock buffers, band nearest 500 MHz, one step at 25 ns with 100 ps edges, each
beside a run held at the new code) gave on the cell of 56bfff9, in scratch runs of dbfc902 on
signoff's headers, the phase gained over the 50 ns after the step beyond the new code's own
frequency:

| Step | tt (band 10) | ss (band 9) | ff (band 8) | tt, 1.89 V, −40 °C (band 10) |
|---|---|---|---|---|
| 127 to 128 | 0.98 UI | 1.20 UI | 0.99 UI | 0.81 UI |
| 128 to 127 | 0.69 | 1.03 | 0.55 | 0.47 |
| 63 to 64 | 0.55 | 0.66 | 0.57 | 0.47 |
| 31 to 32 | 0.32 | 0.36 | 0.34 | 0.28 |
| 144 to 145 (one unit) | −0.02 | −0.00 | −0.03 | −0.03 |

Every hit made the ring faster, and at tt the period fell by up to 11 % for about 10 ns. A line
through zero over the units switched on gives 0.0069 UI a unit at tt. The CDR moves the fine code by
one a word and dithers it, so with the lock code on the MSB carry the ring takes such a hit every few
words. The logic bench's carry cases (reference 25 ppm below code 127 of the band nearest 500 MHz,
transmitter at +300, 0 and −300 ppm) run on a copy of the typical parameters with that gain all
ended FAILED with code 9, no lock within 60 µs, while the same copy with no gain locked all three in
39.6 µs with no bit error in the 20 µs after.

## Cause

Every unit sink (XF0a to XF7a) stayed on and pulled its switch node (sf0 to sf7) to vss while its
switch was off. The units that a code change switched on charged those nodes from vp at once, and
their drain-gate capacitance lifted the mirror gate nf, while the nodes of the units switched off
fell only as fast as their own unit current discharged them. vp dipped and nf rose, and the ring ran
fast until nf, a high-impedance diode node, settled.

## Fix

Each unit now stays on and is steered into vp or into vpd by a pair of switches. vpd is a replica of
vp, a pfet diode as XS0 with a fixed sink as XC0, so at mid-scale it carries vp's current and sits at
vp's level, and at fine 0 and 255 it lies within 21 mV of vp. A switch node therefore moves by a few
mV when its unit changes side. Both switch gates swing on the ring's rail (the complement and a
buffer of each code bit), and a dummy of half the switch's width on each side, gated by the other
phase, takes back the gate charge of its switch. The fine DAC's currents are those of the cell before
to within 0.01 % at every band and at fine 0, 128 and 255, and the ring draws 31 to 113 µA more from
its rail for the replica (71 µA at tt, band 10, fine 128), in operating points of the ring alone.

Scratch runs of the same deck on this cell:

| Step | tt | ss | ff | tt, 1.89 V, −40 °C |
|---|---|---|---|---|
| 127 to 128 | −0.019 UI | −0.018 UI | −0.028 UI | −0.023 UI |
| 128 to 127 | −0.013 | −0.008 | −0.028 | −0.020 |
| 63 to 64 | −0.020 | −0.016 | −0.022 | −0.019 |
| 31 to 32 | −0.021 | −0.015 | −0.024 | −0.021 |
| 144 to 145 | −0.008 | −0.008 | −0.011 | −0.009 |

A step held flat, with every code line a PWL of the same breakpoints, read 0.000 UI, so the deck adds
nothing of its own. Two versions came first at tt: the replica without the dummies gained 0.128 and
−0.107 UI at 127 to 128 and back, because the switch gates' edges coupled into vp and vpd, and with
dummies 0.5 µm wide −0.033 UI. Switches in saturation with gates on a reduced supply were tried and
dropped, because vp lies at 0.32 to 0.64 V over bands and corners and leaves no room under it for a
unit and a saturated switch.

## The model and the rows

The model's ring adds `ring_kick_ui_per_unit` times the units switched on to its phase at every
fine-code change. Units switched on and off differ by one at every carry, so they are not fitted
apart, and the one-unit step is on the same line. On copies of the typical parameters the carry cases
locked clean with −0.0006 to +0.001 UI a unit (−0.077 to +0.128 UI at the MSB carry) and failed at
−0.001 and at +0.002 UI a unit, so rows `ring_fine_kick` and `ring_fine_kick_cold` hold the
transistor ring to 0.05 UI.
