# Ring bench against the ring in the lane

## What failed

The ring bench put band 7, fine 169 at 499.9 MHz at tt, but the same code ran at 2034 ps (491.6 MHz) in the whole lane without device bypass, 1.7 % slower. The bench also measured only fine codes 0 and 255 of each band, so a model built on it could only draw a straight line through each band and would miss a fine DAC that folds back.

## Cause

The bench fed the ring's `ibias` from an ideal 20 µA source. In the lane it comes through the PMOS mirror of the bias cell, whose output sits at the ring's diode voltage (about 0.7 V) while the mirror root sits near vdd minus one gate voltage. A DC operating point gives 19.59 µA at tt, 19.67 µA at ss and 19.62 µA at ff, about 2 % short, and the ring follows its control current almost in proportion.

The clock load is a much smaller part. With every phase loaded as in the lane (clock buffer, delay cell at its middle code, slicer clock, demux clock, with both demuxes and their divider running), the ring runs 80 to 160 ppm slower than with its clock buffers and 5 fF a phase.

## Fix

The ring bench now takes its reference through the bias cell from a 20 µA source into `iref`, as the lane does, and runs the whole lane load on every phase. The delay and slicer instances are built from the port lists of their cells, so a new code bit needs no change to the bench.

A transient of the fully loaded ring costs about 65 ms of CPU a time point with KLU, against 2 ms for the ring with its clock buffers, and a settled period takes about 20 ns. Measuring every code of the table that way would take hours a corner, so the table is built in three steps:

- Band and fine codes reach the stages only through the current in the vp diode (`xs0`). A DC operating point of the ring gives that current for fine 0, fine 255 and each fine bit alone in all 16 bands, 160 codes in about 5 s.
- Seven transients of the ring with its clock buffers, at codes spread evenly in log current from band 0 fine 0 to band 15 fine 255, give the frequency against that current. A fourth-order polynomial in log current fits them within 70 ppm.
- One run at the code nearest 500 MHz with the whole lane load, beside the same run with the clock buffers alone, gives the load's own shift, which scales the table. The two runs start from the same kick and their start-up tails agree within a few tenths of a picosecond, so the same periods of both are compared after four periods.

Every fine bit's weight is then the fitted frequency at its own DC current less that of fine 0, in each band whose fine range reaches into 450 to 550 MHz. The currents carry the DAC as built, so a weight that is wrong in the cell is wrong in the table (the planted fault `ring_fine_msb_halved` halves the f7 weight, see below). With the same DC current, fine 255 runs about 50 ppm faster than fine 0 of another band, which the fit cannot see, so the band ends carry that much error. That is 0.05 MHz at 500 MHz, well inside every margin.

Each transient runs at least 16 ns and at least 10 periods after the kick and keeps the next three periods, with a maximum step of 10 ps. A step of 20 ps beats with the period and moved it by 250 ppm.

## Results

The hand-written ring holds the same devices as the generated one, and the old bench gives the same figures from both at tt (305.78, 821.17 and 12.10 MHz). The changes below come from the bench. The new figures are from this bench at each corner, run from a header that `signoff sim` wrote, and the old ones from the ring bench of the first lane.

| Figure | tt | ss | ff |
|---|---|---|---|
| `ring_low_mhz` (band 0, fine 0), old and new | 305.8, 300.6 | 305, 301.2 | 323, 318.2 |
| `ring_high_mhz` (band 15, fine 255), old and new | 821.2, 808.8 | 787, 778.4 | 907, 893.2 |
| `ring_overlap_mhz`, old and new | 12.10, 11.85 | 10.3, 10.42 | 11.2, 10.90 |
| Lane load against clock buffers alone (ppm) | −151 | −90 | −78 |
| Fine LSB, worst of the lock bands (ppm) | 386 | 401 | 392 |
| f7 weight in the band nearest 500 MHz (MHz) | 23.82 (band 8) | 24.14 (band 8) | 23.40 (band 6) |
| Fit residual at the seven points (ppm) | 31 | 42 | 70 |
| CPU of the bench, one ngspice at a time (s) | 228 | 222 | 300 |

At tt the table now puts band 7, fine 169 at 491.70 MHz, against 491.64 MHz (2034 ps) in the lane. The CPU is well above the minute a corner that the fault runs would want, and the one run with the whole lane load takes about 140 s of it at every corner.

With the planted fault (fine MSB halved) the same bench at tt gives an f7 weight of 11.95 MHz in band 8, half of 23.82 MHz, equal to the f6 weight, so the table falls back by 11.8 MHz from fine 127 to fine 128. The fault leaves `ring_overlap_mhz` at 1.9 MHz, still above its limit, so the ring rows do not catch it.
