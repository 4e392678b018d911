# Slicer layout: decision time on the extraction

## What failed

The first drawn slicer that passed DRC and LVS missed row slicer_resolution on its own extraction.
With the latch sizes from before "Slicer latch sizing with wire estimates", `signoff sim
signoff/slicer.toml slicer_decide --corner X` gave 302.4 / 415.0 / 226.7 ps at tt / ss / ff, where the
schematic gives 205.6 / 275.9 / 156.1 ps. The same floorplan with the sizes of that note drawn in
gave 355.2 ps at ss, against 220.6 ps on the schematic without wire loads. Every decision was still
right.

## Cause

The wiring that the layout adds sits on the regeneration path. On the first drawing we timed each
node's mid-rail crossing after the clock's for the first +10 mV decision at tt, with the bench's
deck and extra measures:

| Node | Schematic (ps) | Extraction (ps) |
|---|---|---|
| dp | 41.6 | 56.6 |
| ln | 103.3 | 147.6 |
| lnb | 147.1 | 223.6 |
| lnd | 166.6 | 255.2 |
| qp | 205.6 | 299.0 |

The extraction put about 3.9 fF of wiring on ln and lp, 5.2 fF on dp and dn, 4.5 fF on lnb and lpb
and 6.5 fF on tail. Most of it was coupling. lnb and lpb ran side by side across the whole band to
the far SR latch and beside qp and qn, and dp and dn ran the full width of the core on adjacent tracks.

We measured the cost of each group by setting its capacitors to zero in copies of the extracted
netlist and running the slicer_decide deck at ss. On the floorplan of the first rework (step B
below) that gave 62 ps for ln and lp, 41 ps for lnb and lpb, 16 ps for lnd and lpd, 10 ps for tail and less
than 5 ps for each other group. On the resized layout, ground load on both nodes of a pair costs 5 to
7 ps a femtofarad at ss on ln and lp or lnb and lpb, and coupling between two nodes that move apart
costs 14 to 22 ps a femtofarad (ln to lp, ln to lnb).

The layout also moved the threshold. Couplings that differ between the two halves gave a
systematic offset of up to 3 mV with the trims at zero, which slowed one polarity of the ±10 mV
decision by about 12 ps and stopped the 1 mV decision of the blocks bench altogether. That part is
described in "Slicer layout: systematic offset".

## What was tried

Layout steps, each extracted with `signoff extract` on a copy of signoff/slicer.toml without its
extracted key and merged by layout/merge_units.py, then run with the slicer_decide deck at ss. The
offset is the threshold at code 0 from `rxbench.slicer.thresholds` at ss and 1.12 V.

| Step | Change | slicer_decide ss (ps) | Offset (mV) |
|---|---|---|---|
| A | Sizes of "Slicer latch sizing with wire estimates" in the first floorplan | 355.2 | −2.99 |
| B | Band reordered so that lnb and lpb stay on their side, regeneration and precharge redrawn, ln and lp crossing as a twisted pair with a met3 bridge | 328.5 | −3.03 |
| B3 | Twist bridge in met1 | 327.0 | +0.80 |
| C1 | ln and lp tracks lowered, dp and dn as a twisted pair, tail strap under the trim pair | 324.4 | +0.72 |
| C4 | Strips and bars made alike on both sides, tail strap over the tail device | 322.7 | −0.16 |

The latch was then sized on the extraction. Widths were scaled in copies of the extracted netlist
(with areas and perimeters) and the wiring left as drawn, and each candidate was checked with the
threshold search, the 1 mV resolve run and the supply figures of the blocks bench. Attempts that
missed a target:

| Attempt (widths in µm) | slicer_decide ss (ps) | Missed |
|---|---|---|
| XMr3 and XMr4 removed from a scaled copy at 281.1 ps | 226.9 | on the schematic, a 1 mV decision took 512 ps at ss and the hysteresis at ss and 1.4 V was 0.92 mV |
| XMtail 4, XMnp 3.1, XMi2 4.4, XMi5 2 | 282.5 | 1 mV decision 758 ps at ss, trim step 3.02 mV |
| XMtail 4, XMnp 2.6, XMpp and XMr1 1, XMi5 2 | 303.2 | row slicer_resolution |
| XMtail 4.8, XMnp 2.6, XMpp and XMr1 1, XMi5 2 | 296.4 | trim step 3.05 mV at ss and 1.4 V |
| XMtail 4.4, XMnp 3.1, XMpp and XMr1 1.2, XMi2 2.6, XMi5 2, drawn (D1) | 296.0 | little margin on row slicer_resolution |
| D1 with the input pair at 3.6 and the trim pair at 4.8, clk risers moved in beside the latch pfets (D2) | 291.8 | offset +1.0 to +1.4 mV at 1.2 V (see "Slicer layout: systematic offset") |

Without XMr3 and XMr4 the dp and dn nodes start a threshold below the supply, so the input is
integrated for less time. A 1 mV input then leaves the SR latch half switched, with both outputs
above 1.2 V for about 200 ps, which is the stall described in "Slicer latch sizing with wire
estimates". A wider XMi2 passes the dip of the losing side in the same way. The trim step and the
reach scale together with the trim gain, so XMtp can only trade one against the other. On the
extraction the reach at ff and 1.03 V is about 74 times the step at ss and 1.4 V, so the step must
lie between 2.9 and 3.0 mV, and a wider tail improves that ratio a little.

## Fix

### Layout

- The band's SR latch halves are swapped, so that each side drives the output whose pull-down its own
  lnb or lpb gates. lnb and lpb stay within their side, and lnd and lpd cross instead. The keepers stand
  beside the axis, so qp and qn reach the opposite keeper over a short track.
- The band tracks are ordered so that no track lies beside one that overlaps it and moves the other
  way, and the ln and lp tracks run 0.7 µm below the first level, away from qn and qp.
- The regeneration nfets have their drain between two sources over the input pair's tail strips.
  XMpp shares the inner finger's poly, and XMr1 stands in the same diffusion above the outer finger,
  with its clk bar over the pfets. XMr3 is an island beside it, and its drain joins the outer
  regeneration source in met1.
- ln and lp cross as a twisted pair whose crossing is in met1.
- dp and dn cross as a twisted pair on two levels 0.4 µm further from the inn bar, each over the same
  span.
- Every strip of the input and trim pairs crosses the bars on both sides of its rows, every bar's li1
  reaches both ends with a pad on each, the tail strap runs over the tail device, and the trim pair
  stands 1.4 µm above the tail device, away from its clk poly.
- The tail is drawn as two fingers, and the vic line crosses over the core's supply rail.

### Sizes

XMi1, XMi3, XMi6, XMi8, XMr3, XMr4, the SR latch, the keepers, the DAC, the resistors and the MIMs keep
their sizes.

| Device | Before (µm) | After (µm) | Reason |
|---|---|---|---|
| XMtail | 3.2 | 4.4 | evaluation current for the drawn node loads |
| XMinp, XMinn | 3 | 3.6 | gm against the drawn dp and dn load |
| XMtp, XMtn | 4.1 | 4.8 | trim gain with the wider input pair |
| XMnp, XMnn | 2.2 | 3.1 | regeneration gm |
| XMpp, XMpn | 0.8 | 1.2 | recovery of the losing side, against memory and the 1 mV stall |
| XMr1, XMr2 | 0.65 | 1.2 | drawn in one diffusion with XMpp |
| XMi2, XMi4 | 2.2 | 2.9 | earlier switching of the first inverter |
| XMi5, XMi7 | 1.25 | 2 | lnd crosses the cell |

### Figures

At tt / ss / ff. The first row is from `signoff sim signoff/slicer.toml slicer_decide --corner X`, on
the extraction and with `--schematic`. The others are from `rxbench.slicer.run` and
`rxbench.slicer.model_figures` through a scratch driver on the extraction, as in "Slicer latch sizing
with wire estimates". Reach, steps and hysteresis are the worst of common modes 1.03, 1.2 and 1.4 V.

| Figure | Schematic | Extraction |
|---|---|---|
| slicer_decide resolution (ps) | 159.3 / 210.8 / 118.1 | 220.1 / 285.8 / 167.5 |
| Trim reach up (mV) | | 249.1 / 315.4 / 221.6 |
| Trim reach down (mV) | | −250.7 / −316.4 / −222.9 |
| Trim step (mV) | | 2.56 / 2.90 / 2.21 |
| Trim step at the ends (mV) | | 2.26 / 2.69 / 2.09 |
| Hysteresis half-width (mV) | | 0.12 / 0.54 / 0.05 |
| Offset at 1.2 V, trims at zero (mV) | | −0.11 / −0.18 / −0.07 |
| Kickback (mV) | | 2.42 / 2.37 / 2.07 |
| 1 mV settle (ps) | | 293 / 367 / 221 |
| Sensitivity (mV) | | 0.26 / 4.63 / 0.00 |
| Aperture (ps) | | 19.3 / 28.7 / 13.0 |
| clk pin capacitance (fF) | 9.69 at tt | 16.95 / 16.94 / 17.09 |
| Slicer current (µA) | 87.4 at tt | 112.4 / 112.2 / 114.8 |

The clk pin capacitance of the first drawing's extraction was 10.8 fF, and 13.6 fF with the sizes of
"Slicer latch sizing with wire estimates" in that floorplan. About 7 fF of the final figure is
wiring, mostly the two clock risers and the precharge bars.

With mismatch, `signoff sim` of the offset bench on a copy of signoff/lane.toml whose slicer cell
takes the extraction gives these offsets after trim (mV, samples 1 to 5):

| Corner | Offset after trim | Hysteresis read by the bench |
|---|---|---|
| tt | 2.0, 2.0, 2.0, 1.25, 2.125 | 0 to 0.125 |
| ss | 2.625, 2.75, 1.625, 2.0, 2.75 | 0.375 to 0.5 |
| ff | 1.125, 2.0, 1.0, 0.125, 0.125 | 0 to 0.125 |

Extracted capacitance of the named nets (fF), from the merged extraction:

| Net | First drawing | Final |
|---|---|---|
| ln, lp | 3.95, 3.97 | 4.76, 4.76 |
| dp, dn | 5.20, 5.31 | 5.32, 5.25 |
| lnb, lpb | 4.58, 4.48 | 3.04, 2.95 |
| lnd, lpd | 1.94, 1.95 | 3.58, 3.63 |
| qp, qn | 5.29, 5.41 | 3.63, 3.44 |
| tail | 6.47 | 8.74 |
| clk | 5.24 | 6.81 |

ln and lp carry more than in the first drawing, because their devices are wider and the first
inverter stands three columns out in the band. Their coupling to each other fell from 0.73 to 0.64 fF
and their coupling to lnb and lpb from 0.38 to 0.36 fF. The cell is 5.6 µm taller, 13143 µm² against
12547 µm² (`signoff run signoff/slicer.toml --only drc,lvs,pex`, figure slicer.area_um2), with
2420 fF of wiring in all (figure slicer.wiring_fF).

## Limits

Row slicer_resolution holds with 4.7 % of margin at ss, short of the 15 % that we aimed for. With
every capacitor of the core nets set to zero in a copy of the final extraction, the deck gives
205.9 ps at ss, so the wiring still costs 80 ps there: 39 ps on ln and lp, 30 ps on lnb and lpb and
about 10 ps on each of lnd and lpd, dp and dn, and qp and qn. The sizes sit near a flat optimum. A
wider tail buys about 4 ps for each 0.45 µm and 0.6 fF of clk pin load, and it raises the trim step,
which is already within 4 % of its limit. A wider first inverter stalls the 1 mV decision, and a
wider regeneration pair adds memory. Reaching 255 ps would take about half of the remaining wiring
on ln, lp, lnb and lpb off, which the band's single row of columns does not allow. Each of those
nodes must reach across two columns of the band and the supply rail.
