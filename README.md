# RX lane, 2 GBd NRZ on SKY130

This is the receive half of a 2 GBd NRZ host link on SKY130 at 1.8 V (±5 %, −40 to 125 °C). It takes
the pad to 32-bit words at 62.5 MHz and recovers its own clock. Its front end is a shunt-feedback TIA
whose open-loop amplifier is compensated by an Rc1–Cc1 network, after "Techniques for Simultaneous
Optimization of Transimpedance Gain and Bandwidth for the Development of High-Speed, Low-Noise and
Area-Efficient Transimpedance Amplifier Designs" (M. B. Babar, McGill University, 2023), section 4.2.
Behind it sit two CTLE stages, eight quarter-rate StrongARM slicers (four data, four edge) with 8-bit
trim DACs and two 4:8 demuxes that share one divider, clocked by a four-stage ring through clock buffers
and 7-bit switched-load delays.

The logic (`rtl/`, SystemVerilog) packs the demux bits into words and trains the lane from reset: band
search and fine set against the reference, offset calibration with the front end muted, a bang-bang
CDR on the fine code, and PRBS7 to finish. A real-number model of the lane (`model/`, SystemVerilog) is
fitted at each corner from the block simulations of the same bench run, and the logic trains on it.
The transistor lane then runs at the codes that the logic found. The TIA and the slicer are drawn
(`layout/`), and every bench simulates their extractions, while the other blocks are still schematics
with estimated wire loads.
The logic goes through the kit's stock OpenROAD flow (`flow/`), and it holds the margin scan, which
the `lane` bench compares with the transistor eye. The jitter tolerance is estimated on the model.
Ports, registers, operating conditions and the results of every row are in the datasheet,
`doc/datasheet.md`.

## Block diagram

```
           200 fF                                       ┌─ slicer x4 (data) ─ demux 4:8 ─┐ dq[7:0]
 tx ─ channel ─ pad ─ tia ─ ctle ─ ctle ─ slicer input ─┤          divider, rst ─┐       ├─ logic ─ word[31:0], 62.5 MHz
                                                        └─ slicer x4 (edge) ─ demux 4:8 ─┘ eq[7:0]    │   ▲
 ring (band, fine) ─ clkbuf x8 ─┬─ delay x4 (code) ────── data-slicer clocks       clk250 ────────────┘   │ ref_clk
                                └─ delay x4 (code 64) ─── edge-slicer clocks        band, fine, trims, delay, ctle, mute, rst
 bias: 20 uA reference mirrored to the TIA, both CTLE stages, the ring and the eight slicer DACs
```

## Results

The tables of this section come from one run, `.ci/run` on a clean clone of commit ad34f2a
(2026-12-21, empty HOME, CI=true, 8 cores), which ran `signoff run` on the three configurations at
the three corners of the specification: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff
(1.89 V, −40 °C, low R and C). Later sections name their own runs. `signoff/tia.toml` and
`signoff/slicer.toml` ended SIGNOFF PASS. Every row of the specification was met at every corner,
and every planted fault was caught. `signoff/lane.toml` ended SIGNOFF OPEN, because its project rows
`slicer_resolution_margin` (section "Slicer layout") and `energy_target` (section "Power") are
missed and stand in `signoff/pending`. The run took 59.7 minutes and exited 0 (section "Running it").
Against the `.ci/run` of 072afc4, the CTLE stages and the delay lines draw about half their
current, the TIA's decks drive the pad through the transmitter's 50 Ω, and `blocks` measures the
open pad and the TIA's common mode.

`signoff/pending` holds the rows that gate nothing: the project's own rows and goals, the stretch
scan rows, and the findings of the design review that are not built yet (`doc/design_review.rst`
gives each its status). They stay open, with their best figures and the attempts made so far, and CI
prints them after every run.

Transistor figures are ngspice runs in which the TIA is its Magic extraction (capacitance only,
`signoff/tia.toml` below), the slicer is its Magic extraction with the DAC's parallel units merged
(section "Slicer layout"), and every other block is its schematic with estimated wire loads. Model
figures come from the real-number model fitted in the same bench run. signoff labels the lane's rows
"schematic", because most of its cells are. The transistor lane runs at the band, fine code and
trims that the logic found on the model, and at the CTLE and delay codes that the model chose. Its
runs are noiseless, so the PRBS rows show that 128 bits were decided correctly, not a bit error
rate. The datasheet (`doc/datasheet.md`) holds every row of the three configurations from the same
run.

| Row | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors, aggressors switching (bits compared) | extracted TIA and slicers | 0 (≥ 127) | 0 (128) | 0 (128) | 0 (128) |
| Eye height at the slicer input, best phase (mVppd) | extracted TIA and slicers | ≥ 50 | 189 | 224 | 190 |
| Eye width at the slicer input (UI) | extracted TIA and slicers | ≥ 0.40 | 0.91 | 0.91 | 0.91 |
| Eye height where the data clocks sample (mVppd, reported) | extracted TIA and slicers |  | 187 | 220 | 158 |
| Energy per bit, clock buffers included (pJ/bit) | extracted TIA and slicers | ≤ 40 | 16.3 |  |  |
| Return loss at the pad, 10 MHz to 1 GHz (dB) | extracted TIA and slicers | ≥ 10 | 16.3 | 12.6 | 15.3 |
| Front-end peaking at 1 GHz, least code (dB) | extracted TIA and slicers | ≤ 4 | 0.2 | 0.3 | 0.0 |
| Front-end peaking at 1 GHz, greatest code (dB) | extracted TIA and slicers | ≥ 14 | 20.7 | 21.2 | 19.7 |
| Ring, band 0 fine 0 (MHz) | schematic | ≤ 450 | 277 | 274 | 292 |
| Ring, band 15 fine 255 (MHz) | schematic | ≥ 550 | 746 | 710 | 821 |
| Least band overlap in the `ring` bench alone (MHz, project row) | schematic | ≥ 0 | 13.2 | 9.6 | 9.8 |
| Least band overlap, 450 to 550 MHz (MHz) | schematic | ≥ 0 | 13.2 | 9.6 | 9.8 |
| Delay reach before code 64 (UI) | schematic | ≥ 0.3 | 0.73 | 0.95 | 0.55 |
| Delay reach after code 64 (UI) | schematic | ≥ 0.3 | 0.75 | 0.98 | 0.55 |
| Largest delay step (UI) | schematic | ≤ 0.03125 | 0.012 | 0.016 | 0.009 |
| Slicer offset after trim, worst of 20 mismatch samples (mV) | extracted slicer | ≤ 15 | 3.3 | 3.3 | 2.1 |
| Slicer offset before trim, worst of 20 (mV, reported) | extracted slicer |  | 37.3 | 37.6 | 38.3 |
| Slicer resolution of ±10 mV at 1.12 V, `signoff/slicer.toml` (ps) | extracted slicer alone | ≤ 300 | 220.1 | 285.8 | 167.5 |
| The same against 15 % of margin (ps, project row `slicer_resolution_margin`) | extracted slicer | ≤ 255 | 220.1 | 285.8 (missed) | 167.5 |
| Lock from reset, worst of ±300 ppm and four reference phases (µs) | model | ≤ 60 | 38.5 | 38.3 | 36.0 |
| Model against transistors, eye height (%) | model | ≤ 20 | 15.2 | 4.9 | 4.1 |
| Model against transistors, eye width (%) | model | ≤ 20 | 0.1 | 0.0 | 1.2 |
| Logic bench, failed checks of 40 cases | model and RTL | 0 | 0 |  |  |
| Reset test, unknown bits of 5749 checked, every flop | RTL (Icarus) | 0 | 0 |  |  |
| Routed logic, worst setup slack at the slow and fast corners, clk250 at 270 MHz (ns) | routed logic | ≥ 0 | 0.173, 1.483 |  |  |
| Routed logic, worst hold slack at the slow and fast corners (ns) | routed logic | ≥ 0 | 0.261, 0.083 |  |  |
| Routed logic, route DRC and antenna violations | routed logic | 0 | 0, 0 |  |  |
| SJ tolerated at 1 MHz, estimate at 1e-12 (UIpp, stretch) | model | ≥ 0.3 | 0.58 | 0.56 | 0.59 |
| Margin scan against the transistor eye, height (trim steps, stretch) | model scan | ≤ 1 | 19.4 | 18.8 | 24.9 |
| Margin scan against the transistor eye, width (delay steps, stretch) | model scan | ≤ 1 | 8.4 | 8.4 | 12.4 |
| Highest clk250 in training (MHz, project row, flow times 270.3) | model | ≤ 270.27 | 251.7 | 262.6 | 252.5 |
| Ring start after reset release, power-up bench (ns, reported) | schematic |  | 2.74 | 2.79 | 2.57 |
| Energy per bit against the lane's goal (pJ/bit, project row `energy_target`) | extracted TIA and slicers | ≤ 12 | 16.3 (missed) |  |  |
| Delay start skew (ps, project row `delay_start_skew`) | schematic | ≤ 10 | 0.0 | 0.0 | 0.0 |
| Open pad, residual after 20 ns (dB, project row `open_pad_ring`) | extracted TIA, CTLE1 load | ≥ 60 | 86.6 | 81.9 | 92.0 |
| Open pad, ring-down, differential and common mode (ns, project rows `open_pad_ringdown_dm`, `_cm`) | extracted TIA, CTLE1 load | ≤ 0.9, ≤ 1.2 | 0.47, 0.72 | 0.56, 0.86 | 0.47, 0.56 |
| TIA common-mode input impedance, peak a side (Ω, project row `tia_zin_cm_peak`) | extracted TIA, CTLE1 load | ≤ 350 | 300 | 334 | 241 |

The planted faults in the same run: in `signoff/lane.toml`, `cdr_pd_swapped` fails `logic_bench` (32
failed checks), and `ring_fine_msb_halved` fails the project row `ring_bench_overlap` at ss and ff
(−0.55 and −0.07 MHz). That row reads the
bands' overlap from a `ring` bench that runs the ring's decks alone, so that the fault reruns about 3
CPU minutes of ngspice a corner instead of the whole `blocks` bench. The fault was first aimed at
`lock_time`, but the logic with its band search from band 4 locks on the folded DAC (note "Halved fine
MSB no longer fails the lock row"), and that blindness stands in `signoff/pending` as
`fine_fold_blind`. In `signoff/tia.toml`, `tia_rf_doubled`, planted in the drawing and the schematic
alike so that LVS still matches, fails `tia_return_loss` on the extracted TIA alone, and
`tia_missing_via` leaves out the via2 between the fop strap and the head of RFP, so that LVS fails
because fop splits into two nets. In `signoff/slicer.toml`, `slicer_missing_cross_via` leaves out
the via that lands ln on the gates of the right regeneration pair, and LVS fails on it.

Codes and training figures from the `blocks` bench of the same run (the last three rows from its `lane` bench):

| Figure | tt | ss | ff |
|---|---|---|---|
| CTLE codes chosen on the model (stage 1, stage 2) | 5, 0 | 0, 4 | 6, 2 |
| Data-clock delay code chosen on the model | 64 | 63 | 65 |
| Band and fine code at lock, worst run | 9, 107 | 9, 163 | 8, 101 |
| Trims at lock, data 0 to 3 and edge 0 to 3 | 0 0 0 0, 0 0 0 0 | 0 −1 0 0, −1 1 1 −1 | 0 0 0 0, 0 0 0 0 |
| Model eye at the chosen code (mVppd, UI) | 161, 0.92 | 214, 0.92 | 173, 0.93 |
| Transistor ring against the model's table at the trained codes (ppm, `lane`) | 410 | 408 | 339 |
| Edge clocks against the slicer-input crossings, worst (UI, `lane`) | −0.001 | −0.009 | +0.003 |
| Transmitter boundaries against the ring's edge clock 0, worst (ps, `lane`) | 0.30 | 0.31 | 0.36 |
| Slicer-input common mode during the compared words (V, `lane`) | 1.19 to 1.24 | 1.13 to 1.18 | 1.25 to 1.30 |

The training trace at tt (the worst of the eight runs, −300 ppm at a reference phase of 8 ns) is in
`doc/training_tt.png` (generated by `doc/plots/training.py`) and the slicer-input eye at tt in
`doc/eye_tt.png` (generated by `doc/plots/eye.py`), both drawn from the tt `lane` folder of this run.
The channel's loss and crosstalk are in `doc/channel.png` (generated by `channel/plot_channel.py`).
The noise and jitter budget of `model/budget.py` assumes the front-end noise of an ngspice `.noise`
run (1.2, 2.3 and 1.4 mV rms at the slicer input), 1 mV rms of slicer noise (its design limit, not
simulated), 2 ps rms of transmitter jitter and a ring jitter of 1.0 to 1.3 ps rms estimated after
Hajimiri, Limotyrakis and Lee, "Jitter and Phase Noise in Ring Oscillators" (IEEE JSSC, 1999). Its
peak-distortion eye of the fitted pulses is 111, 148 and 125 mVppd.

Block figures from the `blocks` bench of the same run. The TIA and slicer figures and the front-end
figures that include them come from the extracted TIA and slicer, and the rest from the schematics
(section "Slicer layout" sets the slicer's extraction beside its schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| TIA open-loop slowest pole, fitted (GHz) | 3.8 | 2.9 | 5.0 |
| TIA pole spreading factor eta (complex pair) | 0.41 | 0.47 | 0.36 |
| TIA open-loop zero, fitted (GHz) | 9.2 | 7.6 | 13.6 |
| TIA open-loop A0 (dB) | 4.3 | 3.6 | 5.3 |
| TIA closed-loop transimpedance (Ω, differential, over the transmitter's current into its 50 Ω) and bandwidth (GHz) | 95, 5.1 | 97, 4.0 | 93, 7.0 |
| TIA transimpedance shift for RF +20 % / −20 % (%) | +8.4 / −9.9 | +7.6 / −9.0 | +9.7 / −11.1 |
| TIA bandwidth shift for RF +20 % / −20 % (%) | −4.5 / +5.7 | −4.2 / +5.4 | −4.8 / +6.0 |
| TIA share of the front-end peaking (dB) | −0.4 | −0.6 | −0.2 |
| TIA current (mA) | 10.0 | 9.9 | 10.3 |
| Least vds − vdsat of the TIA and CTLE1 devices that must stay saturated, 31-bit run (mV) | 166 | 15 | 180 |
| Front-end common-mode rejection at 1 GHz (dB) | 13.6 | 13.5 | 13.9 |
| Front-end common-mode rejection, least from 10 MHz to 4 GHz (dB, at MHz) | 0.6 at 126 | 0.2 at 112 | 0.9 at 142 |
| TIA common-mode input impedance a side at 1 MHz and at its peak, open pads (Ω, peak at GHz) | 20.5, 300 at 3.0 | 24.6, 334 at 2.4 | 17.6, 241 at 4.0 |
| Open pad, ring-down to −20 dB after a 2 mA kick of 100 ps, differential and common mode (ns) | 0.47, 0.72 | 0.56, 0.86 | 0.47, 0.56 |
| Open pad, residual after 20 ns below the kick's peak, worse mode (dB) | 86.6 | 81.9 | 92.0 |
| CTLE current, one stage (mA) | 1.67 | 1.71 | 1.65 |
| Delay line current at a 500 MHz clock, code 64 (µA) | 347 | 359 | 335 |
| Delay start skew, two lines whose clocks start high and low (ps) | 0.0 | 0.0 | 0.0 |
| Slicer resolution of ±10 mV at 1.2 V of common mode (ps) | 217 | 282 | 165 |
| Slicer trim step (mV) and reach (mV) | 2.6, +249 / −251 | 2.9, +315 / −316 | 2.2, +222 / −223 |
| Slicer hysteresis (mV) | 0.12 | 0.54 | 0.055 |
| Slicer kickback (mV) | 2.4 | 2.4 | 2.1 |
| Slicer clock pin (fF) | 17.0 | 16.9 | 17.1 |
| Clock buffer duty, worst of eight (%) | 50.8 | 49.8 | 51.3 |
| Worst phase error between the eight clock-buffer outputs, four periods after the start (°) | 0.83 | 1.13 | 0.71 |
| Slowest delay node at code 127 (ps) | 147 | 221 | 113 |
| Fine DAC step, worst measured band (ppm) | 383 | 396 | 391 |
| Demux edge bits outside their data word, both divider start states | 0 | 0 | 0 |

The TIA's small-signal decks now drive each pad through the transmitter's 50 Ω to VTT (a Norton
source), as the lane does, instead of a bare current source. In scratch runs of bd0ba26 on the cells
of 072afc4, against that run's `blocks` bench, the transimpedance, now the output over the transmitter's current, fell from 178, 202 and 157 Ω to 95,
97 and 93 Ω, the TIA's bandwidth went from 5.0, 4.1 and 6.5 GHz to 4.6, 3.6 and 6.2 GHz on the old
CTLE load (5.1, 4.0 and 7.0 GHz with the lighter CTLE of this run), and the transimpedance's shift
for RF ±20 % fell from about ±17 % to +8 / −10 %, because the 50 Ω takes part of the current. The
return loss moved by less than 0.3 dB.

Against the first lane (`.ci/run` of commit 1e41619), the ring, delay and demux are now written by
hand, and these figures moved:
- Ring: band 0 fine 0 went from 306, 305 and 323 MHz to 301, 301 and 318 MHz, band 15 fine 255 from
  821, 787 and 907 MHz to 809, 778 and 893 MHz, and the least overlap from 12.1, 10.3 and 11.2 MHz to
  11.8, 10.4 and 10.9 MHz. The netlist's devices are the same. The ring bench now carries the lane's
  clock load and takes its reference through the bias cell, which accounts for the move.
- Delay: the cell was redesigned for its seventh bit, so its reach and steps changed as the table shows
  (the largest step went from 0.026 to 0.029 UI to 0.010 to 0.020 UI).
- Demux: one divider now serves both demuxes, and its supply current rose from 174 to 216 µA at tt
  with the 50 fF load on its `clk250` pin.

Against the release run of 118ca23, the ring's start switches (note "Ring start input") load p0 and
p4 only, and these figures moved: band 0 fine 0 from 299.7, 298.3 and 313.3 MHz to 296.7, 295.0 and
310.5 MHz, band 15 fine 255 from 806.8, 772.3 and 880.6 MHz to 798.8, 764.0 and 872.7 MHz, the least
overlap from 11.8, 10.5 and 10.5 MHz to 11.7, 10.4 and 10.5 MHz, and the worst phase error between
the eight clock-buffer outputs from 0.3, 0.6 and 0.2° to 1.9, 2.5 and 1.7°. The trained codes moved
with the table (ff from band 6, fine 210 to band 7, fine 67), and the new logic calibrates the trims
to a rounded vote, so most trims at lock are now 0.

Against the `.ci/run` of 77d94d9, every ring phase now carries the same start-switch load (section
"Recovery and start-up"), and these figures moved: band 0 fine 0 from 296.7, 295.0 and 310.5 MHz to
277.2, 274.1 and 292.2 MHz, band 15 fine 255 from 798.8, 764.0 and 872.7 MHz to 746.0, 709.9 and
820.7 MHz, the least overlap from 11.7, 10.4 and 10.5 MHz to 13.2, 9.6 and 9.8 MHz, and the ring's
current from 0.95 to 1.0 mA, because 500 MHz now lies one band higher. The trained codes moved with
the table (tt from band 8, fine 85 to band 9, fine 107).

Known shortfalls against the plan's block targets, none of them a row:
- The TIA's Rc1–Cc1 network gives the open-loop amplifier a complex pole pair, but its fitted zero lies
  at 7.6 to 14 GHz on the extracted layout rather than near 1/(Cin·RF), because the network bridges
  the follower and not the pair. A third attempt found no values that move it, and the thesis's bridge
  across the pair moves it only at the cost of the complex pair (note "TIA zero, third attempt"). So
  RF still sets the bandwidth, which moves by 5 to 7 % for a 20 % step of RF. Rc1 was then chosen on
  the extraction (1.2 µm, about 390 Ω), the shortest that keeps the pair complex at every corner, and
  the slowest pole at ss is now 2.8 GHz against the 2.5 GHz target.
- The ring's reference now falls with temperature, so that at tt and 1.8 V a lane locked anywhere from
  −40 to 125 °C keeps its band over the whole range with at least 0.66 % of fine range to spare (note
  "Ring fine range against temperature"). The supply coefficient (+3.1 % and −3.4 % for ±5 %) and the
  lock rows at ss and ff are not covered yet, and the case stands in `signoff/pending` as
  `fine_range_drift`.
- The eye is tallest about 0.2 UI after the crossing, where the aggressors' edges are farthest, while
  the delay code the model picks keeps the data clocks near mid-UI at ff, so the height where the data
  clocks sample is 158 mVppd against 190 at best there.
- The pulse responses are fitted by AC analysis and scaled to an isolated-bit transient, because the
  front end is not linear over a long run (note "Large-signal gain of the pulse responses").
- The delay cells draw 0.34 to 0.36 mA each against the 0.25 mA budget (section "Power").
- The lane spends 16.3 pJ/bit at tt against the goal of 12 (project row `energy_target`, section "Power").
- The drawn slicer decides ±10 mV in 285.8 ps at ss, 4.7 % inside the 300 ps of its row, against
  the 15 % it was sized for on the schematic (project row `slicer_resolution_margin`, section
  "Slicer layout"), and its clock pin is 17 fF against 10 fF on the schematic.
- The transistor lane's compared pass took 7.0 to 10.7 CPU seconds a bit without device bypass on a
  busy machine, the most at ff, so `.ci/run` took 59.7 minutes on 8 cores, just inside the
  project's limit of 60 and twice its aim of 30 (bench by bench under "Running it").

## Power

The lane spends 16.3 pJ/bit at tt in the `.ci/run` of ad34f2a (18.2 mA from 1.8 V), against 21.1
pJ/bit in the `.ci/run` of 072afc4. The table gives each block's current from its own deck in the
`blocks` bench of the same run. The blocks' sum is 0.7 mA above the lane's measured total, because
each deck runs its block with its own loads and clock.

| Block | Count | Current each at tt (mA) | Total (mA) |
|---|---|---|---|
| TIA | 1 | 10.05 | 10.05 |
| CTLE stage | 2 | 1.67 | 3.33 |
| Delay line, 500 MHz clock, code 64 | 8 | 0.347 | 2.78 |
| Ring | 1 | 1.01 | 1.01 |
| Slicer, 500 MHz clock | 8 | 0.112 | 0.90 |
| Demux, data and edge | 2 | 0.216, 0.135 | 0.35 |
| Bias, 14 mirror branches of 20 µA (computed, no deck) | 1 | 0.28 | 0.28 |
| Clock buffer | 8 | 0.020 | 0.16 |
| Sum of the blocks | | | 18.9 |
| Lane, measured (`energy_pj_per_bit`) | | | 18.2 |

The cuts and what each cost are recorded in notes:

- Both CTLE stages run at half width and current with twice the load (note "CTLE at half width and
  current"), 3.2 mA less. The front end's bandwidth to the slicers fell by about 0.7 GHz at the least
  codes, the TIA's slowest poles are less damped with the lighter load (η 0.41 / 0.47 / 0.36 against
  0.25 / 0.37 / 0.21), the front end's noise at ss rose from 1.3 to 2.3 mV rms, and the common-mode
  input impedance's peak rose from 294 to 334 Ω at ss, inside its row of 350 Ω. The open pad rings
  down as fast as before (0.86 ns at ss against 0.87).
- The delay lines draw 0.35 mA instead of 0.61 mA (note "Delay: edge clocks skewed by the start
  state of the series units"), 2.1 mA less. Their reach after code 64 at ff is 0.55 UI, still above
  half the widest eye, and the duty at the end codes spreads to 39 to 64 % at ss. A first cut to
  0.31 mA with two MIM squares in series left the middle of each unit floating, and the four edge
  clocks came out ±0.044 UI apart in a lane run, so that cell was replaced.
- The TIA's follower sinks were not cut (note "TIA follower sinks in a long run"). In the 31-bit run
  with the pad's common mode 50 mV off VTT the followers keep only 0.17 to 0.65 mA, so F9 is open
  on the drawn TIA (pending `follower_long_run`).
- The ring's stages were not halved, because the ring moves to a regulated supply next. The TIA's
  10 mA is now 55 % of the lane, so the goal of 12 pJ/bit needs the TIA cut, which needs the pad
  common mode servoed first.

The routed logic spends 15.8 mW at tt from the activity of a locked lane, which is 7.9 pJ/bit at 2
Gb/s beside the analog lane (section "Logic flow").

## Recovery and start-up

The lane recovers by itself from what a board does to it. The logic's behaviour is described in
`doc/logic.md` (sections "Training", "Loss of lock" and "Fine code near a rail"), and each case below
is a case of the logic bench on the model, all passed in the `.ci/run` of 996cd28.

- A host restart during a frequency count can no longer merge two counts. Every request clears the
  counter and is answered by one tagged count, and a second request restarts the window. Cases
  `restart_band` and `restart_fine` restart during the band search and the fine set, and `restart_high`
  and `restart_low` with the target high and low in its band. Each ends at the band and fine code of
  a clean start. Case `restart_window_end` writes 17 restarts 0 to 16 reference cycles after a
  count has 8 cycles left, so that some answers cross the new request, and checks every count the
  search takes against the codes at which it was counted.
- A failed lock window in LOCKED goes to a LOS state that alternates a relock on the held codes with
  a new training, on a timer, until the lane locks, with no host write, and counts the loss in
  EVENTS (register 31). Case `signal_loss` silences the transmitter for 100 µs with the model's noise
  on at calibrated trims and ends locked with the words aligned. LOS can't yet tell a lost signal
  from a lost lock. The amplitude detect that would tell them apart comes with the monitor slicer,
  which is not built (`monitor_slicer` in `signoff/pending`).
- A relock after the ring has moved beyond the CDR's pull (0.1 to 0.2 % on the model) used to reach
  LOCKED with every word wrong, because a slipping bang-bang loop keeps its votes balanced and its
  edges clean (note "False lock on a relock after the ring has moved"). Every lock that skips the
  PRBS step now passes a frequency check, one count of clk250 over 512 reference cycles that must lie
  within 4 of 4096 at the 1024-cycle scale, and LOCKED runs the same count back to back as a loss
  detector. Cases `loss_ring_step` (the ring 6 % faster during a 3 µs silence) and `loss_ring_slow`
  (20 % slower) lock again only through a new training, and `locked_ring_step` steps the ring by 6 %
  with the data on and must lose lock and train again.
- The band never changes while locked. A fine code within 8 codes of a rail while locked sets STATUS
  bit 7 and error code 10 and retrains, and `locked` returns only with the edge word aligned (case
  `fine_drift`, a ring drift of 30 ppm/µs on the model).
- Band, fine, trims, delay, CTLE and mute each leave the logic from a register of its own with an
  asynchronous reset, so no combinational path drives a DAC. The sequencer decodes which of them
  the CDR owns from its own state names, so a renumbered state can't move the fine code's source.
- The band search climbs from band 4, below the target at every corner, so `clk250` never goes far
  above its lock point. The flow times `clk250` at 270.3 MHz (3.70 ns) instead of 250 MHz. The highest
  `clk250` that training reached was 251.7, 262.6 and 252.5 MHz at tt, ss and ff (`training_clk250_max_mhz`,
  project row `training_clk250_max`, same run), and the flow bench of the same run met every flow
  row at 3.70 ns.
- The ring has a start input on the logic's reset, which holds stage 0's input pair at a full
  differential state (note "Ring start input"). No deck holds a ring node with `.ic`. The power-up
  bench of `blocks` ramps the supply from 0 in 100 ns with no `.ic` anywhere and releases reset 32 ns
  later, and the ring swings fully 2.74, 2.79 and 2.57 ns after the release at tt, ss and ff (`ring_start_ns`,
  same run). The lane decks start from their own operating point with reset asserted and release it
  at 2 ns.
- Every ring phase now carries one nfet as the start switch on p0 and one pfet as the one on p4, the
  fourteen copies held off, so that the start load is the same on all eight. The worst phase error
  between the clock-buffer outputs, read four periods after the start's release as the `ring` bench
  does, fell from 1.91, 2.50 and 1.69° to 0.81, 1.14 and 0.75° at tt, ss and ff (`ring_phase_error_deg`,
  same run), and what is left is the start's own transient. Read 16 periods later in a scratch run
  of the same lane-load deck at the same codes, it was 0.85, 1.06 and 0.76° before and 0.002, 0.004
  and 0.001° after. The added drain capacitance slowed the ring by about 6.6 % at every code, so 500
  MHz now lies one band higher.
- Scratch copies, each run through the whole logic bench once, show that the cases see their parts.
  On commit d56dab2, with the LOS state never retrying, `signal_loss`, `data_stop` and `data_gap`
  failed, and with the rail check removed, `fine_drift` failed (the lane left LOCKED on a lost lock,
  code 6, with no rail retrain). On the logic before the frequency check, with LOS reduced to
  relocks, `loss_ring_slow` failed after 8 relocks, and with the tag check taken out of `freq_acq`,
  `restart_window_end` failed on 6 counts taken from the windows of earlier codes. With the check
  passing straight to LOCKED, `loss_ring_step` and `locked_ring_step` failed, and with the loss on
  a bad count in LOCKED removed as well, `locked_ring_step` stayed locked for 100 µs on counts of
  4332 to 4342. None of the copies is kept as a planted fault.
- The logic bench asserts the 60 µs lock limit in its lock cases, drives every error code of the
  sequencer (1 to 11) in some case, and calibrates eight unequal offsets of up to ±40 mV to within one
  trim step (`offset_spread`).

## Jitter tolerance

The `blocks` bench estimates the sinusoidal-jitter (SJ) tolerance at 1 MHz on the model at every
corner, for the stretch row `jitter_tolerance`. Given `+sj_uipp` and `+sj_mhz`, the transmitter model
phase-modulates every bit boundary, the victim's and both neighbours', as a jittered transmit clock
would. Without them it is unchanged bit for bit. The harness `tb/jtol.sv` trains the logic from reset
on the fitted model as `tb/train.sv` does and starts the SJ at zero phase once the lane is locked. We
start it there because the row is about the tracking gear, and a lane that failed to acquire under SJ
would be charged to the tracking loop. After one SJ period to settle, four periods are recorded:
- the earliest and latest edge-clock phase against the modulated crossings, once a UI,
- the bit errors of the PRBS7 checker in `rx_logic` over the words of those periods,
- whether the lane stayed locked.

We turn the tracking error into an error rate with a statistical bathtub of the fitted pulses. At
every sampling phase across the UI (a 0.002 UI grid), the ISI of random data on the victim and both
aggressors is taken as a distribution and combined with Gaussian noise σv. The result is then
averaged over Gaussian sampling jitter σt. The data clocks sample 0.5 UI plus
(delay(code) − delay(64)) after the crossing, moved by the tracking error. A run's rate is the bathtub
at its earliest or at its latest sample, whichever is higher. An amplitude passes when both runs
(+300 and −300 ppm, reference phase 0) hold lock, count no bit errors and stay at or below 1e-12. The
search tries 0 and 2 UIpp and then bisects seven times, so it takes 18 harness runs and resolves
0.016 UIpp. It reports the largest amplitude that passed below the smallest that failed.

The noise and jitter are those of `model/budget.py`. σv is the front-end noise of the `.noise` run
and 1 mV rms of slicer noise, and σt is the 2 ps rms transmitter jitter and the ring jitter over
100 ns, each pair added in quadrature. The model's own transmitter and slicers carry their 2 ps and
1 mV in the harness runs, but its ring has no jitter.

| Figure | tt | ss | ff |
|---|---|---|---|
| SJ tolerated at 1 MHz (UIpp, limit ≥ 0.3) | 0.58 | 0.56 | 0.59 |
| Estimated error rate there (log10) | −20.4 | −13.7 | −27.5 |
| Tracking error there, earliest and latest (UI) | −0.396, +0.298 | −0.382, +0.302 | −0.409, +0.319 |
| Data-clock phase from the crossing (UI) | 0.500 | 0.485 | 0.509 |
| Bathtub opening at 1e-12 (UI from the crossing) | 0.074 to 0.836 | 0.096 to 0.828 | 0.048 to 0.862 |
| σv and σt (mV rms, ps rms) | 1.59, 2.29 | 2.48, 2.37 | 1.69, 2.23 |
| Bits checked at the tolerated amplitude, errors | 16032, 0 | 16032, 0 | 16032, 0 |

The figures come from the `blocks` bench of the `.ci/run` of ad34f2a at each corner, with the
integrator's fraction dithered onto the fine LSB and the frequency check running in LOCKED. The
search took 27 to 30 CPU seconds a corner in earlier runs, of which about 4 s is the bathtub.

The early excursions are the larger at every corner, because without SJ the edge-clock phase already
spans a range centred 0.02 to 0.05 UI early of the crossings. At 0.5 UIpp the SJ's steepest slope is π
× 0.5 × 1 MHz, or about 790 ppm of the bit rate, against about 390 ppm for one fine code of the
proportional path. This is consistent with the tracking error growing quickly above 0.5 UIpp. Note
that the extremes over four periods are not strictly monotonic in amplitude (at ff, in a run on the
parameters of commit c06bda1, −0.416 UI at 0.531 UIpp and −0.408 UI at 0.5625 UIpp), so the figure should be read to about two search steps.

## Margin scan

The margin scan runs in the logic after lock (`rtl/margin_scan.sv`). It moves the four data-slicer
trims together away from their calibrated values for voltage, and the data-clock delay code away from
the trained code for time. At each point it counts the errors over a fixed number of words against a
PRBS reference synchronised beforehand. The errors are sorted by the slicer's previous decision, and
each edge is the mean of the two classes, so that the slicer's hysteresis drops out. The scan reports
the last error-free point on each side of the trained point, and a mean edge can be a half step.

We take the scan's eye to reach half a step beyond each last error-free point:
- height = `scan_trim_high` − `scan_trim_low` + 1 trim steps,
- width = `scan_delay_late` − `scan_delay_early` + 1 delay steps.

The `lane` bench (`benches/rxbench/scan.py`) runs the training harness once more with `+scan=1`, on
the corner's fitted model and at the CTLE and delay codes chosen on the model. It repeats the worst
of the eight training cases, because the transistor lane runs at that case's band, fine code and
trims, and it fails unless the harness trains to those same codes again. The two stretch rows then
compare the scan's eye with the transistor eye of the same lane run, in the scan's own steps:

| Figure | Definition |
|---|---|
| `scan_height_error_steps` | \|height − `eye_height_at_sample_mv` / trim step\| |
| `scan_width_error_steps` | \|width − `eye_width_ui` / mean delay step\| |

The trim step is `slicer_trim_step_v` of the model parameters. The mean delay step is taken from
their `delay_s` table over the codes from the early to the late first failing code, in UIs of `ui_s`.
The transistor height is read where the data clocks sample, because the scan holds the trained delay
code while it moves the trims. The bench also prints the scan's own figures (`scan_height_steps`,
`scan_width_steps`, `scan_height_mv`, `scan_width_ui`, the four edges and both classes of each trim
edge) and the transistor eye in the same steps (`scan_transistor_height_steps`,
`scan_transistor_width_steps`), so that both sides can be read. A scan that fails leaves the two rows
without figures, so they fail, while the other rows of the lane are still judged.

Note that the scan counts errors over thousands of words with the model's slicer noise, while the
transistor eye is the inner eye of 128 noiseless bits. The scan's eye is therefore expected to be the
smaller of the two.

| Figure | tt | ss | ff |
|---|---|---|---|
| Scan height against the transistor eye (trim steps, row `scan_height`, ≤ 1) | 19.4 | 18.8 | 24.9 |
| Scan width against the transistor eye (delay steps, row `scan_width`, ≤ 1) | 8.4 | 8.4 | 12.4 |
| Scan height (trim steps, mVppd) | 58, 140 | 61, 168 | 48, 104 |
| Scan width (delay steps, UI) | 69, 0.81 | 51, 0.78 | 93, 0.81 |
| Transistor eye in the same steps (trim steps, delay steps) | 77.4, 77.4 | 79.8, 59.4 | 72.9, 105.4 |
| Trim edges, high and low (steps) | +28, −29 | +30.5, −29.5 | +23.5, −23.5 |
| Trim edges after a 0 and after a 1 (steps) | +26 / +30, −30 / −28 | +29 / +32, −31 / −28 | +21 / +26, −25 / −22 |
| Delay edges, early and late (codes from the trained code, in brackets) | −35, +33 (64) | −25, +25 (63) | −48, +44 (65) |
| Trim step (mV) and mean delay step (UI) | 2.41, 0.0117 | 2.75, 0.0153 | 2.17, 0.0087 |

The figures come from the `lane` bench of the `.ci/run` of ad34f2a at each corner, at 256 words a
point.

Both rows miss by far at every corner, and they are stretch rows that stay in `signoff/pending`. At
tt, most of the height difference is the model's own, whose eye over the 127 bits of its choice
pattern is 158 mVppd at the trained delay code against 187 on transistors where the data clocks
sample. On a copy of the typical parameters with the victim pulse scaled by that ratio, the scan's
height came within 2.5 trim steps of the transistor eye, while its width did not move. The model's
noise takes about 2 trim steps (note "Margin scan against the transistor eye", which records the
three attempts).

### Plots

`make scan-plots RUN=FOLDER` draws two plots from the model of an earlier lane or blocks run at tt
(`doc/plots/scan.py`). The scan grid (`doc/scan_grid_tt.png`) is the error count over trim offset and
delay code that the harness writes with `+scan_grid`, every `GRID_TRIM_STEP` trim steps and every
`GRID_DELAY_STEP` codes (4 and 4 by default, 2016 points of 256 words, 5.4 minutes on one core).

![Margin-scan grid of the model at tt](doc/scan_grid_tt.png)

Both committed plots were drawn by `doc/plots/scan.py` with grid steps of 4 and 4 from the model of
the tt `lane` folder of the `.ci/run` of ad34f2a (see Results), with the noise budget of the tt
`blocks` folder of the same run (`make scan-plots`). That run's scan walk gave +28 and −29 trim
steps and −35 and +33 delay codes, 0 errors in 128 transistor bits and a transistor eye of 189 mVppd
and 0.91 UI. The dashed box is the scan's eye (half a step beyond each mean edge), and
the cross is the trained point.

The bathtub (`doc/bathtub_tt.png`) is the estimated bit error rate against the sampling phase. At each
phase, the error rate is the mean over the bits of the chance that noise and jitter put the sample on
the wrong side of a zero threshold. It assumes:
- the model's slicer input for the 127 bits of the choice pattern (PRBS7, both aggressors on PRBS31)
  at the chosen CTLE codes, so that the intersymbol interference is only what that pattern holds and
  not the worst case of the peak-distortion eye of `model/budget.py`,
- Gaussian noise at the slicer input (`budget_noise_mv`, the front end's `.noise` run and 1 mV of
  slicer noise) and Gaussian sampling jitter (`budget_jitter_ps`, the transmitter and the ring), both
  taken from the budget of the same run, independent of each other and of the data,
- jitter integrated over ±8 sigma on a grid of a tenth of a sigma, not linearised about the sample,
  so that a sample moved across a bit boundary is read in the neighbouring bit.

![Bathtub of the model at tt](doc/bathtub_tt.png)

The model chose CTLE codes 6 and 0 and delay code 64 in that run, and its budget gave 1.46 mV and
2.29 ps rms. The rate stays below 1e-12 over 0.83 UI, and at the phase where the data clocks sample
(0.46 UI) it lies far below the plot's floor of 1e-24.

### Transistor lane at the scan's edges

`make scan-edges RUN=FOLDER [JOBS=2]` reuses the model parameters and lock codes of an earlier lane
run at tt (`benches/scan_edges.py`, where `--points` runs some of the points alone). It repeats the
scan on that model, then runs the transistor lane (`lanerun.run`) at six points and writes the bit
errors of each into `build/scan_edges/results.csv`. Only the data-slicer trims move, and the edge
slicers keep their calibrated trims. Because the transistor lane decides both previous-decision
classes at once, the trim points are taken at the nearer class edge on each side, which neither class
failed, and one step beyond it. The harness prints the delay edges only as the mean of their classes,
so a half step is rounded toward the trained code. Each point takes about 50 minutes on one core, and
a point that fails to run is recorded with its error.

All six points at tt were run on the tt `lane` folder of the release run of 118ca23 (trained delay
code 65, calibrated data trims −1 −1 0 −1), in two calls of `benches/scan_edges.py` with `--points`:
the two passing trim points during the CI run of b7690df, two at a time and niced, and the other four
right after it, four at a time. The scan on the model found the same edges in both calls as in the
release run (+31.5 and −29.5 trim steps, −31 and +30 delay codes).

| Point | Data trims from calibrated | Delay code | Model | Bit errors (bits compared) | Transistor eye where the data clocks sample (mVppd) |
|---|---|---|---|---|---|
| `trim_high_pass` | +29 | 65 | error-free | 0 (128) | 189 |
| `trim_high_fail` | +30 | 65 | errors | 0 (128) | 189 |
| `trim_low_pass` | −28 | 65 | error-free | 0 (128) | 189 |
| `trim_low_fail` | −29 | 65 | errors | 0 (128) | 189 |
| `delay_early_fail` | 0 | 33 | errors | 0 (128) | 42 |
| `delay_late_fail` | 0 | 96 | errors | 4 (128) | 58 |

Every point ran to its end. The four trim points sit 29 or 30 steps (64 to 66 mV) from the calibrated
thresholds, well inside the transistor eye of 189 mVppd (85 trim steps), so none of them failed on
transistors, while the model found errors one step beyond its edges. In time, the data clocks at
code 33 sampled 0.09 UI after the crossing and still decided every bit, and at code 96 they sampled
0.89 UI after it and made 4 errors. So the transistor lane fails first on the late side, where the
scan's late edge lies (code 95), and the scan's early edge (code 34) lies inside the transistor eye.
This agrees with the misses of `scan_height` and `scan_width`. The eye of the slicer input at the
sampling phase was still 58 mVppd at code 96, and what decided those 4 bits wrongly was not examined
here. Note that the transistor lane
compares 128 noiseless bits, so it can pass at a point where the model found a rare error.

## TIA layout

The TIA is drawn by `layout/tia.py`, a klayout.db script that `make layout` runs into
`build/layout/tia.gds`, and `layout/plot.py` draws `doc/tia_layout.png` from that GDS (the committed
picture is a copy of `build/layout/tia.png`). Every device is drawn from the kit's layers and rules,
with the sizes of `cells/tia.spice` in one table at the top of the script, because the kit's KLayout
PCells need gdsfactory.

![TIA layout](doc/tia_layout.png)

`signoff run signoff/tia.toml` in the `.ci/run` of 21b3cce (see Results) found no DRC
violation in the kit's KLayout deck or in Magic's full rules and an LVS match of 22 devices and 7
ports in netgen. The extracted TIA alone, with its 200 fF pad loads and a CTLE input as its load
(`tia_ac`, row `tia_return_loss`, at least 10 dB), gave 15.4, 11.7 and 15.4 dB of return loss at tt,
ss and ff. Both of its faults were caught, and that configuration ended SIGNOFF PASS.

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

## Slicer layout

The slicer is drawn by `layout/slicer.py` into `build/layout/slicer.gds`, on the kit-level primitives
of `layout/sky130_draw.py` that `layout/tia.py` now imports too, with the sizes of
`cells/slicer.spice` in one table at its top. `doc/slicer_layout.png` is a copy of
`build/layout/slicer.png`.

![Slicer layout](doc/slicer_layout.png)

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

Magic keeps each of the DAC's 1346 drawn units as a device of its own, 1553 transistors in all, and
eight such slicers did not fit a lane deck in memory (note "Slicer extraction with its DAC units
apart"). `make extract` therefore takes signoff's extraction of the GDS and merges every set of
parallel transistors into one `m=` device with `layout/merge_units.py` (78 transistors), keeping
every capacitor, and both `signoff/slicer.toml` and `signoff/lane.toml` simulate that netlist as the
slicer's `extracted` one, which signoff matches against the schematic. Every bench that holds a
slicer (`lane`, `blocks`, `ring` and `offset`, whose mismatch samples run on it) simulates it.

The table sets the extraction of that run beside the schematic at the same sizes with 3 fF wire
estimates on ln, lp, dp and dn, as it was sized before drawing. The schematic figures come from
`signoff sim signoff/lane.toml` of the `blocks`, `offset` and `lane` benches at each corner, on a
scratch copy of 5072c9d, whose decks are those of 996cd28, in which the slicer cell has no `layout`
or `extracted` and carries those four estimates. Those runs were made after the CI run, the three
schematic lanes side by side with the offset samples on an otherwise idle machine, while CI's lanes
shared it with `blocks`, `offset` and the flow, so their CPU figures compare only roughly. Both
offset runs draw 20 samples at the same seed, but the extraction holds its devices in another order
and number, so the seed gives each device another draw: the mean magnitude before trim was 13.3, 13.3
and 16.4 mV on the schematic and 15.8, 16.0 and 16.2 mV on the extraction, and the trim took every
sample of both to within 3.6 mV.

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

## Logic flow

`flow/run.sh` (`make flow`) takes `rx_logic` through the kit's stock OpenROAD-flow-scripts for
sky130hd at `$FLOW_HOME`, with its work and results in `build/flow/`, and then times the routed
layout in one OpenROAD session a Liberty corner (`flow/sta.tcl`) on the final database and the flow's
SPEF. `benches/flow.py` runs the script and reads every figure from those reports. Synthesis reads
every `rtl/*.sv` with Yosys's `read_slang`.

- The flow repairs at two corners, slow (`ss_100C_1v60`) and fast (`ff_n40C_1v95`), which lie
  outside the lane's own ss and ff supplies of 1.71 and 1.89 V. Area and power come from a third
  session at `tt_025C_1v80`. Power is reported twice there: with OpenSTA's default switching activity,
  and from the activity of a locked lane, the logic bench's case `relock_step` (nominal reference,
  transmitter 300 ppm fast, PRBS7) from 38.5 to 42.5 µs, recorded by `make activity`, replayed on the
  routed netlist in Icarus (`tb/replay_tb.sv`, every registered output checked against the record)
  and read with `read_vcd` (note "Default switching activity of the flow").
- After the tree is built, `flow/post_cts.tcl` reads the SDC again, so that the port budgets count
  from the registers' mean clock arrival, and repairs setup and then hold there. The setup repair
  leaves out the crossing from clk250 into the word domain, which a session with both corners
  mistimes, and the repair after global routing is skipped for the same reason (note "Word-clock
  crossing at the slow corner").
- The sign-off sessions load one corner each, because with both corners in one session the word
  clock takes the fast corner's latency up to its divider.
- The flow stops at the stock final report, which writes the database, netlist and SPEF that the
  replay and the sign-off read. The GDS merge, the IR drop of the rails and the final images are
  left out, because nothing reads them, and idle OpenMP threads sleep instead of spinning (note
  "CPU time of the logic flow").
- `flow/run.sh` ends with the wall time of its stages and the wall and CPU time of every flow step,
  which it also writes to `step_times.txt` in the work folder. `benches/flow.py` takes the work
  folder as an optional argument, `build/flow` by default.

| Clock | Defined on | Timed at | In lock |
|---|---|---|---|
| `clk250` | port `clk250`, from the data demux | 270.3 MHz (3.70 ns) | 250 MHz |
| `word_clk` | `demux_words.word_clock_gate/X`, clk250 divided by 4 | 67.6 MHz | 62.5 MHz |
| `ref_clk` | port `ref_clk`, asynchronous to both | 62.5 MHz | 62.5 MHz |

clk250 is timed above its lock point, because the band search counts the band above the target
before it settles and may take clk250 up to 270 MHz (`doc/logic.md`, "Clock range"). The flow bench
at 3.70 ns met every flow row with 0.173 ns of setup slack at the slow corner in the `.ci/run` of
996cd28 (`doc/logic.md`, "Flow").

The SDC (`flow/rx_logic.sdc`) derates every delay by 5 % early and late and adds 100 ps of setup and
50 ps of hold uncertainty. The demux bytes (`dq`, `eq`) arrive 0.3 to 1.5 ns after clk250, the host
bus 0.5 to 4 ns after word_clk, and `word`, `bus_rdata`, `locked` and the lane's codes leave with
4 ns of output delay on word_clk (`demux_rst` on ref_clk). Ports are driven by `buf_4` and loaded
with 10 fF. The crossing from clk250 into the word domain is a multicycle path of two clk250 cycles,
and `rst_n` has an 8 ns bound and no hold check.

The figures below come from the `flow` bench of the `.ci/run` of ad34f2a (see Results), with
`clk250` timed at 3.70 ns, and every timing figure is the same as in the `.ci/run` of 996cd28. In
ad34f2a it took 27.2 minutes of wall time and 56.0 CPU minutes on a busy machine. In 996cd28 it took
13.2 minutes of wall time and 33.8 CPU minutes beside the lanes,
against the bench's limit of 45 minutes, with the detailed route on four threads (`ROUTE_CORES`),
which took 7.3 of those minutes and 25.6 of the CPU minutes. Global placement keeps two threads,
because its result may depend on the count. The flow started 18 minutes into the spec group, when
the offset samples had ended.

| Figure | Value | Row |
|---|---|---|
| Setup slack, slow (ns) | 0.173 | ≥ 0 |
| Hold slack, slow (ns) | 0.261 | ≥ 0 |
| Setup slack, fast (ns) | 1.483 | ≥ 0 |
| Hold slack, fast (ns) | 0.083 | ≥ 0 |
| Derate applied, early and late (%) | 5.0 | ≥ 5 |
| Word clock (MHz) | 67.6 | ≥ 62.5 |
| Demux clock (MHz) | 270.3 | ≥ 250 |
| Detailed-route DRC violations | 0 | 0 |
| Antenna violations | 0 | 0 |
| Standard cells, fill and taps left out | 14363 | |
| Design area (µm²), utilization | 130942, 48 % | |
| Power at tt, default activity (mW) | 20 | |
| Power at tt, activity of a locked lane (mW), pins annotated | 15.8, 99.95 % | |

The power of a locked lane by block, from the same run (`power_blocks.md` in the flow's report
folder). The flow flattens the design, so the cells that keep no module in their names are shared
among the modules of the registers that they reach, by register count:

| Block | Registers | Sequential (mW) | Combinational (mW) | Clock (mW) | Total (mW) |
|---|---|---|---|---|---|
| `demux_words` | 114 | 1.53 | 0.34 | 1.50 | 3.37 |
| `frequency` | 322 | 0.99 | 0.17 | 1.24 | 2.40 |
| `pattern_check` | 168 | 0.62 | 1.23 | 0.49 | 2.34 |
| `scan` | 216 | 0.55 | 0.68 | 0.64 | 1.87 |
| `loop` | 166 | 0.51 | 0.83 | 0.43 | 1.77 |
| `offsets` | 240 | 0.61 | 0.44 | 0.70 | 1.75 |
| `host` | 173 | 0.44 | 0.00 | 0.53 | 0.97 |
| `rx_logic`, top registers | 135 | 0.40 | 0.05 | 0.49 | 0.95 |
| `control` | 81 | 0.21 | 0.00 | 0.22 | 0.44 |
| Total | 1615 | 5.87 | 3.74 | 6.24 | 15.84 |

With the default activity OpenSTA gives the word clock's tree no activity and puts 16.3 of its 20 mW
in combinational logic, so that figure is not a locked lane's.

The setup repair after CTS aims at 0.2 ns of slack on estimated wires. At 0.05 ns, the `.ci/run` of
5072c9d missed setup at the slow corner by 0.0127 ns on a demux word register's hold loop,
`demux_words.data_word[4]` back to itself through buffers on the word's long net, once the frequency
check had moved the placement (note "Demux word setup after the frequency check"). At 1097e80 the
worst setup path at the slow corner was the same kind of loop on `data_word[0]` (0.120 ns), and the
worst in the word domain was 0.323 ns, from `control.trained` into `scan.errors_prev1` (`doc/logic.md`,
section Flow). The 14-bit ring counter of `freq_acq`, which missed by 0.160 ns in an earlier run of
the bench, takes its upper half's carry a cycle late (note "Ring counter setup at the slow corner").

The setup repair after CTS leaves out the word-clock crossing, which a session with both corners
mistimes, and the sign-off sessions still time it one corner at a time. The global router holds back
0.7 of met1 and 0.4 of met2 (notes "Word-clock crossing at the slow corner" and "Detailed route on
met1"). On a scratch run of `flow/run.sh` with the settings of 0193b05 and one or two other jobs on
the machine, the flow took 21.8 minutes and 55.7 CPU minutes, against 33.3 and 81.6 for the previous
settings at the same thread counts, and
the CTS step fell from 8.7 minutes to under one.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, and `rx_lane.spice`, which only connects them |
| `layout/` | The klayout.db drawing scripts of the TIA and the slicer, their shared primitives, the script that plots them and the merge of the slicer's extraction |
| `rtl/` | The logic, one module a file, top `rx_logic` (ports and registers in `doc/logic.md`) |
| `flow/` | The logic's configuration, SDC and hooks for the stock OpenROAD flow, its run script and sign-off timing |
| `tb/` | The logic's self-checking bench around the model, its Icarus reset test and the training harness |
| `model/` | The real-number lane model, its harnesses, the noise and jitter budget and the typical parameter set |
| `channel/` | Bench channel (coupled RLGC ladder) and its generator |
| `benches/lane.py` | The command bench behind `blocks`, `ring` and `lane` |
| `benches/logic.py` | The command bench behind `logic` |
| `benches/flow.py` | The command bench behind `flow` |
| `benches/scan_edges.py` | The transistor lane at the margin scan's edge codes (`make scan-edges`) |
| `benches/rxbench/` | Deck builders, the transmitter model, the model fit, training and the measurement code |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `tests/` | Measurement, model, logic-bench, channel, transmitter and netlist-rule tests, and the planted faults |
| `doc/` | Design review table, logic notes, design notes and plots |

## Running it

The sign-off tool `signoff` must be installed; the project cannot judge itself without it. Only its
last line SIGNOFF PASS means signed off. The build needs it too, because `make extract` takes the
slicer's extraction from `signoff extract`. While rows stand in `signoff/pending`, a clean run ends in
SIGNOFF OPEN. The benches also need ngspice 45, Verilator 5.046, Icarus 13 and Yosys with `read_slang`,
and the layout needs KLayout's Python module (`$PYTHON_EXE`), Magic and netgen. The flow needs
OpenROAD-flow-scripts at `$FLOW_HOME` and the PDK at `$PDK_ROOT`. These come with the machine image. The Python packages are those of `requirements.txt`.

```
make all         # channel netlist, Verilator binaries of the logic and the model, synthesis check, TIA and slicer layouts, merged slicer extraction
make extract     # the slicer's extraction through signoff extract, its DAC units merged by layout/merge_units.py
make test        # the project's tests
make lane-tt     # the whole transistor lane at the typical corner, through signoff sim
make flow        # the logic through the stock OpenROAD flow and its sign-off timing, into build/flow
make activity    # the logic bench's record of a locked lane, which the flow replays for its power (make flow builds it)
make model-params-tt   # refit the committed typical model parameters from a blocks run at tt
make scan-plots RUN=build/signoff/lane.sim.lane/spec/lane/tt   # bathtub and scan grid from that run's model
make scan-edges RUN=build/signoff/lane.sim.lane/spec/lane/tt   # transistor lane at the scan's edges
```

`make signoff` runs the three configurations, and `.ci/run` is what CI runs: it checks its tools, installs
the packages, builds, runs the tests and `signoff run` on every configuration in `signoff/`, and prints
the pending list.

`.ci/run` on a clean clone of ad34f2a took 59.7 minutes (3580 s) on 8 cores and exited 0, inside
the limit of 60 and twice the aim of 30. One or two ngspice runs of a scratch lane ran beside it for
the whole run, so it shared the machine more than the `.ci/run` of 072afc4, which took 35.3
minutes (2118 s) with nothing else running. The time went as follows (CPU minutes are ngspice's own,
summed over the decks, and the flow's from its step table):

| Part | Wall (min) | CPU (min) |
|---|---|---|
| Tool checks, packages, build and tests, until the first bench started | 1.9 | |
| `signoff/lane.toml`, spec group (every bench below, side by side) | 54.0 | |
| `lane` at tt, ss and ff | 40.6, 35.1, 46.3 | 47.3, 41.6, 53.8 |
| `blocks` at tt, ss and ff | 36.7, 34.5, 35.5 | 27.1, 23.6, 25.2 |
| `offset`, 20 samples at each corner | 26.8 | |
| `flow`, after the offset samples | 27.2 | 56.0 |
| `ring` at tt, ss and ff, after `blocks` | 7.5, 3.2, 3.0 | 3.5, 3.1, 3.2 |
| `logic` | 1.9 | |
| `signoff/lane.toml`, faults (`ring` at three corners, `logic` once) | 3.2 | |
| `signoff/slicer.toml` and `signoff/tia.toml`, whole | 0.3 | |

The flow set the end of the spec group this time. It starts only when the offset samples have freed
cores, 26.8 minutes in, and it then took 27.2 minutes beside the lanes, against 13.2 in the `.ci/run`
of 996cd28. The lanes' compared pass took 9.00, 7.03 and 10.72 CPU seconds a UI at tt, ss and ff,
against 6.49 at tt in the `.ci/run` of 072afc4. Part of that is the busier machine (the `pulse` deck
of `blocks`, whose netlist did not change in size, took 351 CPU seconds at tt here against 111 in a
scratch run on a quiet machine), and part is the new delay lines, which add 135 devices each, about
1100 to the lane.

In the `.ci/run` of 996cd28 the lanes set the spec group, and the three corners run side by side, so
the group lasted as long as the slowest of them, ff at 29.8 minutes. With the slicer's merged extraction, the lane took 4.91,
4.77 and 5.33 CPU seconds a UI in the early pass and 6.10, 4.48 and 6.92 in the compared pass at tt,
ss and ff, against 3.32, 3.18 and 3.51 and 5.25, 4.36 and 6.34 with schematic slicers in the runs of
section "Slicer layout", which shared the machine less. Since the `.ci/run` of 77d94d9, the decks of
`blocks` and `ring` and the flow run at niceness 10, so that the lanes get the cores first while they
share the machine (every bench runs in the one session of `signoff run`, where niceness counts), and
the compared pass senses edge clock 0 through a 1 pF, 1 Ω filter (note "Follower's clock sense and the
solver's step"). The project's aim of 30 minutes was missed by 5.8 minutes there: it would need the
lane at ff under about 24 minutes, about a fifth less CPU a bit in both passes or fewer bits in the
compared pass.
