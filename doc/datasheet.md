# RX lane datasheet

The RX lane is the receive half of a 2 GBd NRZ host link on SKY130 at 1.8 V. It receives a
current-mode driver through a lossy board channel, recovers its own clock from the data and delivers
32-bit words at 62.5 MHz. A PRBS7 and PRBS31 checker, an eye-margin scan and a signal detect are
built in, so that a board can be qualified without a scope.

The pad is terminated by a shunt-feedback TIA whose feedback resistor, divided by the loop gain, sets
about 50 Ω. Its open-loop amplifier (a resistive-loaded pair, a unity-feedback source follower and an
Rc1–Cc1 network) has a complex pole pair, after "Techniques for Simultaneous Optimization of
Transimpedance Gain and Bandwidth for the Development of High-Speed, Low-Noise and Area-Efficient
Transimpedance Amplifier Designs" (M. B. Babar, McGill University, 2023), section 4.2. Two CTLE stages
follow, then four quarter-rate data slicers, four edge slicers and a ninth, monitor slicer, each with
an 8-bit trim, and two 4:8 demuxes to 250 MHz. A four-stage ring at 500 MHz with band and fine DACs
gives the eight slicer clocks through 7-bit delays, the data clocks at the host's delay code and the
edge clocks at the middle code. The logic trains the lane from reset on its own: band and fine set
against the reference, offset calibration of all nine slicers with the front end muted, a
second-order bang-bang CDR on the fine code, and a PRBS7 check.

The monitor slicer samples beside data slicer 0. It has its own trim and its own delay line on ring
phase 0, so that at the data delay code it samples where data slicer 0 samples. Its decisions are
retimed to `clk250` and leave on mq0 and mq1 with data slicer 0's bits on dq0 and dq4. The margin
scan steps the monitor's trim and delay and counts the bits on which it differs from data slicer 0.
The data and edge slicers, the data delay code and the CDR are never moved, so the scan runs on live
traffic of any pattern (PRBS7, PRBS31 or payload) and `locked` holds through it. The signal detect
uses the same slicer. It sets the monitor's threshold above and below its trim in turn and judges
each pair of windows against data slicer 0, so that the lane tells a lost signal from a lost lock.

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
| locked | out | 1 | training done, then held until a loss (lock window, frequency check or signal detect), a rail retrain or a restart |

The codes between the logic and the analog blocks (band, fine, trims, delay, CTLE, mute, demux
reset, the monitor's trim and delay) and the demux and monitor bits (dq, eq, mq, clk250) are
internal. They are listed in "Receive logic", section "Ports". The monitor's ports are new, so we
list them here as well. On the analog lane (`rx_lane`) they are these.

| Port | Dir | Width | Use |
|---|---|---|---|
| tm_0 to tm_7 | in | 8 | monitor trim, two's complement as each data trim |
| mdly0 to mdly6 | in | 7 | monitor delay code, middle code 64 |
| mq0, mq1 | out | 1, 1 | the monitor's decisions of the bits that leave on dq0 and dq4, on the same `clk250` edge |

On the logic (`rx_logic`) they are these.

| Port | Dir | Width | Use |
|---|---|---|---|
| mq | in | 2 | monitor decisions of the ring cycles whose data slicer 0 bits are dq[0] and dq[4], on the same clk250 edge |
| monitor_trim | out | 8 | signed trim of the monitor, coded as each byte of `trim` |
| monitor_delay | out | 7 | delay code of the monitor's clock, from data slicer 0's ring phase |

## Registers

Every register is on `word_clk`, at a word address, and read data follows one word clock after the
address. An override register reads back its override value in [7:0], the code on the port in
[23:16] and the enable in bit 31. The scan's edge registers hold the average of the two
previous-decision classes in [9:0] (signed half steps), the edge after a 0 in [19:10] and after a 1
in [29:20] (signed steps), and in bit 31 whether the direction ended at its reach with a class
error-free. Every edge is signed from the data slicers' point, negative for trim low and delay early.
The trim edges count monitor trim steps from the monitor's calibrated trim, and the delay edges count
monitor delay codes from the data delay code. "Receive logic" describes the training, the signal
detect, the scan and the error codes.

| Addr | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0 restart (pulse), 1 PRBS test mode, 2 pattern (0 PRBS7, 1 PRBS31), 3 loopback from the generator, 4 clear error counter (pulse), 5 inject one error in the generator (pulse) | 0 |
| 1 | STATUS | r | 0 locked, 1 trained, 2 tracking gear, 3 checker in sync, 4 CDR lock window good, 5 edge word misaligned, 6 fine at a rail after the fine set, 7 fine near a rail while locked (since reset or restart), 15:8 relocks after a loss, 16 signal detected by the latest pair, 17 LOS waiting for a signal | 0 |
| 2 | STATE | r | 3:0 sequencer state | 0 |
| 3 | ERROR_CODE | r | 3:0 error code | 0 |
| 4 | ERROR_COUNT | r | 31:0 checker errors, saturating | 0 |
| 5 | LOCK_TIME | r | 15:0 ticks of 1.024 µs from reset to the end of training | 0 |
| 6 | FREQ_COUNT | r | 15:0 latest ring count at the 1024-cycle scale (target 4096), the frequency checks' included | 0 |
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
| 24 | SCAN_POINT | rw | 8:0 signed offset from the monitor's trim in steps, 22:16 monitor delay code, for the point mode | 0, 64 |
| 25 | SCAN_TRIM_HIGH | r | edge, see below | 0 |
| 26 | SCAN_TRIM_LOW | r | edge | 0 |
| 27 | SCAN_DELAY_EARLY | r | edge | 0 |
| 28 | SCAN_DELAY_LATE | r | edge | 0 |
| 29 | SCAN_ERRORS_PREV0 | r | 20:0 bits of the last point measured on which the monitor differed from data slicer 0, after a monitor decision of 0 four UI earlier | 0 |
| 30 | SCAN_ERRORS_PREV1 | r | 20:0 the same after a decided 1 | 0 |
| 31 | EVENTS | r | 7:0 losses in LOCKED, 15:8 rail retrains, 23:16 signal losses, 31:24 trainings from FAILED on a new signal, all saturating and cleared by restart | 0 |
| 32 | TRIM_M | rw | 7:0 signed override of the monitor's calibrated trim, 31 enable | 0, off |
| 33 | DETECT_THRESHOLD | rw | 6:0 signal-detect threshold in trim steps, either side of the monitor's trim | 16 |

The CTLE and delay codes have no logic-driven value, so their registers are the codes themselves.
The logic keeps running under an override, and a released code returns to the logic's own value.
TRIM_M reads the monitor's trim on the port in [23:16], which the detect and the scan step from the
override value or the calibrated one. The monitor's delay follows DELAY except at the scan's own
points. The host must hold DELAY, TRIM_M, SCAN_WORDS and SCAN_POINT steady while the scan is busy,
since the scan reads them as it goes.

Against the map before the monitor, STATUS gained bits 16 and 17, EVENTS bits 16 to 31, and
addresses 32 and 33 are new. SCAN_POINT, the edge registers and the error counts now refer to the
monitor. Scan error code 3 now means that a signal-detect point of the scan found no signal, where it
meant a reference that could not be loaded. The sequencer's error code 12 is new and means a lost
signal.

## Operating conditions

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 °C | typical |
| ss | slow | 1.71 V | 125 °C | high |
| ff | fast | 1.89 V | −40 °C | low |

The lane's reset (`rst`) must stay asserted for at least 2 µs after vdd reaches its level, so that
the ring's regulator is up before the ring starts. The power-up rows cover supply ramps from 0 V of
100 ns, 50 µs and 1 ms. After each of them, at −40, 27 and 125 °C and the corner's supply, the rail
lay within 0.02 / 0.19 / 0.001 % of its DC level at tt / ss / ff 2 µs after vdd reached its level
(row `vreg_ramp_start`, `.ci/run` of 8c60182). After the 100 ns ramp, with the ring as its load,
the rail was within 1 % of its level 1.10 / 1.49 / 0.84 µs after the ramp's start (`vreg_powerup_ns`).
Slower ramps are not run in CI.

The transmitter is a bench current-mode model, 8 mA into 50 Ω with real edges and 2 ps rms of random
jitter. Each line is back-terminated by 50 Ω to VTT = 0.79 V with DC coupling, and every row holds
at that VTT. With VTT 0.1 V lower the return loss at ss falls to the 10 dB of its row (10.0 dB), and
below it for any lower VTT (9.8 dB at 0.105 V lower, 9.2 dB at 0.12 V lower), in scratch runs of the
TIA's small-signal deck on the extracted TIA at 1b1eec6. The channel is the project's own coupled RLGC model with 14 dB of loss at 1 GHz and −32 dB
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
other block is its schematic with estimated wire loads. signoff labels the lane's rows "schematic",
because most of its cells are. Model figures come from the real-number model fitted at the same
corner in the same run. The transistor lane runs at the band, fine code and trims that the logic
found on the model, and at the CTLE and delay codes that the model chose. The transistor runs are
noiseless and compare 128 bits, so they show correct decisions and not an error rate, which only the
model estimates.

The table was written from the `.ci/run` of commit 8c60182 on a clean clone (2026-12-23), which ran
`signoff run` on the three configurations. The conditions of that run and the verdict of each
configuration are given in "RX lane, 2 GBd NRZ on SKY130" (the README), section "Results", and the
note "CI time against its aim of 30 minutes" sets every figure beside that of the `.ci/run` of
ad34f2a. The
`delay_start_skew` figures are numerical zeros, because the two delay lines that it compares keep no
state from their start.

| Figure beside the rows | Value | Source and run |
|---|---|---|
| Routed logic | 14 355 cells, 130 327 µm² at 48 % utilization | OpenROAD, `flow` bench of the same run |
| Routed logic power at tt | 15.8 mW from the activity of a locked lane (99.95 % of pins annotated), 16.2 mW with OpenSTA's default activity | OpenROAD, `flow` bench of the same run |
| TIA layout | 3435.5 µm² | `signoff/tia.toml` of the same run |
| Slicer layout | 13143 µm², 2420 fF of wiring | `signoff/slicer.toml` of the same run |

<!-- results table: written by doc/datasheet_table.py, do not edit by hand -->
| Row | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors through pads and channel at typical, aggressors switching (transistors) (`prbs_tt`) | transistors, extracted TIA and slicers | ≤ 0 bits | 0 |  |  |
| PRBS7 bits compared with those sent at typical (transistors) (`prbs_bits_tt`) | transistors, extracted TIA and slicers | ≥ 127 bits | 128 |  |  |
| PRBS7 bit errors through pads and channel, aggressors switching (transistors) (`prbs`) | transistors, extracted TIA and slicers | ≤ 0 bits | 0 | 0 | 0 |
| PRBS7 bits compared with those sent (transistors) (`prbs_bits`) | transistors, extracted TIA and slicers | ≥ 127 bits | 128 | 128 | 128 |
| inner eye height at the slicer input, aggressors on (transistors) (`eye_height`) | transistors, extracted TIA and slicers | ≥ 50 mVppd | 186 | 218 | 194 |
| inner eye width at the slicer input, aggressors on (transistors) (`eye_width`) | transistors, extracted TIA and slicers | ≥ 0.4 UI | 0.904 | 0.909 | 0.919 |
| supply energy per bit of the whole lane, clock buffers included (transistors) (`energy`) | transistors, extracted TIA and slicers | ≤ 40 pJ/bit | 16.9 |  |  |
| differential return loss at the pad, worst from 10 MHz to 1 GHz (transistors) (`return_loss`) | transistors, extracted TIA and slicers | ≥ 10 dB | 16.3 | 12.6 | 15.3 |
| front-end peaking at 1 GHz over DC, pad to slicer input, at the least CTLE code (transistors) (`peaking_low`) | transistors, extracted TIA and slicers | ≤ 4 dB | -0.0213 | 0.111 | -0.134 |
| front-end peaking at 1 GHz over DC, pad to slicer input, at the greatest CTLE code (transistors) (`peaking_high`) | transistors, extracted TIA and slicers | ≥ 14 dB | 20.5 | 21 | 19.5 |
| lowest ring frequency, least band and fine code (transistors) (`ring_low`) | transistors, schematic, extracted slicer loads | ≤ 450 MHz | 245 | 255 | 231 |
| highest ring frequency, greatest band and fine code (transistors) (`ring_high`) | transistors, schematic, extracted slicer loads | ≥ 550 MHz | 678 | 678 | 682 |
| least overlap of adjacent bands' fine ranges between 450 and 550 MHz, negative for a gap (transistors) (`ring_overlap`) | transistors, schematic, extracted slicer loads | ≥ 0 MHz | 23.9 | 24.9 | 18.8 |
| data-clock delay reach before the middle code (transistors) (`delay_early`) | transistors, schematic, extracted slicer loads | ≥ 0.3 UI | 0.734 | 0.955 | 0.546 |
| data-clock delay reach after the middle code (transistors) (`delay_late`) | transistors, schematic, extracted slicer loads | ≥ 0.3 UI | 0.747 | 0.979 | 0.552 |
| largest data-clock delay step over all codes (transistors) (`delay_step`) | transistors, schematic, extracted slicer loads | ≤ 0.03125 UI | 0.0122 | 0.0158 | 0.0094 |
| slicer input offset after trim, worst of a fixed-seed mismatch run (transistors) (`offset_trimmed`) | transistors, extracted slicer, 20 mismatch samples | ≤ 15 mV | 3.5 | 3.38 | 2.75 |
| slicer input offset before trim, reported beside the trimmed figure (transistors) (`offset_untrimmed`) | transistors, extracted slicer, 20 mismatch samples | reported (stretch) | 41 | 42.1 | 42.4 |
| lock from reset, worst of +300 and -300 ppm between transmitter and reference (model) (`lock_time`) | model | ≤ 60 us | 38.7 | 40.7 | 37 |
| model against transistors on slicer-input eye height, \|model - transistors\| / transistors (`model_eye_height`) | model against transistors | ≤ 20 % | 14 | 4.31 | 7.26 |
| model against transistors on slicer-input eye width, \|model - transistors\| / transistors (`model_eye_width`) | model against transistors | ≤ 20 % | 0.0661 | 0.027 | 0.427 |
| failed checks and assertions of the logic's self-checking bench around the model (`logic_bench`) | RTL around the model | ≤ 0 checks | 0 |  |  |
| bench cases run to their end, the case where calibration can't succeed among them (`logic_cases`) | RTL around the model | ≥ 8 cases | 49 |  |  |
| output bits unknown after reset in the Icarus reset test (`logic_reset`) | RTL in Icarus | ≤ 0 bits | 0 |  |  |
| output bits that the Icarus reset test checks (`logic_reset_bits`) | RTL in Icarus | ≥ 32 bits | 5913 |  |  |
| worst setup slack of the routed logic at the slow corner, 5 % derate (`flow_setup_slow`) | routed logic, OpenROAD | ≥ 0 ns | 0.165 |  |  |
| worst hold slack of the routed logic at the slow corner, 5 % derate (`flow_hold_slow`) | routed logic, OpenROAD | ≥ 0 ns | 0.258 |  |  |
| worst setup slack of the routed logic at the fast corner, 5 % derate (`flow_setup_fast`) | routed logic, OpenROAD | ≥ 0 ns | 1.48 |  |  |
| worst hold slack of the routed logic at the fast corner, 5 % derate (`flow_hold_fast`) | routed logic, OpenROAD | ≥ 0 ns | 0.0991 |  |  |
| timing derate, early and late, applied in the flow's sign-off timing (`flow_derate`) | routed logic, OpenROAD | ≥ 5 % | 5 |  |  |
| word clock frequency that the flow's constraints time (`flow_word_clock`) | routed logic, OpenROAD | ≥ 62.5 MHz | 67.6 |  |  |
| demux clock frequency that the flow's constraints time (`flow_demux_clock`) | routed logic, OpenROAD | ≥ 250 MHz | 270 |  |  |
| detailed-route DRC violations of the routed logic (`flow_route_drc`) | routed logic, OpenROAD | ≤ 0 violations | 0 |  |  |
| antenna violations of the routed logic (`flow_antenna`) | routed logic, OpenROAD | ≤ 0 violations | 0 |  |  |
| sinusoidal jitter at 1 MHz tolerated at a BER of 1e-12, an estimate from the model with the stated noise and jitter (`jitter_tolerance`) | model | ≥ 0.3 UIpp (stretch) | 0.453 | 0.328 | 0.531 |
| margin-scan eye height against the transistor eye, in trim steps (`scan_height`) | model scan against transistors | ≤ 1 steps (stretch) | 17.7 | 15.4 | 22.4 |
| margin-scan eye width against the transistor eye, in delay steps (`scan_width`) | model scan against transistors | ≤ 1 steps (stretch) | 5.75 | 6.17 | 11.8 |
| differential return loss at the pad of the drawn TIA, 200 fF of pad load, worst from 10 MHz to 1 GHz (extracted layout) (`tia_return_loss`) | transistors, extracted TIA alone | ≥ 10 dB | 15.8 | 12.1 | 15.5 |
| clock's mid-rail crossing to the later output's mid-rail crossing, worst of +10 and -10 mV differential input at 1.12 V common mode, trims at zero, a demux flop as load (extracted layout) (`slicer_resolution`) | transistors, extracted slicer alone | ≤ 300 ps | 220 | 286 | 168 |
| highest clk250 frequency (ring / 2 on the model) at any code that the logic drove in training, against the flow's 3.70 ns (`training_clk250_max`) | model | ≤ 270.27 MHz (project row) | 259 | 264 | 255 |
| fine range left around 500 MHz +-300 ppm after the worst drift over vdd 1.71 to 1.89 V and -40 to 125 C from a lock anywhere on that grid, at the corner's process (transistors, ring on its regulator) (`fine_range_drift`) | transistors, schematic ring on its regulator with its clock buffers, nine supply and temperature points | ≥ 0.5 % (project row) | 3.31 | 4.07 | 4.04 |
| largest move of the code nearest 500 MHz for vdd 1.71 to 1.89 V at the corner's temperature, against the corner's own supply (transistors, ring on its regulator) (`ring_drift_supply`) | transistors, schematic ring on its regulator with its clock buffers, nine supply and temperature points | ≤ 0.5 % (project row) | 0.209 | 0.375 | 0.296 |
| clock to the later output's mid-rail crossing for +-10 mV at 1.12 V common mode, with 15 % of margin on the 300 ps of row slicer_resolution (extracted slicer) (`slicer_resolution_margin`) | transistors, extracted slicer in the blocks bench | ≤ 255 ps (project row) | 220 | 286 | 168 |
| bits in which mq0 and mq1 differ from dq0 and dq4, monitor delay at codes 0 and 127 against data code 64, both slicers on one input (transistors) (`monitor_retime`) | transistors, schematic delays and demux, extracted slicers | ≤ 0 bits (project row) | 0 | 0 | 0 |
| bits of the compared words in which the monitor's decision through mq0 and mq1 differs from data slicer 0's through dq0 and dq4, monitor at its calibrated trim and the data delay code (transistor lane) (`monitor_agreement`) | transistors, extracted TIA and slicers | ≤ 0 bits (project row) | 0 | 0 | 0 |
| difference of the rising insertion delays of two delay lines at code 64 whose clocks start high and low (transistors) (`delay_start_skew`) | transistors, schematic, extracted slicer loads | ≤ 10 ps (project row) | 5.52e-10 | 8.6e-11 | 2.1e-08 |
| (max - min) / (max + min) of the regulated level over supply, temperature and load at the corner's process (transistors) (`vreg_level_drift`) | transistors, schematic regulator alone | ≤ 0.3 % (project row) | 0.204 | 0.202 | 0.207 |
| least rejection from vdd to the regulated rail from 1 kHz to 10 MHz, loads 0.1 and 2.0 mA as DC sinks and as resistors (transistors) (`vreg_psrr`) | transistors, schematic regulator alone | ≥ 30 dB (project row) | 34.3 | 32.8 | 34 |
| largest distance of the rail from its DC level 2 us after vdd reaches its level, ramps of 100 ns, 50 us and 1 ms from 0 V with no initial condition, at -40, 27 and 125 C and the corner's supply, 1 mA and 2 pF of load (transistors) (`vreg_ramp_start`) | transistors, schematic regulator alone | ≤ 1 % (project row) | 0.0214 | 0.194 | 0.000909 |
| regulator's own supply current, supply current less load current, worst of 0.1, 1.0 and 2.0 mA at the corner's condition (transistors) (`vreg_current`) | transistors, schematic regulator alone | ≤ 0.3 mA (project row) | 0.211 | 0.233 | 0.198 |
| supply energy per bit of the whole lane, clock buffers included, against the lane's own goal (transistors) (`energy_target`) | transistors, extracted TIA and slicers | ≤ 12 pJ/bit (project row) | 16.9 |  |  |
| least overlap of adjacent bands' fine ranges between 450 and 550 MHz in the ring bench alone, negative for a gap (transistors) (`ring_bench_overlap`) | transistors, schematic, extracted slicer loads | ≥ 0 MHz (project row) | 23.9 | 24.9 | 18.8 |
| least frequency step between adjacent fine codes in the bands that reach into 450 to 550 MHz, in ppm of the band's fine-0 frequency, negative where the DAC steps back (transistors) (`ring_fine_step`) | transistors, schematic, extracted slicer loads | ≥ 0 ppm (project row) | 298 | 205 | 353 |
| least frequency step between adjacent fine codes in the bands that reach into 450 to 550 MHz, in ppm of the band's fine-0 frequency, negative where the DAC steps back (ring bench, transistors) (`ring_bench_fine_step`) | transistors, schematic, extracted slicer loads | ≥ 0 ppm (project row) | 298 | 205 | 353 |
| largest phase that the ring gains over the 50 ns after a fine-code step beyond the new code's own frequency, steps 127 to 128 and back, 63 to 64, 31 to 32 and 144 to 145 in the band nearest 500 MHz, ring on its regulator with its bias and clock buffers (transistors) (`ring_fine_kick`) | transistors, schematic ring on its regulator with its clock buffers | ≤ 0.05 UI (project row) | 0.012 | 0.0089 | 0.0198 |
| as ring_fine_kick, at 1.89 V and -40 C (transistors) (`ring_fine_kick_cold`) | transistors, schematic ring on its regulator with its clock buffers | ≤ 0.05 UI (project row) | 0.0183 |  |  |
| peak pad deviation over the largest 20 to 21 ns after a 2 mA, 100 ps kick into open 200 fF pads, worse of the differential and common-mode kicks (transistors, extracted TIA, CTLE1 as load) (`open_pad_ring`) | transistors, extracted TIA with CTLE1 as load | ≥ 60 dB (project row) | 86.6 | 81.9 | 92 |
| time from a 2 mA, 100 ps differential kick into open 200 fF pads until the pad ring last falls through -20 dB of its peak (transistors, extracted TIA, CTLE1 as load) (`open_pad_ringdown_dm`) | transistors, extracted TIA with CTLE1 as load | ≤ 0.9 ns (project row) | 0.473 | 0.555 | 0.473 |
| time from a 2 mA, 100 ps common-mode kick into open 200 fF pads until the pad ring last falls through -20 dB of its peak (transistors, extracted TIA, CTLE1 as load) (`open_pad_ringdown_cm`) | transistors, extracted TIA with CTLE1 as load | ≤ 1.2 ns (project row) | 0.721 | 0.864 | 0.557 |
| peak of the common-mode input impedance a side, pads of 200 fF included, open pads (transistors, extracted TIA, CTLE1 as load) (`tia_zin_cm_peak`) | transistors, extracted TIA with CTLE1 as load | ≤ 350 ohm (project row) | 300 | 334 | 241 |
<!-- end of results table -->

### Planted faults

The planted faults in the same run were caught as follows. In `signoff/lane.toml`, `cdr_pd_swapped`
fails `logic_bench` (36 failed cases), and `ring_fine_msb_halved` fails the project row
`ring_bench_fine_step` at every corner (−32270 to −33580 ppm). That
row reads the fine steps from a `ring` bench that runs the ring's decks alone, so that the fault
reruns about 3 CPU minutes of ngspice a corner instead of the whole `blocks` bench. The fault was
first aimed at `lock_time`, but the logic with its band search from band 4 locks on the folded DAC
(note "Halved fine MSB no longer fails the lock row"), and that blindness stands in
`signoff/pending` as `fine_fold_blind`. In
`signoff/tia.toml`, `tia_rf_doubled`, planted in the drawing and the schematic alike so that LVS
still matches, fails `tia_return_loss` on the extracted TIA alone, and `tia_missing_via` leaves out
the via2 between the fop strap and the head of RFP, so that LVS fails because fop splits into two
nets. In `signoff/slicer.toml`, `slicer_missing_cross_via` leaves out the via that lands ln on the
gates of the right regeneration pair, and LVS fails on it.

## Trained codes

The codes and training figures come from the `blocks` bench of the `.ci/run` of 8c60182, and the
rows marked `lane` from its `lane` bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| CTLE codes chosen on the model (stage 1, stage 2) | 5, 0 | 0, 4 | 6, 2 |
| Data-clock delay code chosen on the model | 64 | 64 | 65 |
| Band and fine code at lock, worst run | 10, 175 | 10, 127 | 11, 87 |
| Trims at lock, data 0 to 3 and edge 0 to 3 | 0 0 0 0, 0 0 0 0 | −1 1 0 −1, 1 1 1 −1 | 0 0 0 0, 0 0 0 0 |
| Monitor trim and delay code at lock | 0, 64 | −1, 64 | 0, 65 |
| Model eye at the chosen code (mVppd, UI) | 161, 0.92 | 210, 0.92 | 170, 0.92 |
| Transistor ring against the model's table at the trained codes (ppm, `lane`) | 517 | 1 | 144 |
| Edge clocks against the slicer-input crossings, worst (UI, `lane`) | −0.002 | −0.005 | −0.001 |
| Transmitter boundaries against the ring's edge clock 0, worst (ps, `lane`) | 0.28 | 0.27 | 0.36 |
| Slicer-input common mode during the compared words (V, `lane`) | 1.18 to 1.24 | 1.12 to 1.18 | 1.23 to 1.30 |

At lock the monitor's delay code is the data delay code and its trim is its own calibrated one (or
the override of TRIM_M), and the `lane` bench takes both from the training figures `lock_trim_m`
and `lock_monitor_delay`. At ss the lane locks at fine 127, beside the fine DAC's MSB carry.

## Block figures

The block figures come from the `blocks` bench of the `.ci/run` of 8c60182. The TIA and slicer
figures and the front-end figures that include them come from the extracted TIA and slicer, and the
rest from the schematics ("TIA and slicer layout", section "Extraction beside the schematic", sets
the slicer's extraction beside its schematic).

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
| Least vds − vdsat of the TIA and CTLE1 devices that must stay saturated, 31-bit run (mV) | 166 | 17 | 180 |
| Front-end common-mode rejection at 1 GHz (dB) | 13.7 | 14.0 | 13.9 |
| Front-end common-mode rejection, least from 10 MHz to 4 GHz (dB, at MHz) | 0.6 at 126 | 0.3 at 112 | 0.9 at 142 |
| TIA common-mode input impedance a side at 1 MHz and at its peak, open pads (Ω, peak at GHz) | 20.5, 300 at 3.0 | 24.6, 334 at 2.4 | 17.6, 241 at 4.0 |
| Open pad, ring-down to −20 dB after a 2 mA kick of 100 ps, differential and common mode (ns) | 0.47, 0.72 | 0.56, 0.86 | 0.47, 0.56 |
| Open pad, residual after 20 ns below the kick's peak, worse mode (dB) | 86.6 | 81.9 | 92.0 |
| CTLE current, one stage (mA) | 1.67 | 1.71 | 1.65 |
| Delay line current at a 500 MHz clock, code 64 (µA) | 347 | 359 | 335 |
| Delay start skew, two lines whose clocks start high and low (ps) | 0.0 | 0.0 | 0.0 |
| Slicer resolution of ±10 mV at 1.2 V of common mode (ps) | 217 | 282 | 165 |
| Slicer trim step, mean over codes −4 to +4, the largest at input common modes of 1.03, 1.2 and 1.4 V (mV), and reach, the least at those common modes (mV) | 2.6, +249 / −251 | 2.9, +315 / −316 | 2.2, +222 / −223 |
| Slicer trim step at 1.2 V of input common mode, mean over codes −4 to +4, the step that the model, the margin scan and the signal detect take (mV, `scan_trim_step_mv` of `lane`) | 2.41 | 2.75 | 2.17 |
| Slicer hysteresis (mV) | 0.12 | 0.54 | 0.055 |
| Slicer kickback (mV) | 2.4 | 2.4 | 2.1 |
| Slicer clock pin (fF) | 17.0 | 16.9 | 17.1 |
| Clock buffer duty, worst of eight (%) | 47.5 | 47.8 | 46.4 |
| Worst phase error between the eight clock-buffer outputs, four periods after the start (°) | 1.14 | 1.59 | 0.90 |
| Slowest delay node at code 127 (ps) | 147 | 221 | 113 |
| Fine DAC step, worst measured band (ppm) | 526 | 544 | 526 |
| Least step between adjacent fine codes, worst measured band (ppm) | 298 | 205 | 353 |
| Ring phase gained at a fine-code step beyond the new code's frequency, worst of 127 to 128 and back, 63 to 64, 31 to 32 and 144 to 145 (UI) | 0.012 | 0.009 | 0.020 |
| The model's fine-step gain fitted from those steps (UI a DAC unit switched on) | −0.0000085 | −0.000035 | +0.0000069 |
| Regulator start, 100 ns supply ramp to within 1 % of the rail (µs from the ramp's start) | 1.11 | 1.59 | 0.83 |
| Demux edge bits outside their data word, both divider start states | 0 | 0 | 0 |

### Figures that moved between runs

Against the `.ci/run` of 4f45f8c, the ring's fine DAC steers every unit into vp or into a replica of
vp (note "Ring phase kick at a fine-code step"), and the least step between adjacent fine codes fell
from 329 / 255 / 374 to 298 / 205 / 353 ppm at tt / ss / ff, the worst phase error between the
buffer outputs rose from 0.69 / 1.06 / 0.49° (`.ci/run` of 622d80f) to 1.14 / 1.59 / 0.90°, the
ring's current rose from 0.91 to 0.98 mA at tt, and the lock code at ss moved from fine 124 to 127.
The regulator's start-up releases on the core's current (note "Regulator start-up on a slow supply
ramp"), which moved its start after a 100 ns ramp from 1.17 / 1.46 / 0.90 µs to 1.11 / 1.59 /
0.83 µs and its least supply rejection from 36.0 / 31.1 / 35.7 dB to 34.3 / 32.8 / 34.0 dB.

Against the `.ci/run` of 072afc4, the CTLE stages and the delay lines of ad34f2a draw about half
their current, the TIA's decks drive the pad through the transmitter's 50 Ω, and `blocks` measures
the open pad and the TIA's common mode.

The TIA's small-signal decks now drive each pad through the transmitter's 50 Ω to VTT (a Norton
source), as the lane does, instead of a bare current source. In scratch runs of bd0ba26 on the cells
of 072afc4, against that run's `blocks` bench, the transimpedance, now the output over the
transmitter's current, fell from 178, 202 and 157 Ω to 95, 97 and 93 Ω, the TIA's bandwidth went
from 5.0, 4.1 and 6.5 GHz to 4.6, 3.6 and 6.2 GHz on the old CTLE load (5.1, 4.0 and 7.0 GHz with
the lighter CTLE of the `.ci/run` of ad34f2a), and the transimpedance's shift for RF ±20 % fell from
about ±17 % to +8 / −10 %, because the 50 Ω takes part of the current. The return loss moved by less
than 0.3 dB.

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

## Power

The lane spends 16.9 pJ/bit at tt (18.8 mA from 1.8 V) in the `.ci/run` of 8c60182, the ring's
regulator, the monitor slicer and the fine DAC's replica of vp included, against 16.4 without the
monitor in the `.ci/run` of 622d80f and 21.1 pJ/bit in the `.ci/run` of 072afc4. The replica adds
about 0.07 mA to the ring at tt. Each block's current at tt is tabled in "RX
lane, 2 GBd NRZ on SKY130" (the README), section "Energy by block".

The monitor's slicer with its bias mirror, its delay line at code 64 and its retiming add about
0.48 mA at tt in scratch runs, 0.32 mA of it in the delay, and a scratch compared pass at tt drew
the same 0.48 mA more with the monitor than without it ("RX lane, 2 GBd NRZ on SKY130", section
"Monitor slicer"). The CI runs agree: 0.5 mA more between the two runs above.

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
- The ring's stages were not halved. The ring now runs on its own regulated rail, which draws
  0.21 mA of its own (`.ci/run` of 8c60182). The TIA's
  10 mA is now 53 % of the lane, so the goal of 12 pJ/bit needs the TIA cut, which needs the pad
  common mode servoed first.

The routed logic spends 15.8 mW at tt from the activity of a locked lane (`flow` bench of the
`.ci/run` of 8c60182, section "Results"), which is 7.9 pJ/bit at 2 Gb/s, so the whole receiver
spends 24.8 pJ/bit at tt. "Logic flow", section "Results", splits the logic's power by block.

## Recovery and start-up

The lane recovers by itself from what a board does to it. The logic's behaviour is described in
"Receive logic", sections "Training", "Loss of lock", "Signal detect", "Fine code near a rail" and
"Margin scan", and each case below is a case of the logic bench on the model. The cases from before
the monitor all passed in the `.ci/run` of 996cd28. The monitor's cases came later, and their
figures below come from the logic bench at commit 0dfdae3 on a copy of the typical set with a ninth
slicer offset. On the typical set refitted with nine offsets (commit c08e2aa), the bench at b2cf695
ran 46 cases with no failure and two listed misses, `scan_hysteresis` and `scan_payload` (section
"Known shortfalls", and "Receive logic", section "Monitor slicer on the model").

- A host restart during a frequency count can no longer merge two counts. Every request clears the
  counter and is answered by one tagged count, and a second request restarts the window. Cases
  `restart_band` and `restart_fine` restart during the band search and the fine set, and `restart_high`
  and `restart_low` with the target high and low in its band. Each ends at the band and fine code of
  a clean start. Case `restart_window_end` writes 17 restarts 0 to 16 reference cycles after a
  count has 8 cycles left, so that some answers cross the new request, and checks every count the
  search takes against the codes at which it was counted.
- A failed lock window or frequency check in LOCKED, or a signal-detect pair that finds no signal,
  goes to a LOS state that alternates a relock on the held codes with a new training, on a timer,
  until the lane locks, with no host write, and counts the loss in EVENTS (register 31).
- The signal detect tells a lost signal from a lost lock. A pair without a signal in LOCKED, or in
  LOS after a failed window or count, sets error code 12, counts a signal loss in EVENTS and raises
  STATUS bit 17. LOS then holds its timer until a pair finds the signal again, so no attempt is made
  on noise, and the first one comes 4 ticks after the signal is back. A loss with the signal present
  leaves bit 17 low and the error code as it was, and a held line (case `data_stop`) keeps its level
  beyond both thresholds, so it counts as a lost lock. Case `signal_loss` silences the transmitter
  for 100 µs with the model's noise on at calibrated trims. It read code 12 with LOS waiting 5 µs
  into the silence, made no attempt in the silence, and locked 15.9 µs after the data returned, with
  the words aligned, one loss and one signal loss. In case `data_gap` the logic's dq and eq are held
  low for 5 µs while the line goes on, the held ring may sample near the crossings in LOS, and the
  detect still saw the signal. The lane relocked 13.0 µs after the gap with error code 0 (note "Signal
  detect on the crossings after a loss").
- A lane that fails its first training with a signal present stays in FAILED until the host writes
  restart, so that a lane that cannot train on its signal does not loop. One that sees the signal go
  and come back in FAILED trains again from the band search, once for every return, and counts a
  retry in EVENTS. The pair without a signal must come after the failure, so a failure on a present
  signal never retries by itself. A failure before the calibration has ended (a band time-out, or no
  reference by then) leaves the front end muted and the detect stopped, so that lane waits for the
  host. Case `powerup_no_signal` keeps the transmitter silent from time zero for 100 µs. Its first
  training failed on noise with code 7, and the lane locked 35.8 µs after the data appeared, with one
  retry and no host write beside the CTLE codes.
- The margin scan moves only the monitor, so the lock windows, the frequency checks and the signal
  detect stay live through a scan, the CDR keeps tracking and `locked` holds. In case `scan_eye` the
  CDR's phase error stayed at most 0.123 UI during the points, against 0.116 UI in lock before the
  scan, with no checker error. Before every point and after the last one, the scan hands the monitor
  back to the detect for one pair of 76 words. A pair without a signal ends the scan with its error
  code 3, and the sequencer sees the same pair and goes to LOS with code 12. A loss that a lock
  window finds first ends the scan with code 1. Case `scan_detect_fail` writes DETECT_THRESHOLD to
  127 steps at the fifth point of a full scan, beyond the eye while the data and the lock windows
  stay good. The scan ended with code 3 after 5 points, the lane went to LOS with code 12, and it
  locked again 16.7 µs after the threshold returned to 16. Case `scan_signal_loss` silences the
  transmitter for 100 µs in the trim-high direction. The lock window ended the scan first, with code
  1, 1.3 µs into the silence and after 21 points, and the lane waited in LOS for a signal with code 12
  and one signal loss.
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
- Band, fine, trims, delay, CTLE, mute and the monitor's trim and delay each leave the logic from a
  register of its own with an asynchronous reset, so no combinational path drives a DAC. The
  sequencer decodes which of them the CDR owns from its own state names, so a renumbered state can't
  move the fine code's source.
- The band search climbs from band 4, below the target at every corner, so `clk250` never goes far
  above its lock point. The flow times `clk250` at 270.3 MHz (3.70 ns) instead of 250 MHz. The highest
  `clk250` that training reached was 251.7, 262.6 and 252.5 MHz at tt, ss and ff (`training_clk250_max_mhz`,
  project row `training_clk250_max`, `.ci/run` of 996cd28), and the flow bench of that run met every
  flow row at 3.70 ns.
- The ring has a start input on the logic's reset, which holds stage 0's input pair at a full
  differential state (note "Ring start input"). No deck holds a ring node with `.ic`. The power-up
  bench of `blocks` ramps the supply from 0 in 100 ns with no `.ic` anywhere, the ring's regulator
  and its bandgap start from it, and reset is released 2.032 µs after the ramp. The ring swings
  fully 2.95, 2.81 and 3.14 ns after the release at tt, ss and ff (`ring_start_ns`, `.ci/run` of
  8c60182), with its rail up 1.03, 0.64 and 1.29 µs before the release. The regulator's bandgap
  leaves its zero-current state on its core's current, so the regulator alone also starts after
  ramps of 50 µs and 1 ms at −40, 27 and 125 °C (row `vreg_ramp_start`, note "Regulator start-up on
  a slow supply ramp"). The lane decks start from
  their own operating point with reset asserted and release it at 2 ns.
- The ring runs on its own 1.6 V rail (`vreg`: a bandgap on the kit's PNP, an error amplifier as the
  slow loop and a flipped-voltage-follower drive of a PMOS pass device, 26.9 pF of MIM on the rail), and its
  reference current is sunk from that rail, so that vdd reaches the ring only through the regulator
  (note "Ring supply regulator"). A lane locked anywhere on the grid of vdd 1.71 / 1.80 / 1.89 V and
  −40 / 27 / 125 °C keeps at least 3.31, 4.07 and 4.04 % of fine range at the worst other point of
  the grid at the tt, ss and ff processes (project row `fine_range_drift`, `.ci/run` of 8c60182),
  against 0.5 % asked. The code nearest 500 MHz moves by at most 0.21 / 0.37 / 0.30 % with supply and
  0.58 / 0.39 / 2.12 % with temperature (note "Ring fine range against supply and temperature
  drift"). Cases `supply_temp_drift` and `supply_temp_drift_down` of the logic bench drift the
  model's ring from one end of that span to the other at 50 ppm/µs, and the lane stayed locked with
  no word error and no retrain (`.ci/run` of 622d80f).
- Every ring phase now carries one nfet as the start switch on p0 and one pfet as the one on p4, the
  fourteen copies held off, so that the start load is the same on all eight. The worst phase error
  between the clock-buffer outputs, read four periods after the start's release as the `ring` bench
  does, fell from 1.91, 2.50 and 1.69° to 0.81, 1.14 and 0.75° at tt, ss and ff (`ring_phase_error_deg`,
  `.ci/run` of 996cd28), and what is left is the start's own transient. Read 16 periods later in a scratch run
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
  4332 to 4342. Three scratch copies of 0dfdae3 did the same for the monitor's cases. With LOS deaf
  to the detect, as before the monitor, `signal_loss` missed with 4 attempts in the silence and no
  code 12, and `scan_signal_loss` missed in ACQUIRE with no signal loss counted. With FAILED never
  retrying, `powerup_no_signal` never locked after the data appeared. With the scan deaf to a failed
  detect point, `scan_detect_fail` ended on the sequencer's loss with code 1 instead of its own 3.
  None of the copies is kept as a planted fault.
- The logic bench asserts the 60 µs lock limit in its lock cases, drives every error code of the
  sequencer in some case (1 to 11 in the `.ci/run` of 996cd28, and code 12 in `signal_loss`,
  `scan_detect_fail` and `scan_signal_loss` since the monitor), and calibrates eight unequal offsets
  of up to ±40 mV to within one trim step (`offset_spread`). In the bench at 0dfdae3 that case left
  all nine trims within 0.48 steps of the ones that cancel the offsets, the monitor's at 11 against
  10.8.

## Noise and jitter budget

The noise and jitter budget of `model/budget.py` assumes the front-end noise of an ngspice `.noise`
run, 1 mV rms of slicer noise (its design limit, not simulated), 2 ps rms of transmitter jitter and a
ring jitter of 1.0 to 1.3 ps rms estimated after Hajimiri, Limotyrakis and Lee, "Jitter and Phase
Noise in Ring Oscillators" (IEEE JSSC, 1999). In the `.ci/run` of ad34f2a the front end gave 1.2,
2.3 and 1.4 mV rms at the slicer input at tt, ss and ff, and the budget's peak-distortion eye of the
fitted pulses was 111, 148 and 125 mVppd.

The budget also carries the clock path's supply jitter. The clock buffers and delay lines run on vdd,
and we assume 18 mV peak of supply noise on them above the CDR's tracking bandwidth, a sine, so
12.7 mV rms at every corner. The `blocks` bench measures the insertion delay from a buffer's input to
the delay's output with both cells stepped 1 % below and above vdd and the ring phase's swing held,
and prints the slope at code 64 as `delay_supply_ps_per_mv`. The budget multiplies it by that rms,
prints the product as `budget_delay_supply_jitter_ps`, and adds it in quadrature to the transmitter
and ring jitter in `budget_jitter_ps`. In the `.ci/run` of 622d80f the slope was 0.993, 1.363 and
0.666 ps/mV at tt, ss and ff (0.81 to 1.61 ps/mV at code 127 and about 0.01 ps/mV of it in the
buffer in scratch runs of the delay bench of fc14a45), so 12.6, 17.3 and 8.5 ps rms, and the sampling
jitter became 12.8, 17.5 and 8.8 ps rms against 2.29, 2.37 and 2.23 ps in the `.ci/run` of 0e49d7c. The sine is added
as Gaussian jitter of the same rms, which overstates its tails at 1e-12 (note "Supply jitter of the
delay lines").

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
and 1 mV rms of slicer noise, added in quadrature. σt is the 2 ps rms transmitter jitter, the ring
jitter over 100 ns and the clock path's supply jitter, added in quadrature. The model's own
transmitter and slicers carry their 2 ps and 1 mV in the harness runs, but its ring has no jitter.
The table below comes from runs made before the budget held the supply term. With it, the `blocks`
bench of the `.ci/run` of 622d80f gave 0.438, 0.344 and 0.547 UIpp at tt, ss and ff, against 0.609,
0.578 and 0.656 UIpp in the `.ci/run` of 0e49d7c, and scratch reruns of the search on that earlier
run's parameters put the bathtub's opening at 1e-12 at 0.176 to 0.732, 0.246 to 0.674 and 0.118 to
0.800 UI.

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
spans a range centred 0.02 to 0.05 UI early of the crossings. At 0.5 UIpp the SJ's steepest slope is
π × 0.5 × 1 MHz, or about 790 ppm of the bit rate, against about 390 ppm for one fine code of the
proportional path. This is consistent with the tracking error growing quickly above 0.5 UIpp. Note
that the extremes over four periods are not strictly monotonic in amplitude (at ff, in a run on the
parameters of commit c06bda1, −0.416 UI at 0.531 UIpp and −0.408 UI at 0.5625 UIpp), so the figure
should be read to about two search steps.

## Known shortfalls

These are shortfalls against the plan's block targets and two listed misses of the logic bench,
none of them a row of the specification:
- The TIA's Rc1–Cc1 network gives the open-loop amplifier a complex pole pair, but its fitted zero lies
  at 7.6 to 14 GHz on the extracted layout rather than near 1/(Cin·RF), because the network bridges
  the follower and not the pair. A third attempt found no values that move it, and the thesis's bridge
  across the pair moves it only at the cost of the complex pair (note "TIA zero, third attempt"). So
  RF still sets the bandwidth, which moves by 5 to 7 % for a 20 % step of RF. Rc1 was then chosen on
  the extraction (1.2 µm, about 390 Ω), the shortest that keeps the pair complex at every corner, and
  the slowest pole at ss is now 2.8 GHz against the 2.5 GHz target.
- The ring's regulator holds its level within 0.21 % and rejects vdd by at least 32.8 dB, but the
  pass device keeps only 110 mV at 1.71 V, and at ss its rejection is 2.8 dB above the plan's 30 dB,
  helped by a 43 fF feed of the supply onto vbg (notes "Ring supply regulator" and "Regulator
  start-up on a slow supply ramp"). Its start-up of up to 1.6 µs after a 100 ns ramp sets the 2 µs
  that reset must be held after the supply is up.
- The eye is tallest about 0.2 UI after the crossing, where the aggressors' edges are farthest, while
  the delay code the model picks keeps the data clocks near mid-UI at ff, so the height where the data
  clocks sample is 158 mVppd against 190 at best there. The delay code is still chosen by the bench
  on the model, and the logic does not yet scan the opening at each delay code with the monitor
  (`sampling_phase` in `signoff/pending`).
- The pulse responses are fitted by AC analysis and scaled to an isolated-bit transient, because the
  front end is not linear over a long run (note "Large-signal gain of the pulse responses").
- The delay cells draw 0.34 to 0.36 mA each against the 0.25 mA budget (section "Power").
- The lane spends 16.9 pJ/bit at tt against the goal of 12 (project row `energy_target`, section "Power").
- The drawn slicer decides ±10 mV in 285.8 ps at ss, 4.7 % inside the 300 ps of its row, against
  the 15 % it was sized for on the schematic (project row `slicer_resolution_margin`, "TIA and
  slicer layout", section "Decision time"), and its clock pin is 17 fF against 10 fF on the schematic.
- The transistor lane's compared pass took 5.4 to 8.0 CPU seconds a bit without device bypass, the
  most at ff, so `.ci/run` took 41.8 minutes on 8 cores (`.ci/run` of 8c60182), inside CI's limit
  of 120 and 12 minutes past its aim of 30 (bench by bench in "RX lane, 2 GBd NRZ on SKY130", the
  README, section "Running it").
- Two scan cases of the logic bench miss their tolerance of 2 codes against the model's eye at the
  monitor, on the typical parameters refitted at 8fa5e32 (logic bench of the `.ci/run` of 8c60182),
  and stand as listed misses in `signoff/pending`. With 8 mV of slicer hysteresis
  (`scan_hysteresis`) the trim-high edge after a 0 reads 25 codes against an eye at 22, and on
  payload after a training on PRBS7 (`scan_payload`) the early edge after a 1 reads −35 codes
  against an eye at −32. On the set fitted at 1b1eec6 both met the tolerance with 2 codes, and on
  that of c08e2aa both missed it by one code, so each sits at the edge of its tolerance. An eye measured on the words of each point is not tried yet (notes "Scan with
  hysteresis against an eye of four times the words" and "Scan on payload against an eye of other
  words").

## Plots

The eye, training, scan-grid and bathtub plots were drawn from the tt `lane` folder of the `.ci/run`
of 8c60182 (the bathtub's noise budget from its tt `blocks` folder). The channel plot comes from the
committed channel netlist, and the layout plots from `build/layout/tia.gds` and
`build/layout/slicer.gds`. The scan grid and the bathtub are shown and explained in "Margin scan on
the lane", section "Plots", and the two layouts in "TIA and slicer layout".

| Plot | File | Made by |
|---|---|---|
| Channel loss and crosstalk | `doc/channel.png` | `channel/plot_channel.py` |
| Slicer-input eye at tt, transistors | `doc/eye_tt.png` | `doc/plots/eye.py` |
| Training trace at tt, model, worst of eight runs (−300 ppm, reference phase 12 ns) | `doc/training_tt.png` | `doc/plots/training.py` |
| Margin-scan grid of the monitor at tt, model | `doc/scan_grid_tt.png` | `doc/plots/scan.py` |
| Bathtub at tt, model | `doc/bathtub_tt.png` | `doc/plots/scan.py` |
| TIA layout | `doc/tia_layout.png` | `layout/plot.py` |
| Slicer layout | `doc/slicer_layout.png` | `layout/plot.py` |

![Channel](channel.png)
![Eye at tt](eye_tt.png)
![Training at tt](training_tt.png)
