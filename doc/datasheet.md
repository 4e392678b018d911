# RX lane datasheet

The RX lane is the receive half of a 2 GBd NRZ host link on SKY130 at 1.8 V. It receives a
current-mode driver through a lossy board channel, recovers its own clock from the data and delivers
32-bit words at 62.5 MHz. A PRBS7 and PRBS31 checker and an eye-margin scan are built in, so that a
board can be qualified without a scope.

The pad is terminated by a shunt-feedback TIA whose feedback resistor, divided by the loop gain, sets
about 50 Ω. Its open-loop amplifier (a resistive-loaded pair, a unity-feedback source follower and an
Rc1–Cc1 network) has a complex pole pair, after "Techniques for Simultaneous Optimization of
Transimpedance Gain and Bandwidth for the Development of High-Speed, Low-Noise and Area-Efficient
Transimpedance Amplifier Designs" (M. B. Babar, McGill University, 2023), section 4.2. Two CTLE stages
follow, then four quarter-rate data slicers and four edge slicers with 8-bit trims, and two 4:8 demuxes
to 250 MHz. A four-stage ring at 500 MHz with band and fine DACs gives the eight slicer clocks, and a
7-bit delay moves the data clocks for the margin scan. The logic trains the lane from reset on its
own: band and fine set against the reference, offset calibration with the front end muted, a
second-order bang-bang CDR on the fine code, and a PRBS7 check.

## Ports

| Port | Dir | Width | Use |
|---|---|---|---|
| padp, padn | in | 1, 1 | line input, 200 fF of pad and ESD each, terminated by the TIA |
| iref | in | 1 | 20 µA reference current into the bias cell |
| vdd, vss | supply | | 1.8 V ± 5 % |
| ref_clk | in | 1 | 62.5 MHz reference, asynchronous, within ±300 ppm of the transmitter |
| rst_n | in | 1 | asynchronous reset, active low |
| bus_write, bus_addr, bus_wdata | in | 1, 6, 32 | register bus on `word_clk`, word addresses |
| bus_rdata | out | 32 | read data, one word clock after the address |
| word_clk | out | 1 | 62.5 MHz word clock, recovered |
| word | out | 32 | received word, word[0] earliest |
| locked | out | 1 | training done, then the CDR's lock window |

The codes between the logic and the analog blocks (band, fine, trims, delay, CTLE, mute, demux
reset) and the demux bits (dq, eq, clk250) are internal. They are listed in `doc/logic.md`.

## Registers

Every register is on `word_clk`, at a word address, and read data follows one word clock after the
address. An override register reads back its override value in [7:0], the code on the port in
[23:16] and the enable in bit 31. The scan's edge registers hold the average of the two
previous-decision classes in [9:0] (signed half steps), the edge after a 0 in [19:10] and after a 1
in [29:20] (signed steps), and in bit 31 whether the direction ended at its reach. Every edge is
signed from the trained point. `doc/logic.md` describes the training, the scan and the error codes.

| Addr | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0 restart (pulse), 1 PRBS test mode, 2 pattern (0 PRBS7, 1 PRBS31), 3 loopback from the generator, 4 clear error counter (pulse), 5 inject one error in the generator (pulse) | 0 |
| 1 | STATUS | r | 0 locked, 1 trained, 2 tracking gear, 3 checker in sync, 4 CDR lock window good, 5 edge word misaligned, 6 fine at a rail after the fine set, 7 fine near a rail while locked (since reset or restart), 15:8 relocks after a loss | 0 |
| 2 | STATE | r | 3:0 sequencer state | 0 |
| 3 | ERROR_CODE | r | 3:0 error code | 0 |
| 4 | ERROR_COUNT | r | 31:0 checker errors, saturating | 0 |
| 5 | LOCK_TIME | r | 15:0 ticks of 1.024 µs from reset to the end of training | 0 |
| 6 | FREQ_COUNT | r | 15:0 latest ring count at the 1024-cycle scale (target 4096) | 0 |
| 7 | BAND | rw | 3:0 override value, 31 enable | 4, off |
| 8 | FINE | rw | 7:0 override value, 31 enable | 128, off |
| 9 | MUTE | rw | 0 override value, 31 enable | 0, off |
| 10 to 17 | TRIM_D0 to TRIM_E3 | rw | 7:0 signed override value, 31 enable | 0, off |
| 18 | CTLE1 | rw | 2:0 code | 0 |
| 19 | CTLE2 | rw | 2:0 code | 0 |
| 20 | DELAY | rw | 6:0 code | 64 |
| 21 | SCAN_CONTROL | rw | 0 start (pulse), 1 point mode | 0 |
| 22 | SCAN_STATUS | r | 0 busy, 1 done, 2 error, 5:4 error code, 11:8 end of reach (trim high, trim low, delay early, delay late) | 0 |
| 23 | SCAN_WORDS | rw | 15:0 words counted at each point | 256 |
| 24 | SCAN_POINT | rw | 8:0 signed trim offset in steps, 22:16 delay code, for the point mode | 0, 64 |
| 25 | SCAN_TRIM_HIGH | r | edge, see below | 0 |
| 26 | SCAN_TRIM_LOW | r | edge | 0 |
| 27 | SCAN_DELAY_EARLY | r | edge | 0 |
| 28 | SCAN_DELAY_LATE | r | edge | 0 |
| 29 | SCAN_ERRORS_PREV0 | r | 20:0 errors of the last point measured whose slicer had decided 0 four UI earlier | 0 |
| 30 | SCAN_ERRORS_PREV1 | r | 20:0 the same after a decided 1 | 0 |
| 31 | EVENTS | r | 7:0 losses in LOCKED, 15:8 rail retrains, both saturating and cleared by restart | 0 |

## Operating conditions

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 °C | typical |
| ss | slow | 1.71 V | 125 °C | high |
| ff | fast | 1.89 V | −40 °C | low |

The transmitter is a bench current-mode model, 8 mA into 50 Ω with real edges and 2 ps rms of random
jitter. The channel is the project's own coupled RLGC model with 14 dB of loss at 1 GHz and −32 dB
of far-end crosstalk at 1 GHz from a neighbour on each side, both switching uncorrelated PRBS31. No
compliance with a standard is claimed.

## Results

The table holds every row of the specification at the three corners, followed by the lane
configuration's own project rows, written by
`doc/datasheet_table.py` from the three `values.csv` files that `signoff run` leaves in
`build/signoff/lane/spec/`, `build/signoff/tia/spec/` and `build/signoff/slicer/spec/`. A row's
figure is its worst at that corner, and offset rows are the worst of 20 fixed-seed mismatch samples.
Transistor figures are ngspice runs in which the TIA is its Magic extraction (capacitance only), the
slicer is its Magic extraction with the DAC's parallel units merged into `m=` devices, and every
other block is its schematic with estimated wire loads. Model figures come from the real-number
model fitted at the same corner in the same run. The transistor runs are noiseless and compare 128
bits, so they show correct decisions and not an error rate, which only the model estimates.

The table was written from the `.ci/run` of commit ad34f2a on a clean clone (2026-12-21), which ran
`signoff run` on the three configurations. Every row of the specification was met at every corner,
and the two stretch rows of the margin scan were missed. `signoff/tia.toml` and
`signoff/slicer.toml` ended SIGNOFF PASS, and `signoff/lane.toml` SIGNOFF OPEN on its project rows
`slicer_resolution_margin` (285.8 ps at ss against 255) and `energy_target` (16.3 pJ/bit at tt
against 12). Every planted fault was caught. The open items stay in `signoff/pending`. The
`delay_start_skew` figures are numerical zeros, because the two delay lines that it compares keep no
state from their start.

| Figure beside the rows | Value | Source and run |
|---|---|---|
| Routed logic | 14 363 cells, 130 942 µm² at 48 % utilization | OpenROAD, `flow` bench of the same run |
| Routed logic power at tt | 15.8 mW from the activity of a locked lane (99.95 % of pins annotated), 20 mW with OpenSTA's default activity | OpenROAD, `flow` bench of the same run |
| Energy per bit of the analog lane | 16.3 pJ/bit at tt (21.1 before the CTLE and delay cuts, `.ci/run` of 072afc4) | transistors, extracted TIA and slicers, same run |
| TIA layout | 3435.5 µm² | `signoff/tia.toml` of the same run |
| Slicer layout | 13143 µm², 2420 fF of wiring | `signoff/slicer.toml` of the same run |

<!-- results table: written by doc/datasheet_table.py, do not edit by hand -->
| Row | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors through pads and channel at typical, aggressors switching (transistors) (`prbs_tt`) | transistors, extracted TIA and slicers | ≤ 0 bits | 0 |  |  |
| PRBS7 bits compared with those sent at typical (transistors) (`prbs_bits_tt`) | transistors, extracted TIA and slicers | ≥ 127 bits | 128 |  |  |
| PRBS7 bit errors through pads and channel, aggressors switching (transistors) (`prbs`) | transistors, extracted TIA and slicers | ≤ 0 bits | 0 | 0 | 0 |
| PRBS7 bits compared with those sent (transistors) (`prbs_bits`) | transistors, extracted TIA and slicers | ≥ 127 bits | 128 | 128 | 128 |
| inner eye height at the slicer input, aggressors on (transistors) (`eye_height`) | transistors, extracted TIA and slicers | ≥ 50 mVppd | 189 | 224 | 190 |
| inner eye width at the slicer input, aggressors on (transistors) (`eye_width`) | transistors, extracted TIA and slicers | ≥ 0.4 UI | 0.905 | 0.907 | 0.913 |
| supply energy per bit of the whole lane, clock buffers included (transistors) (`energy`) | transistors, extracted TIA and slicers | ≤ 40 pJ/bit | 16.3 |  |  |
| differential return loss at the pad, worst from 10 MHz to 1 GHz (transistors) (`return_loss`) | transistors, extracted TIA and slicers | ≥ 10 dB | 16.3 | 12.6 | 15.3 |
| front-end peaking at 1 GHz over DC, pad to slicer input, at the least CTLE code (transistors) (`peaking_low`) | transistors, extracted TIA and slicers | ≤ 4 dB | 0.168 | 0.338 | 0.0213 |
| front-end peaking at 1 GHz over DC, pad to slicer input, at the greatest CTLE code (transistors) (`peaking_high`) | transistors, extracted TIA and slicers | ≥ 14 dB | 20.7 | 21.2 | 19.7 |
| lowest ring frequency, least band and fine code (transistors) (`ring_low`) | transistors, schematic, extracted slicer loads | ≤ 450 MHz | 277 | 274 | 292 |
| highest ring frequency, greatest band and fine code (transistors) (`ring_high`) | transistors, schematic, extracted slicer loads | ≥ 550 MHz | 746 | 710 | 821 |
| least overlap of adjacent bands' fine ranges between 450 and 550 MHz, negative for a gap (transistors) (`ring_overlap`) | transistors, schematic, extracted slicer loads | ≥ 0 MHz | 13.2 | 9.61 | 9.83 |
| data-clock delay reach before the middle code (transistors) (`delay_early`) | transistors, schematic, extracted slicer loads | ≥ 0.3 UI | 0.734 | 0.955 | 0.546 |
| data-clock delay reach after the middle code (transistors) (`delay_late`) | transistors, schematic, extracted slicer loads | ≥ 0.3 UI | 0.747 | 0.979 | 0.552 |
| largest data-clock delay step over all codes (transistors) (`delay_step`) | transistors, schematic, extracted slicer loads | ≤ 0.03125 UI | 0.0122 | 0.0158 | 0.0094 |
| slicer input offset after trim, worst of a fixed-seed mismatch run (transistors) (`offset_trimmed`) | transistors, extracted slicer, 20 mismatch samples | ≤ 15 mV | 3.25 | 3.25 | 2.12 |
| slicer input offset before trim, reported beside the trimmed figure (transistors) (`offset_untrimmed`) | transistors, extracted slicer, 20 mismatch samples | reported (stretch) | 37.2 | 37.6 | 38.2 |
| lock from reset, worst of +300 and -300 ppm between transmitter and reference (model) (`lock_time`) | model | ≤ 60 us | 38.5 | 38.3 | 36 |
| model against transistors on slicer-input eye height, \|model - transistors\| / transistors (`model_eye_height`) | model against transistors | ≤ 20 % | 15.2 | 4.94 | 4.1 |
| model against transistors on slicer-input eye width, \|model - transistors\| / transistors (`model_eye_width`) | model against transistors | ≤ 20 % | 0.0891 | 0.0173 | 1.25 |
| failed checks and assertions of the logic's self-checking bench around the model (`logic_bench`) | RTL around the model | ≤ 0 checks | 0 |  |  |
| bench cases run to their end, the case where calibration can't succeed among them (`logic_cases`) | RTL around the model | ≥ 8 cases | 40 |  |  |
| output bits unknown after reset in the Icarus reset test (`logic_reset`) | RTL in Icarus | ≤ 0 bits | 0 |  |  |
| output bits that the Icarus reset test checks (`logic_reset_bits`) | RTL in Icarus | ≥ 32 bits | 5749 |  |  |
| worst setup slack of the routed logic at the slow corner, 5 % derate (`flow_setup_slow`) | routed logic, OpenROAD | ≥ 0 ns | 0.173 |  |  |
| worst hold slack of the routed logic at the slow corner, 5 % derate (`flow_hold_slow`) | routed logic, OpenROAD | ≥ 0 ns | 0.261 |  |  |
| worst setup slack of the routed logic at the fast corner, 5 % derate (`flow_setup_fast`) | routed logic, OpenROAD | ≥ 0 ns | 1.48 |  |  |
| worst hold slack of the routed logic at the fast corner, 5 % derate (`flow_hold_fast`) | routed logic, OpenROAD | ≥ 0 ns | 0.0832 |  |  |
| timing derate, early and late, applied in the flow's sign-off timing (`flow_derate`) | routed logic, OpenROAD | ≥ 5 % | 5 |  |  |
| word clock frequency that the flow's constraints time (`flow_word_clock`) | routed logic, OpenROAD | ≥ 62.5 MHz | 67.6 |  |  |
| demux clock frequency that the flow's constraints time (`flow_demux_clock`) | routed logic, OpenROAD | ≥ 250 MHz | 270 |  |  |
| detailed-route DRC violations of the routed logic (`flow_route_drc`) | routed logic, OpenROAD | ≤ 0 violations | 0 |  |  |
| antenna violations of the routed logic (`flow_antenna`) | routed logic, OpenROAD | ≤ 0 violations | 0 |  |  |
| sinusoidal jitter at 1 MHz tolerated at a BER of 1e-12, an estimate from the model with the stated noise and jitter (`jitter_tolerance`) | model | ≥ 0.3 UIpp (stretch) | 0.578 | 0.562 | 0.594 |
| margin-scan eye height against the transistor eye, in trim steps (`scan_height`) | model scan against transistors | ≤ 1 steps (stretch) | 19.4 | 18.8 | 24.9 |
| margin-scan eye width against the transistor eye, in delay steps (`scan_width`) | model scan against transistors | ≤ 1 steps (stretch) | 8.37 | 8.35 | 12.4 |
| differential return loss at the pad of the drawn TIA, 200 fF of pad load, worst from 10 MHz to 1 GHz (extracted layout) (`tia_return_loss`) | transistors, extracted TIA alone | ≥ 10 dB | 15.8 | 12.1 | 15.5 |
| clock's mid-rail crossing to the later output's mid-rail crossing, worst of +10 and -10 mV differential input at 1.12 V common mode, trims at zero, a demux flop as load (extracted layout) (`slicer_resolution`) | transistors, extracted slicer alone | ≤ 300 ps | 220 | 286 | 168 |
| highest clk250 frequency (ring / 2 on the model) at any code that the logic drove in training, against the flow's 3.70 ns (`training_clk250_max`) | model | ≤ 270.27 MHz (project row) | 252 | 263 | 252 |
| clock to the later output's mid-rail crossing for +-10 mV at 1.12 V common mode, with 15 % of margin on the 300 ps of row slicer_resolution (extracted slicer) (`slicer_resolution_margin`) | transistors, extracted slicer in the blocks bench | ≤ 255 ps (project row) | 220 | 286 | 168 |
| difference of the rising insertion delays of two delay lines at code 64 whose clocks start high and low (transistors) (`delay_start_skew`) | transistors, schematic, extracted slicer loads | ≤ 10 ps (project row) | 5.52e-10 | 8.6e-11 | 2.1e-08 |
| supply energy per bit of the whole lane, clock buffers included, against the lane's own goal (transistors) (`energy_target`) | transistors, extracted TIA and slicers | ≤ 12 pJ/bit (project row) | 16.3 |  |  |
| least overlap of adjacent bands' fine ranges between 450 and 550 MHz in the ring bench alone, negative for a gap (transistors) (`ring_bench_overlap`) | transistors, schematic, extracted slicer loads | ≥ 0 MHz (project row) | 13.2 | 9.61 | 9.83 |
| peak pad deviation over the largest 20 to 21 ns after a 2 mA, 100 ps kick into open 200 fF pads, worse of the differential and common-mode kicks (transistors, extracted TIA, CTLE1 as load) (`open_pad_ring`) | transistors, extracted TIA with CTLE1 as load | ≥ 60 dB (project row) | 86.6 | 81.9 | 92 |
| time from a 2 mA, 100 ps differential kick into open 200 fF pads until the pad ring last falls through -20 dB of its peak (transistors, extracted TIA, CTLE1 as load) (`open_pad_ringdown_dm`) | transistors, extracted TIA with CTLE1 as load | ≤ 0.9 ns (project row) | 0.473 | 0.555 | 0.473 |
| time from a 2 mA, 100 ps common-mode kick into open 200 fF pads until the pad ring last falls through -20 dB of its peak (transistors, extracted TIA, CTLE1 as load) (`open_pad_ringdown_cm`) | transistors, extracted TIA with CTLE1 as load | ≤ 1.2 ns (project row) | 0.721 | 0.864 | 0.557 |
| peak of the common-mode input impedance a side, pads of 200 fF included, open pads (transistors, extracted TIA, CTLE1 as load) (`tia_zin_cm_peak`) | transistors, extracted TIA with CTLE1 as load | ≤ 350 ohm (project row) | 300 | 334 | 241 |
<!-- end of results table -->

## Slicer, schematic beside extraction

The extraction columns come from the `.ci/run` of 996cd28 (`blocks`, `offset` and `lane` benches,
and row `slicer_resolution` of `signoff/slicer.toml`), with the DAC's parallel units merged into `m=`
devices and every extracted capacitor kept. The schematic columns come from `signoff sim
signoff/lane.toml` of the same benches on a scratch copy with the same decks, in which the slicer is
its schematic at the same sizes with 3 fF wire estimates on ln, lp, dp and dn. The two offset runs
use the same seed on netlists whose devices differ in order and number, so their samples are other
draws. The README's section "Slicer layout" gives the conditions of each run.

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

## Plots

The eye, training, scan-grid and bathtub plots were drawn from the tt `lane` folder of the same run
(the bathtub's noise budget from its tt `blocks` folder). The channel plot comes from the committed channel netlist, and the
layout plots from `build/layout/tia.gds` and `build/layout/slicer.gds`.

| Plot | File | Made by |
|---|---|---|
| Channel loss and crosstalk | `doc/channel.png` | `channel/plot_channel.py` |
| Slicer-input eye at tt, transistors | `doc/eye_tt.png` | `doc/plots/eye.py` |
| Training trace at tt, model, worst of eight runs (−300 ppm, reference phase 8 ns) | `doc/training_tt.png` | `doc/plots/training.py` |
| Margin-scan grid at tt, model | `doc/scan_grid_tt.png` | `doc/plots/scan.py` |
| Bathtub at tt, model | `doc/bathtub_tt.png` | `doc/plots/scan.py` |
| TIA layout | `doc/tia_layout.png` | `layout/plot.py` |
| Slicer layout | `doc/slicer_layout.png` | `layout/plot.py` |

![Channel](channel.png)
![Eye at tt](eye_tt.png)
![Training at tt](training_tt.png)
![Margin-scan grid at tt](scan_grid_tt.png)
![Bathtub at tt](bathtub_tt.png)
![TIA layout](tia_layout.png)
![Slicer layout](slicer_layout.png)
