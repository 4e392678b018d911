# Supply jitter of the delay lines

Every slicer clock comes from a ring phase through a clock buffer and a delay line, and both run on
vdd while the ring moves to a regulated rail of its own. A supply move shifts the insertion delay, and
above the CDR's tracking bandwidth the loop can't take that shift out, so it reaches the data clocks as
sampling jitter. The third design review (finding F10) raised it, and the budget left it out. The
pending row `delay_supply_jitter` held 1.6 % per % of supply at tt (19.8 ps per % at code 64) from
scratch runs on the cells of 072afc4, before the delay lines' current was cut.

## What is measured

`delay.run` now ends with two short decks, `delaysupply0` (code 127) and `delaysupply1` (codes 0 and
64), run side by side. Each holds one clock buffer driving one delay line into the lane's 47 fF. The
buffer, the delay line and the code bits share one supply source, which is stepped to vdd − 1 %, vdd
and vdd + 1 % in turn at each code. The clock source keeps its swing at vdd behind its 200 Ω, as a
ring on its own rail drives the buffer. The code bits follow the stepped supply because the edge
clocks' tied bit does so in the lane.

The insertion delay is read at the third rising edge, from the buffer's input at half the source's
swing to the delay's output at half the stepped supply. The buffer's share is read the same way at
the buffer's output. Each slope is the mean of the slopes below and above vdd, and the bench prints
magnitudes:

| Figure | Meaning |
|---|---|
| `delay_supply_ps_per_mv` | clock path at code 64 (ps/mV) |
| `delay_supply_max_ps_per_mv` | largest of codes 0, 64 and 127 (ps/mV) |
| `clkbuf_supply_ps_per_mv` | clock buffer alone at code 64 (ps/mV) |

The decks keep the code sweep's 10 ps step bound, truncation limit, KLU and stop rules. Each code's
lowest supply runs over the whole window, and its higher supplies, whose delays are shorter, stop
after their third output edge as the sweep's codes do. A run that stops short is run again over the
whole window.

## Figures

These come from scratch runs of `delay.run` of fc14a45, at each corner on its own header (the
copied tt header of a signoff run, and ss and ff headers of the same form) and a netlist of
`cells/clkbuf.spice` and `cells/delay.spice`. Every figure that the module printed before was the
same as in the `blocks` bench of the `.ci/run` of 0e49d7c, to the printed digits.

| Figure | tt | ss | ff |
|---|---|---|---|
| `delay_supply_ps_per_mv` | 0.993 | 1.363 | 0.666 |
| `delay_supply_max_ps_per_mv` (at code 127) | 1.201 | 1.607 | 0.806 |
| `clkbuf_supply_ps_per_mv` | 0.0095 | 0.0088 | 0.0092 |
| Slope at code 0 (ps/mV) | 0.768 | 1.096 | 0.503 |
| Slopes below and above vdd at code 64 (ps/mV) | 1.015, 0.971 | 1.392, 1.334 | 0.688, 0.645 |
| Clock path at code 64 and vdd (ps) | 1292.5 | 1732.1 | 964.9 |
| Change for 1 % of supply at code 64 (ps, and % of the path) | 17.9, 1.38 | 23.3, 1.35 | 12.6, 1.31 |
| CPU of the two supply decks (s) | 6.5 | 7.6 | 9.9 |
| CPU of the whole `delay.run` (s) | 83.3 | 82.2 | 122.7 |

The delay shortens as the supply rises at every code and corner. The delay line alone (from the
buffer's output) moves 17.7 ps per % at tt and code 64, against 19.8 ps before the current cut. The
buffer's share is about 1 % of the path's, likely because the buffer's trip point rises with its
supply while the source's swing stays put. Runs of the same decks with a 2 ps step bound gave 0.990, 1.365
and 0.660 ps/mV at code 64 and 1.201, 1.609 and 0.809 at the largest code, within 1 % of the figures
above. The buffer's share came to 0.0093, 0.0094 and 0.0065 ps/mV there, so the 10 ps step resolves
it to about 0.003 ps/mV only, which is below 0.5 % of the path's slope. An earlier run of the same
supply decks at ff, under another load, took 6.5 CPU s.

## Assumption in the budget

`model/budget.py` takes 18 mV peak of supply noise (1 % of vdd, the review's figure) on the clock
buffers and delay lines above the CDR's tracking bandwidth, as a sine, so 12.7 mV rms
(`SUPPLY_NOISE_RMS`). The same 18 mV is taken at every corner. The clock path's jitter is
`delay_supply_ps_per_mv` times that rms, printed as `budget_delay_supply_jitter_ps`, and it is added
in quadrature to the transmitter's 2 ps and the ring's jitter in `budget_jitter_ps`. We take the slope
at code 64 because the edge clocks sit there and the data clocks sat at codes 64, 63 and 65 in the
`.ci/run` of 0e49d7c. At code 127 the jitter would be 1.2 times larger.

Note that a sine is bounded (±17.9 ps at tt), while the budget adds it as Gaussian jitter of the same
rms. At 1e-12 that is pessimistic, because the Gaussian reaches about seven times its rms. The bench
has no figure for supply noise itself, so 18 mV stays an assumption until the clock supply is
simulated with the lane's load.

`benches/lane.py` passes `delay_supply_ps_per_mv` from the delay figures of the same `blocks` run to
`budget.run`, and a run without it stops with a `KeyError`. `budget.run` checks the slope before its
noise deck, and a missing, non-finite or negative slope fails there.

## Budget with the supply term

`budget.run` was not run here, because its noise deck and pulse responses take the whole front end.
The figures below are computed from the `blocks` bench of the `.ci/run` of 0e49d7c (its transmitter
and ring jitter) and the slopes above.

| Figure | tt | ss | ff |
|---|---|---|---|
| `budget_tx_jitter_ps` | 2 | 2 | 2 |
| `budget_ring_jitter_ps` | 1.108 | 1.276 | 0.977 |
| `budget_delay_supply_jitter_ps` | 12.64 | 17.35 | 8.48 |
| `budget_jitter_ps` before | 2.29 | 2.37 | 2.23 |
| `budget_jitter_ps` with the supply term | 12.84 | 17.51 | 8.77 |

## What moves with it

The jitter-tolerance estimate takes `budget_jitter_ps` as σt (`jtol_rj_rms_ps`), so row
`jitter_tolerance` (stretch, at least 0.3 UIpp) moves with it, and so do `jtol_ber_log10` and the
bathtub opening. We reran the estimate's search (`jtol.run`) with the harness built from 0e49d7c, on
the model parameters and at the σv of that run's `blocks` bench at each corner. With the old σt it
gave that run's figures exactly at every corner. With the new σt:

| Figure | tt | ss | ff |
|---|---|---|---|
| `jtol_1mhz_uipp`, old σt (UIpp) | 0.609 | 0.578 | 0.656 |
| `jtol_1mhz_uipp`, new σt (UIpp) | 0.438 | 0.344 | 0.547 |
| `jtol_ber_log10` there | −13.6 | −12.2 | −12.5 |
| Bathtub opening at 1e-12, old σt (UI from the crossing) | 0.076 to 0.836 | 0.096 to 0.828 | 0.048 to 0.862 |
| Bathtub opening at 1e-12, new σt (UI from the crossing) | 0.176 to 0.732 | 0.246 to 0.674 | 0.118 to 0.800 |
| Harness CPU of one search (s) | 10.6 | 10.9 | 10.7 |

The row is still met at every corner, at ss by 0.044 UIpp, under three search steps. The budget's
own error rate `budget_ber_log10` and the bathtub plot of `doc/plots/scan.py`, which reads
`budget_jitter_ps` from the `blocks` folder, move too, and neither holds a row. The model's own
transmitter jitter (2 ps in the parameter file) is not the budget's total and does not change, so the
lock, model-eye and scan rows are not moved by this. We did not recompute `budget_ber_log10`, because
the pulse responses that `budget.run` takes are not kept in the CI folder, and the model parameters'
pulses gave a peak-distortion eye 3 to 4 % taller than the CI's.
