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
mV when its unit changes side. Both switch gates swing on the ring's rail. The vp switch's gate fp
comes through two minimum inverters and the vpd switch's gate fn through one inverter at L = 0.26 µm,
so that the two edges nearly meet, and a dummy of half the switch's width on each side, gated by the
other phase, takes back the gate charge of its switch. The fine DAC's currents are those of the cell
before to within 0.01 % at every band and at fine 0, 128 and 255, and the ring draws 31 to 113 µA
more from its rail for the replica (71 µA at tt, band 10, fine 128), in operating points of the ring
alone.

Scratch runs of the same deck on the cell of 8fa5e32:

| Step | tt (band 10) | ss (band 10) | ff (band 11) | tt, 1.89 V, −40 °C (band 10) |
|---|---|---|---|---|
| 127 to 128 | +0.006 UI | −0.001 UI | +0.014 UI | +0.008 UI |
| 128 to 127 | −0.012 | −0.009 | −0.020 | −0.018 |
| 63 to 64 | +0.006 | −0.000 | +0.013 | +0.009 |
| 31 to 32 | +0.002 | +0.000 | +0.005 | +0.004 |
| 144 to 145 | −0.008 | −0.007 | −0.012 | −0.009 |
| UI a unit switched on, fitted | −0.0000085 | −0.000035 | +0.0000069 | −0.000016 |

A step held flat, with every code line a PWL of the same breakpoints, read 0.000 UI, so the deck adds
nothing of its own. The one-unit step loses 0.007 to 0.012 UI at every corner, which is vp's own
settling of about 8 ns after a change of one LSB: after 144 to 145 at tt, vp against the run held at
145 integrates to 0.48 pV s from 25 to 60 ns, and 512 ppm for 8 ns is 0.008 UI.

## Attempts

- The replica without dummies, fn a minimum inverter of the code bit and fp a buffer of fn, gained
  0.128 and −0.107 UI at 127 to 128 and back at tt, because the switch gates' edges coupled into vp
  and vpd.
- With dummies 0.5 µm wide the steps lost 0.033 UI at tt, and at 0.42 µm 0.021 / 0.018 / 0.028 UI at
  tt / ss / ff (−0.00013 UI a unit at ss). That cell was in the `.ci/run` of 42bdaba, where the
  model's ring at ss, locked at fine 124 to 126 and carried across the MSB carry by the sinusoidal
  jitter, gave 0.25 UIpp of jitter tolerance. Scratch runs of `jtol.run` on the same ss parameters
  with only the gain changed gave 0.344 UIpp at 0, 0.3125 at −0.00005, 0.266 at −0.0001 and 0.234 at
  −0.00013 UI a unit.
- fp first (fn an inverter of fp) gained +0.025 / +0.009 UI at 127 to 128 at tt / ss, the other sign.
- fn from its own inverter at L = 0.22, 0.26, 0.30 and 0.45 µm gave 0.000, +0.006, +0.014 and
  +0.027 UI at 127 to 128 at tt, while 128 to 127 stayed at −0.011 to −0.013 UI. L = 0.26 µm puts the
  fitted gain nearest zero at every corner.
- An fn inverter with a fast rise and a slow fall, so that the switches overlap in both directions,
  lost 0.030 UI at tt.
- Switches in saturation with gates on a reduced supply were dropped before simulation, because vp
  lies at 0.32 to 0.64 V over bands and corners and leaves no room under it for a unit and a
  saturated switch.

## The model and the rows

The model's ring adds `ring_kick_ui_per_unit` times the units switched on to its phase at every
fine-code change. Units switched on and off differ by one at every carry, so they are not fitted
apart, and the one-unit step is on the same line. The line leaves out vp's settling at small steps
and the sign of each step, so the model's ring follows the transistor ring to within 0.021 UI at a
step (`ring_kick_fit_miss_ui`). On copies of the typical parameters the carry cases
locked clean with −0.0006 to +0.001 UI a unit (−0.077 to +0.128 UI at the MSB carry) and failed at
−0.001 and at +0.002 UI a unit, so rows `ring_fine_kick` and `ring_fine_kick_cold` hold the
transistor ring to 0.05 UI.

In the `.ci/run` of 8c60182 the `blocks` bench gave `ring_kick_max_ui` 0.012 / 0.009 / 0.020 UI at
tt / ss / ff and `ring_kick_cold_max_ui` 0.018 UI, the model's jitter tolerance at 1 MHz was 0.45 /
0.33 / 0.53 UIpp with the fitted gains, and the logic bench's carry cases locked clean on the typical
set refitted at 8fa5e32.
