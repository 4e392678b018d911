# Slicer layout: systematic offset

## What failed

On the extraction of the reworked slicer (step B3 of "Slicer layout: decision time on the
extraction"), the 1 mV resolve run of the blocks bench failed at ss with "resolve: an output did not
switch within the evaluation phase". From step B to step C3, the threshold at code 0, from
`rxbench.slicer.thresholds` through the scratch driver, stood 0.7 to 3 mV off zero with the trims at
zero, where the schematic gives +0.15 to +0.18 mV at 1.2 V. A ±1 mV input then decides one way only. The ±10 mV decision of
row slicer_resolution was also about 12 ps slower in one polarity.

## Cause

The two halves of the core were loaded unequally. Adding capacitors to a copy of the extraction at
ss and 1.12 V showed how little it takes:

| Added | Offset shift (mV) |
|---|---|
| 0.1 fF from lp to vss | −1.8 |
| 0.1 fF from dn to vss | −2.6 |

Setting each mirror pair of couplings to its mean in copies of the extraction found the sources. The
ones that mattered were these:

- The twist of the cross-coupling crossed in met3, and Magic couples that bridge to the met3 clock
  risers 3 µm away: clk to lp 0.181 fF against clk to ln 0.122 fF. With the bridge on ln instead, in
  a scratch Magic extraction, the two values swapped. Equalising the two moved the offset from −3.03 to
  +1.96 mV.
- The dn track ran next to the inn bar and the inn line ran under it, and dp and dn were the upper
  and lower track over their whole length.
- The tail strap between the pairs lay beside the inp bar (inp to tail 0.34 fF, inn to tail 0.11 fF),
  and later, under the trim pair, beside the vtp bar.
- Only some strips crossed each bar: the tail strips crossed the inp bar but not the inn bar, and the
  dp and dn strips crossed the vtn bar but not the vtp bar. The tail device's clk poly stood 0.21 µm
  below the vtp bar (clk to vtp 0.19 fF, clk to vtn 0.12 fF).
- qn ran two levels above the ln track, so ln saw qn and lp did not see qp.

Once these were balanced, moving the clock risers in between the node precharge and the latch pfets
(to shorten the clk wiring) put them nearer the outer dp strips and the inp bar end, and the offset
rose again to +1.0 to +1.4 mV at 1.2 V.

## Fix

The twist crosses in met1, and dp and dn cross as a twisted pair of their own, so that each sees the
inn bar and the regeneration sources alike. Their tracks stand 0.4 µm further from the inn bar. The
tail strap runs over the tail device. Every strip of the pairs crosses the bars on both sides of its
rows, every bar's li1 reaches both ends of its row with a pad on each, and the trim pair stands
1.4 µm above the tail device. The ln and lp tracks of the band run 0.7 µm below the first level. The
clock risers stay outside the precharge bars.

Offset at 1.2 V with the trims at zero (mV), tt / ss / ff, from `rxbench.slicer.thresholds`:

| Layout | Offset |
|---|---|
| Twisted dp and dn, strap under the trim pair (C2) | +0.98 / +0.70 / +1.25 |
| Strips across both bars, strap over the tail (C3) | −1.12 / −1.23 / −1.17 |
| Bars reaching both ends, trim pair lifted (C4) | −0.18 / −0.36 / −0.12 |
| Clock risers moved in (D2) | +1.17 / +0.99 / +1.37 |
| Final | −0.11 / −0.18 / −0.07 |

The 1 mV resolve run of the final layout switches at every corner, and settles in 293 / 367 / 221 ps.
The offset at 1.4 V is still −0.64 / −0.84 / −0.66 mV, which the trim takes out in the lane.
