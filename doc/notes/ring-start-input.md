# Ring start input

The ring has an input `start`, which the lane ties to `rst`. While it is high, XKn pulls p0 low and
XKp pulls p4 high, so stage 0 sees a full differential input. Every other phase then sits at a rail,
and the ring leaves its metastable point and its common-mode state without an `.ic`. No deck holds a
ring node any more. The ring bench holds `start` high in its operating points and releases it at
0.5 ns, and `benches/rxbench/powerup.py` ramps the supply from 0 with no `.ic` or `.nodeset` at all.

## What failed

The first sizing, XKn at W=1 and XKp at W=2, lost at ss (1.71 V, 125 °C) at band 15, fine 255. The
operating point with `start` high came out with every phase between 0.79 and 0.87 V, which is the
metastable point the input is there to avoid. At band 4 and band 0 the same switches held.

## Cause

Stage 3 is starved, but its starving sources are far wider than the vp diode XS0, and the switches
fight all of their current. When XKp lifts p4, stage 3's latch pfet XRcp loses its drain voltage and
the whole of XTp's current goes into p0 through XRbp. When XKn pulls p0 down, XRdn stops sinking
from p0 and the whole of XTn's current comes out of p4. Each switch therefore makes the other's job
harder, and the held levels move slowly with size:

| XKn / XKp W (µm) | p0 (V) | p4 (V) |
|---|---|---|
| 1 / 2 | 0.868 | 0.847 |
| 2 / 4 | 0.332 | 1.089 |
| 3 / 6 | 0.276 | 1.216 |
| 4 / 8 | 0.237 | 1.271 |

These are operating points at ss, band 15, fine 255, with the clock buffers as load.

## Fix

We use W=3 for XKn and W=6 for XKp at L=0.15, three times the size that lost. At every corner and
code p0 stays below 0.17 vdd and p4 above 0.65 vdd, and stage 0's outputs are within 0.5 % of the
rails. The switches add load on p0 and p4 only. The band table moved down by 1.0 % at every corner
(band 0 fine 0 at tt from 299.7 to 296.7 MHz), the overlap by 0.1 MHz, and the phase error of the
loaded ring rose from at most 0.6° to at most 2.5°. The code nearest 500 MHz moved with the table,
at ff from band 6, fine 209 to band 7, fine 66.

## Bias settling after power-up

At tt the band chain's diode node nb stayed near 0.28 V until the supply ramp ended and took about
10 ns more to reach its level, and vn (the gate line of the four XTn sources) was still rising 20 ns
after the ramp. With the reset released 20 ns after the ramp, the tt ring crept for two periods and
its first full swing ended 8.6 ns after the release. The power-up bench releases the reset 32 ns
after the ramp, which is two periods of the 62.5 MHz reference, the least that the logic's
synchroniser holds `demux_rst` after `rst_n`. The first full swing then ends within one period of
the release at every corner, here from the `blocks` bench of the `.ci/run` of 21b3cce, where the
power-up deck carries the clock buffers alone (schematic):

| Corner | ring_start_ns | ring_powerup_mhz (band 4, fine 128) | p4 − p0 held (V) |
|---|---|---|---|
| tt | 2.56 | 377.6 | 1.11 |
| ss | 2.59 | 372.5 | 1.04 |
| ff | 2.42 | 398.9 | 1.13 |

A full swing is a period, between rising crossings of vdd/2, in which a ring phase passes both 10 %
and 90 % of vdd.
