# TIA and slicer layout

The TIA and the slicer are the two drawn blocks. Both are drawn with klayout.db from the kit's layers
and rules on the shared primitives of `layout/sky130_draw.py`, because the kit's KLayout PCells need
gdsfactory. Each script holds the sizes of its cell's schematic in one table at its top. `make layout`
runs them into `build/layout/`, and `layout/plot.py` draws a picture of each GDS. Every bench
simulates their extractions, while the other blocks of the lane are still schematics with estimated
wire loads.

## TIA

`layout/tia.py` draws `build/layout/tia.gds` with the sizes of `cells/tia.spice`. The committed
`doc/tia_layout.png` is a copy of `build/layout/tia.png`.

![TIA layout](tia_layout.png)

`signoff run signoff/tia.toml` in the `.ci/run` of 21b3cce found no DRC violation in the kit's
KLayout deck or in Magic's full rules and an LVS match of 22 devices and 7 ports in netgen. The
extracted TIA alone, with its 200 fF pad loads and a CTLE input as its load (`tia_ac`, row
`tia_return_loss`, at least 10 dB), gave 15.4, 11.7 and 15.4 dB of return loss at tt, ss and ff.
Both of its faults were caught, and that configuration ended SIGNOFF PASS.

- The block is 68.8 × 49.9 µm (`tia.area_um2` = 3435.5 µm²) and carries 616 fF of extracted wiring
  capacitance (`tia.wiring_fF`). Summed from the extraction that the lane simulated in the run of
  c06bda1, each follower output carries 153 fF, each follower gate 28 fF, each pair drain 33 fF and
  each pad input 18 fF.
- The input pair is interdigitated gate by gate (ABBA). The followers are split into four isolated
  p-wells in one deep n-well (A B B A), each well tied to its own source, so that the body of each
  follower sits on its output and not on the substrate.
- The tails and the PMOS loads are ABBA rows as well, with substrate ties along the tail rows.
- The feedback resistors sit beside the input pair's gate bars. Because the inp bar is at the bottom
  of the pair and the inn bar at the top, the two resistors are placed point-symmetric rather than
  mirrored, and the fon path carries about 6 µm more met3 than the fop path (1.1 fF).
- Every port is labelled on metal in the top cell, and so are the inner nets that the benches probe
  (fop, fon, gp, gn, drn, drp, pb), so they keep their names in the extraction.

## Slicer

`layout/slicer.py` draws `build/layout/slicer.gds` with the sizes of `cells/slicer.spice`.
`doc/slicer_layout.png` is a copy of `build/layout/slicer.png`.

![Slicer layout](slicer_layout.png)

- The core sits on the cell's axis at the top. The tail, the trim pair and the lvt input pair share one
  grid of strips, and both pairs are common-centroid (AABBBBAA). The regeneration pair and the
  precharge pfets are mirrored about the axis, and ln and lp, and dp and dn, cross as twisted pairs,
  so that each node of a pair runs the same metal.
- The buffers and the SR latch stand in mirrored columns above the supply rail. Each side drives the
  output whose pull-down its own first inverter gates, and the tracks are ordered so that no two
  neighbouring tracks move in opposite directions.
- The sense resistors XRs1 and XRs2 (15 segments of 7 µm each, joined in series), the trim resistors
  and the three MIMs sit beside the core.
- The steering switches stand in three rows of fingers a bit, with the code inverters at the end of
  the bottom row. Below them the DAC holds 13 blocks of L = 8 µm nfet units (the reference and the
  eight bits, with the 128 sign units in the outer slots of every row) and 4 blocks of L = 4 µm pfet
  returns, and every row ends in a shorted dummy on both sides.

In the `.ci/run` of 996cd28, `signoff run signoff/slicer.toml` found no DRC violation in the kit's
KLayout deck or in Magic's full rules, and LVS matched 83 devices and 16 ports. The block is 13143
µm² (`slicer.area_um2`) and carries 2420 fF of extracted wiring capacitance, most of it in the DAC
and on vtp and vtn. Its one row, `slicer_resolution` (clock's mid-rail crossing to the later
output's, ±10 mV at 1.12 V of common mode, trims at zero, the demux flop and its route as load, at
most 300 ps), gave 220.1, 285.8 and 167.5 ps at tt, ss and ff on the extraction. Its fault,
`slicer_missing_cross_via`, leaves out the via that lands ln on the gates of the right regeneration
pair, and LVS fails on it. The configuration ended SIGNOFF PASS.

### Merged extraction

Magic keeps each of the DAC's 1346 drawn units as a device of its own, 1553 transistors in all, and
eight such slicers did not fit a lane deck in memory (note "Slicer extraction with its DAC units
apart"). `make extract` therefore takes signoff's extraction of the GDS and merges every set of
parallel transistors into one `m=` device with `layout/merge_units.py` (78 transistors), keeping
every capacitor, and both `signoff/slicer.toml` and `signoff/lane.toml` simulate that netlist as the
slicer's `extracted` one, which signoff matches against the schematic. Every bench that holds a
slicer (`lane`, `blocks`, `ring` and `offset`, whose mismatch samples run on it) simulates it.

### Extraction beside the schematic

The table sets the extraction of the `.ci/run` of 996cd28 beside the schematic at the same sizes
with 3 fF wire estimates on ln, lp, dp and dn, as it was sized before drawing. The extraction columns
come from the `blocks`, `offset` and `lane` benches of that run and from row `slicer_resolution` of
`signoff/slicer.toml`. The schematic columns come from `signoff sim signoff/lane.toml` of the same
benches at each corner, on a scratch copy of 5072c9d, whose decks are those of 996cd28, in which the
slicer cell has no `layout` or `extracted` and carries those four estimates. Those runs were made
after the CI run, the three schematic lanes side by side with the offset samples on an otherwise idle
machine, while CI's lanes shared it with `blocks`, `offset` and the flow, so their CPU figures
compare only roughly. Both offset runs draw 20 samples at the same seed, but the extraction holds its
devices in another order and number, so the seed gives each device another draw. The mean magnitude
before trim was 13.3, 13.3 and 16.4 mV on the schematic and 15.8, 16.0 and 16.2 mV on the
extraction, and the trim took every sample of both to within 3.6 mV.

| Figure | Schematic tt | ss | ff | Extraction tt | ss | ff |
|---|---|---|---|---|---|---|
| Resolution of ±10 mV at 1.12 V, row `slicer_resolution` (ps) | 177.3 | 233.8 | 130.6 | 220.1 | 285.8 | 167.5 |
| Resolution of ±10 mV at 1.2 V, `blocks` (ps) | 174.7 | 230.3 | 129.3 | 216.6 | 282.0 | 165.3 |
| Kickback (mV) | 1.70 | 1.94 | 1.54 | 2.42 | 2.37 | 2.07 |
| Hysteresis (mV) | 0.055 | 0.37 | 0.031 | 0.12 | 0.54 | 0.055 |
| Trim step (mV) | 2.41 | 2.91 | 2.50 | 2.56 | 2.90 | 2.21 |
| Trim reach (mV) | +240 / −242 | +298 / −299 | +274 / −276 | +249 / −251 | +315 / −316 | +222 / −223 |
| Offset before trim, worst of 20 samples (mV) | 27.3 | 27.4 | 31.9 | 37.3 | 37.6 | 38.3 |
| Offset after trim, worst of 20 samples (mV) | 3.1 | 3.1 | 3.6 | 3.3 | 3.3 | 2.1 |
| Current at a 500 MHz clock (µA) | 106 | 107 | 108 | 112 | 112 | 115 |
| Clock pin (fF) | 9.7 | 9.7 | 9.8 | 17.0 | 16.9 | 17.1 |
| Lane eye height, best phase (mVppd) | 187 | 228 | 219 | 187 | 230 | 216 |
| Lane eye width (UI) | 0.91 | 0.90 | 0.92 | 0.91 | 0.90 | 0.92 |
| Lane energy (pJ/bit) | 21.0 | 20.2 | 21.8 | 21.1 | 20.3 | 22.0 |
| Lane early pass (CPU seconds a UI) | 3.32 | 3.18 | 3.51 | 4.91 | 4.77 | 5.33 |
| Lane compared pass (CPU seconds a UI) | 5.25 | 4.36 | 6.34 | 6.10 | 4.48 | 6.92 |

### Decision time

Before it was drawn, the latch was sized on the schematic with 3 fF wire estimates on ln, lp, dp and
dn for 15 % of margin at ss (253.9 ps, note "Slicer latch sizing with wire estimates"). The drawing
put more on those nodes and on lnb and lpb, mostly as coupling, and the first drawing decided in
415.0 ps at ss on its extraction. The floorplan was reworked and the latch resized on the extraction
(note "Slicer layout: decision time on the extraction", which records each attempt), which brought it
to 285.8 ps at ss, 4.7 % inside the limit. The project row `slicer_resolution_margin` of
`signoff/lane.toml` holds the drawn slicer to the 15 % (255 ps) and stands in `signoff/pending`. The
wiring that ln, lp, lnb and lpb must cross in the band's one row of columns sets most of the rest:
with every core-net capacitor removed from the extraction the slicer would decide in 205.9 ps at ss.
Layout asymmetry also moves the threshold, by about 18 mV a femtofarad on ln or lp, so the two halves
are drawn alike down to which strips cross which bars (note "Slicer layout: systematic offset").

The drawn slicer's clock pin is 17 fF, against 9.7 fF on the schematic at the same sizes (5 fF
before the latch was resized), and the delay bench now loads each delay output with 47 fF instead of
35.
