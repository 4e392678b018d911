# Slicer latch sizing with wire estimates

## What failed

Before the slicer is drawn, ln, lp, dp and dn carry a wire estimate of 3 fF each (cw_ln, cw_lp, cw_dp,
cw_dn). With those loads on the latch as it was,
`signoff sim signoff/slicer.toml slicer_decide --corner X --schematic` gave 240.1 / 323.4 / 181.9 ps
at tt / ss / ff, against 205.6 / 275.9 / 156.1 ps without them. Row slicer_resolution allows 300 ps,
and we keep 15 % of it for the layout, so the schematic must decide in at most 255 ps at ss. The same
loads also raised the hysteresis half-width of the trim search to 1.04 mV at ss and 1.4 V of common
mode, where it was 0.04 mV.

Several sizings on the way to the fix missed other targets. They are listed under "What was tried".

## Cause

At ss with the estimates, the slicer_decide deck with the inner nodes saved showed ln crossing
mid-rail 198 ps after the clock, lnb at 247 ps, lnd at 277 ps and qp at 323 ps. The evaluation
current is set by the tail, and the tail gate is also most of the clk pin load, about 1.4 fF for each
micron of width at tt. The clk pin capacitance therefore sets how far the decision can be sped up.

Three effects bound the other sizes:

- The trim gain rises with the tail current. With a 3 µm tail the trim step at ss and 1.4 V was 3.39 mV.
- The previous decision leaves memory. XMr1 and XMr2 precharge ln and lp, and through XMnp and XMnn
  also dp, dn and (through the input pair) the tail. The node that was low ends the 1 ns precharge a few
  millivolts below the other, and the next threshold moves with it. Narrow precharge pfets, wide
  regeneration nfets, wide XMpp and XMpn and the new wire load on ln and lp all add to it. This is
  separate from the latch-load hysteresis of "Slicer hysteresis in the offset search".
- A 1 mV input can leave the SR latch half switched. With XMpp and XMpn narrow, the losing side of the
  latch recovers slowly from its dip, a wide first-inverter pfet passes the dip on to lpb and lpd, and
  the latch pfet of the losing output then fights its pull-down. In that state qn sat near 1.2 V for
  about 200 ps at ss. The bench's sensitivity figure did not show it, because qn dipped below mid-rail
  on the way and was counted as switched. We therefore also read the time after which |qp − qn| stays
  above 80 % of the supply in the 1 mV resolve run of the blocks bench ("1 mV settle" below). It was
  370 ps at ss before the change and 450 ps with the wire estimates alone.

## What was tried

Sizes were searched in coordinate steps on copies of the cell, through a driver in an uncommitted
scratch folder. It ran the slicer_decide deck, the threshold search of the blocks bench
(`rxbench.slicer.thresholds`) at code 0 after each decision, at codes ±4 and at codes 127 and −128,
and `rxbench.slicer.run` and `rxbench.slicer.model_figures` for the full set, all on the corner headers
that `signoff sim` writes. The clk pin capacitance is that of `rxbench.slicer.supply_figures` at tt.
Device names stand for their pairs (XMnp for XMnp and XMnn, XMr1 for XMr1 and XMr2, and so on), and
widths are in µm.

| Attempt | Widths changed | slicer_decide ss (ps) | clk pin (fF) | Hysteresis ss, 1.4 V (mV) | Trim step ss, 1.4 V (mV) | Trim reach ff, 1.03 V (mV) | 1 mV settle ss (ps) |
|---|---|---|---|---|---|---|---|
| Cell before, no wire estimates | | 275.9 | 4.99 | 0.04 | 2.79 | 224.3 | 370 |
| Wire estimates only | | 323.4 | 4.99 | 1.04 | 2.86 | 229.0 | 450 |
| Wider tail | XMtail 3 | 293.5 | 6.37 | 1.50 | 3.39 | 274.3 | 438 |
| Search on slicer_decide alone, clk pin under 6.4 fF | XMtail 3.1, XMnp 2.11, XMpp 0.42, XMr1 0.52, XMr3 0.42, XMi2 2.5, XMi5 1.25, XMi6 0.45, XMa1 3.9 | 255.2 | 6.35 | 1.28 | 3.37 | 276.7 | 730 |
| Search with the step and hysteresis held | XMtail 3, XMnp 2.43, XMpp 0.42, XMr1 0.62, XMr3 0.42, XMi2 2.88, XMi5 1.25, XMi6 0.42, XMa1 3.9, XMtp 4.2 | 252.6 | 6.45 | 0.38 | 2.85 | 239.1 | 688 |
| Search with the 1 mV settle held as well | XMtail 3, XMnp 2.17, XMpp 0.77, XMr1 0.62, XMr3 0.42, XMi2 2.24, XMi5 1.25, XMi6 0.42, XMa1 3.9, XMtp 4.2 | 258.1 | 6.45 | 0.26 | 2.86 | 238.8 | 354 |
| Final | XMtail 3.2, XMnp 2.2, XMpp 0.8, XMr1 0.65, XMr3 0.42, XMi2 2.2, XMi5 1.25, XMi6 0.42, XMa1 4, XMtp 4.1 | 253.9 | 6.80 | 0.15 | 2.87 | 228.3 | 346 |

The search with the 1 mV settle held is the best that we found within 6.45 fF (29 % over the cell
before).
Near it, each femtofarad of clk pin load bought about 15 ps at ss, and the precharge pfets were no
cheaper a femtofarad than the tail. At the same clk load, XMr1 at 0.55 µm with the tail at 3.1 µm
gave 1.06 mV of hysteresis and a 1 mV settle of 550 ps.

A wider input pair was also tried at those sizes, with the trim pair widened with it. Input
pairs of 3.6 µm (trim 5 µm) and 4.5 µm (trim 6 µm) gave 256.6 and 255.6 ps, with a reach of 224.7 and
208.4 mV at ff and 1.03 V, so the input pair stays at 3 µm. The trim pair is narrowed to 4.1 µm
because the wider tail raised the trim gain, and at that width the step at ss and the reach at ff
keep similar margins.

## Fix

The tail is widened to 3.2 µm, and the other latch devices are sized as in the last row of the table.
XMa2, XMb2, XMi1, XMi3, the keepers, the input pair and the DAC keep their sizes.

| Device | Before (µm) | After (µm) |
|---|---|---|
| XMtail | 2 | 3.2 |
| XMnp, XMnn | 1.5 | 2.2 |
| XMpp, XMpn | 1.5 | 0.8 |
| XMr1, XMr2 | 0.5 | 0.65 |
| XMr3, XMr4 | 0.5 | 0.42 |
| XMi2, XMi4 | 2 | 2.2 |
| XMi5, XMi7 | 1 | 1.25 |
| XMi6, XMi8 | 0.7 | 0.42 |
| XMa1, XMb1 | 2 | 4 |
| XMtp, XMtn | 5 | 4.1 |

Figures at tt / ss / ff, from `signoff sim signoff/slicer.toml slicer_decide --corner X --schematic`
(first row) and `rxbench.slicer.run` through the scratch driver (the rest). Reach, steps and
hysteresis are the worst of common modes 1.03, 1.2 and 1.4 V.

| Figure | Cell before, no wire estimates | Final, with wire estimates |
|---|---|---|
| slicer_decide resolution (ps) | 205.6 / 275.9 / 156.1 | 192.8 / 253.9 / 146.3 |
| Trim reach up (mV) | 228.6 / 297.0 / 224.3 | 230.5 / 289.9 / 228.3 |
| Trim reach down (mV) | −230.8 / −300.0 / −226.1 | −232.3 / −292.5 / −230.0 |
| Trim step (mV) | 2.40 / 2.79 / 2.28 | 2.45 / 2.87 / 2.38 |
| Trim step at the ends (mV) | 2.05 / 2.86 / 1.75 | 2.01 / 2.48 / 2.09 |
| Hysteresis half-width (mV) | 0.01 / 0.04 / 0.00 | 0.01 / 0.15 / 0.01 |
| Kickback (mV) | 1.44 / 1.90 / 0.66 | 1.58 / 1.87 / 1.28 |
| clk pin capacitance (fF) | 4.99 / 5.00 / 5.06 | 6.80 / 6.78 / 6.90 |
| Slicer current (µA) | 84.5 / 85.6 / 84.7 | 97.0 / 97.6 / 98.2 |
| Sensitivity (mV) | 0.12 / 3.55 / 0.00 | 0.06 / 1.37 / 0.00 |
| Aperture (ps) | 23.4 / 35.1 / 15.6 | 20.2 / 29.6 / 13.9 |
| 1 mV settle (ps) | 280 / 370 / 212 | 262 / 346 / 196 |

The clk pin capacitance grows by 36 % (1.8 fF), which is more than the 30 % that we aimed for. It is
about 5 % of the 35 fF that the delay bench puts on each delay-cell output for the slicer, the demux and
the wire. Within 30 % the decision at ss stays at about 258 ps.

With mismatch, `signoff sim signoff/lane.toml offset --corner X --samples 5` gives these offsets after
trim (mV, samples 1 to 5). For the cell before, the tt sample decks of that run were run again with
the old slicer in place, so the seeds are the same.

| Corner | Cell before | Final |
|---|---|---|
| tt | 0.625, 0.5, 0.875, 0.375, 2.625 | 1.625, 2.125, 0.625, 1.125, 2.375 |
| ss | not run | 0.875, 0.75, 1.875, 4.0, 0.125 |
| ff | not run | 2.125, 0.125, 0.625, 0.875, 2.125 |

The hysteresis read by the offset deck is at most 0.125 mV in these runs.

## Wire estimates

A minimum li1 line has about 0.09 fF/µm to the substrate in the kit's Magic extraction rules and a
minimum met1 line about 0.085 fF/µm, and a neighbour at minimum spacing adds 0.025 to 0.045 fF/µm. In a
compact, mirrored core, ln joins the XMnp, XMpp and XMr1 drains across the n/p gap and runs to the gates
of the opposite regeneration pair and of the first inverter, about 15 µm. dp joins the input and trim
drains and the XMnp source and rises to XMr3 in the pfet row, also about 15 µm. That gives about 2 fF
with the contacts, and we kept the first guess of 3 fF for each node.

The first drawn slicer extracts higher, 3.9 fF on ln and lp and 5.2 fF on dp and dn, with more on lnb,
lpb and tail (see "Slicer layout: decision time on the extraction"). With those four loads in place of
the estimates, the slicer_decide deck on the final sizes gives 203.4 / 267.8 / 154.2 ps at
tt / ss / ff. With 4.5 fF on lnb and lpb and 6.5 fF on tail as well, it gives 227.9 / 300.5 / 174.6 ps
(scratch copies of the cell). The sizes must therefore be checked again on the extraction of the
resized layout.
