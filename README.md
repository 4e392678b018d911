# RX lane, 2 GBd NRZ on SKY130

This is the receive half of a 2 GBd NRZ host link on SKY130 at 1.8 V (±5 %, −40 to 125 °C). It takes
the pad to 32-bit words at 62.5 MHz, recovers its own clock from the data, and has a PRBS7 and PRBS31
checker and an eye-margin scan built in. The pad is terminated by a shunt-feedback TIA whose
open-loop amplifier uses multi-stage RC compensation (a resistive-loaded pair, a unity-feedback
source follower and an Rc1–Cc1 network), after "Techniques for Simultaneous Optimization of
Transimpedance Gain and Bandwidth for the Development of High-Speed, Low-Noise and Area-Efficient
Transimpedance Amplifier Designs" (M. B. Babar, McGill University, 2023), section 4.2. The network
gives the amplifier its complex pole pair, but its zero does not yet lie where it would take RF out
of the bandwidth ("RX lane datasheet", section "Known shortfalls"). Behind the TIA sit two CTLE
stages, eight quarter-rate StrongARM slicers (four data, four edge) and a monitor slicer beside data
slicer 0, each with an 8-bit trim DAC, and two 4:8 demuxes that share one divider, clocked by a
four-stage ring through clock buffers and 7-bit switched-load delays. The ring runs on its own 1.6 V
rail from a regulator with a bandgap reference (`vreg`), so that a locked lane holds its band over
supply and temperature without a retrain.

The logic (`rtl/`, SystemVerilog) packs the demux bits into words, trains the lane from reset and
holds the signal detect and the margin scan on a ninth, monitor slicer. A real-number model of the
lane (`model/`, SystemVerilog) is fitted at each corner from the block simulations of the same bench
run, the logic trains on it, and the transistor lane then runs at the codes that the logic found.
The TIA and the slicer are drawn (`layout/`), and every bench simulates their extractions, while
the other blocks are still schematics with estimated wire loads. The logic goes through the kit's
stock OpenROAD flow (`flow/`). The jitter tolerance is estimated on the model.

## Two commands

```
bash .ci/run     # the whole check as CI runs it, about 42 minutes on 8 cores
make lane-tt     # the transistor lane at tt through signoff sim, after its set-up
```

`.ci/run` checks the tools, installs the packages, builds, runs the tests and `signoff run` on every
configuration in `signoff/`, and prints the pending list. It calls `apt-get` for make and patch, so it
needs the rights to install packages. A configuration whose failures all stand in `signoff/pending`
ends in SIGNOFF OPEN and exits 0, as `signoff/lane.toml` did in the `.ci/run` of 8c60182 (section
"Running it").

`make lane-tt` is the main working command. It installs the Python packages and builds the channel,
the logic, the model, the layouts and the slicer's extraction, and then runs
`signoff sim signoff/lane.toml lane --corner tt`, which prints every figure of the lane bench at tt.
That takes about 30 minutes on 8 cores (the `lane` bench at tt took 29.9 minutes of wall time in the
`.ci/run` of 8c60182, beside the other benches). It then ends in make's `Error 1`, because
`signoff sim` exits 1 whenever a row that it runs misses, pending or not, and today `scan_height`,
`scan_width` and `energy_target` do. That end is expected and does not mean a broken install. The
figures printed above it are the result.

## Block diagram

```
           200 fF                                       ┌─ slicer x4 (data) ─ demux 4:8 ─┐ dq[7:0]
 tx ─ channel ─ pad ─ tia ─ ctle ─ ctle ─ slicer input ─┤          divider, rst ─┐       ├─ logic ─ word[31:0], 62.5 MHz
                                                        └─ slicer x4 (edge) ─ demux 4:8 ─┘ eq[7:0]    │   ▲
 ring (band, fine) ─ clkbuf x8 ─┬─ delay x4 (code) ────── data-slicer clocks       clk250 ────────────┘   │ ref_clk
                                └─ delay x4 (code 64) ─── edge-slicer clocks        band, fine, trims, delay, ctle, mute, rst
 vreg: the ring's 1.6 V rail from vdd, on a bandgap reference
 monitor: delay (own code) on phase 0 ─ slicer (own trim) ─ retime on data clock 2 and clk250 ─ mq[1:0]
 bias: 20 uA reference mirrored to the TIA, both CTLE stages and the nine slicer DACs, and sunk from the ring's rail
```

### Monitor slicer

The monitor is a ninth `slicer` on the slicer input with its own trim and its own bias mirror
(`o_s8`), clocked by a ninth `delay` on ring phase 0 at its own code, so that at the data delay code
it samples where data slicer 0 samples. The leaf `retime` takes its decision on the rising edge of
data clock 2, the edge on which the data demux takes slicer 0's bit, holds it to that clock's falling
edge and puts it out on `clk250` as the demux puts out bits 0 and 4. The monitor clock can then lie
about 1 UI either side of data clock 0. Beside the slicer input, the monitor loads ring phase 0 with
one more delay input, and data clock 2 and `clk250` with one minimum inverter each.

| Port of `rx_lane` | Dir | Width | Use |
|---|---|---|---|
| tm_0 to tm_7 | in | 8 | monitor trim, two's complement as each data trim |
| mdly0 to mdly6 | in | 7 | monitor delay code, middle code 64 |
| mq0, mq1 | out | 1, 1 | the monitor's decisions of the bits that leave on dq0 and dq4, on the same `clk250` edge |

The training harness prints the monitor's calibrated trim and its code once locked, which the lane
bench runs at (`lock_trim_m`, `lock_monitor_delay`). The `blocks` bench runs data slicer 0, the data
demux and the monitor on one input with the monitor at codes 0 and 127 against data code 64
(`retime.py`, two decks of 104 and 106 CPU seconds at tt), and row `monitor_retime` holds the bits in which
mq0 and mq1 differ from dq0 and dq4 at 0. In the `.ci/run` of 4f45f8c no bit of 18 differed at tt,
ss or ff, the monitor clock lay 0.73 / 0.95 / 0.54 UI before and 0.75 / 0.98 / 0.55 UI after data
clock 0 at tt / ss / ff, and the capture flop kept at least 259 ps of setup and 770 ps of hold (ss).
The lane's compared pass holds the monitor at its calibrated trim and the data code to data slicer
0's decisions (row `monitor_agreement`), and it differed on none of the 32 bits at any corner. In
scratch runs of the same deck at tt, with the monitor also at code 64, the monitor's own currents
on separate supplies were:

| Part of the monitor at tt | Current (mA) |
|---|---|
| Slicer, with its 20 µA bias mirror | 0.10 + 0.02 |
| Delay at code 64 (0.19 at code 0, 0.44 at code 127) | 0.32 |
| Retiming | 0.04 |
| Sum | 0.48 |

In a scratch compared pass at tt with the monitor at the data code and trim, the lane drew
18.76 mA against 18.28 mA without the monitor, the same 0.48 mA, and the eye where the
data clocks sample fell from 186.1 to 180.8 mVppd. The loss is spread over the bits of all four
data slicers (2.1 to 5.5 mV each), not only over slicer 0's bits, beside which the monitor makes its
decisions, and it comes from the ninth slicer's input on the slicer input. In the `.ci/run` of
4f45f8c the eyes at the best phase were 186 / 218 / 194 mVppd at tt / ss / ff, against 189 / 224 /
199 in that of 622d80f without the monitor, and the lane's energy rose from 16.4 to 16.9 pJ/bit at tt.

The compared pass prints the monitor's figures beside the lane's. In four scratch compared passes
at tt (band 10, fine 175, data delay 64, every trim 0, 32 monitor bits each) they were:

| Monitor codes | `monitor_bit_errors` | `monitor_sample_phase_ui` | `monitor_eye_height_mv` | `monitor_eye_early_ui` | `monitor_eye_late_ui` |
|---|---|---|---|---|---|
| data code 64, trim 0 | 0 | 0.503 | 181.3 | 0.425 | 0.443 |
| code 40, trim 0 | 0 | 0.226 | 99.7 | 0.150 | 0.720 |
| code 88, trim 0 | 0 | 0.785 | 118.0 | 0.706 | 0.161 |
| code 64, trim +20 | 0 | 0.503 | 181.3 | 0.425 | 0.443 |

Trim +20 is about 52 mV at 2.6 mV a step, inside the least one level of 103 mV that slicer 0's bits
reach at their sampling instants, so no bit changes. The compared pass took 6.38 CPU seconds a bit
with the monitor against 5.77 without it, run side by side. ngspice's own counts were nearly equal
(71,333 against 71,375 transient iterations, 15,061 against 15,051 accepted time points), and the
10 % comes from the larger matrix (18,610 equations against 16,893).

## Results

Every figure of this section comes from one run, `.ci/run` on a clean clone of commit 8c60182
(2026-12-23, empty HOME, CI=true, 8 cores, nothing else running), which ran `signoff run` on the three configurations at
the three corners of the specification: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff
(1.89 V, −40 °C, low R and C). The lane's energy comes from its `lane` bench and the routed logic's
power from its `flow` bench. `signoff/tia.toml` and `signoff/slicer.toml` ended SIGNOFF PASS. Every
row of the specification was met at every corner, and every planted fault was caught.
`signoff/lane.toml` ended SIGNOFF OPEN, because its project rows `slicer_resolution_margin` ("TIA
and slicer layout", section "Decision time") and `energy_target` ("RX lane datasheet", section
"Power") are missed and stand in `signoff/pending`. The stretch rows of the margin scan were missed
too ("Margin scan on the lane"). The run took 41.8 minutes and 299 CPU minutes and exited 0. In this
run the ring's regulator has a start-up that releases on the bandgap core's current, so that it
starts after supply ramps of up to 1 ms at every temperature (row `vreg_ramp_start`, note
"Regulator start-up on a slow supply ramp"), and the ring's fine DAC steers every unit into vp or
into a replica of vp, so that a fine-code step moves the ring's phase by at most 0.020 UI beyond
its new frequency, against up to 1.2 UI before (rows
`ring_fine_kick` and `ring_fine_kick_cold`, note "Ring phase kick at a fine-code step"). The model's
ring takes the fitted phase gain of a fine-code step, and the logic bench has three cases with the
lock code on the fine DAC's MSB carry. The logic bench ran 49 cases with no failure. Two of its scan
cases, `scan_hysteresis` and `scan_payload`, missed their tolerance of 2 codes against the model's
eye by one code and stand as listed misses, which the bench prints and counts apart
(`listed_misses = 2`) and `signoff/pending` holds.

`signoff/pending` holds the rows that gate nothing: the project's own rows and goals, the stretch
scan rows, and the findings of the design review that are not built yet ("Design review of the lane
plan" gives each its status). They stay open, with their best figures and the attempts made so far,
and CI prints them after every run.

In every `lane` run the transistor lane is held locked, its edge clocks within −0.002 / −0.005 /
−0.001 UI of the slicer-input crossings at tt / ss / ff in this run. The Source column names the netlist or model behind each figure. "RX lane datasheet", section
"Results", describes each source, says why the 128 noiseless bits of the PRBS rows are no bit error
rate, and holds every row of the three configurations from the same run.

| Row | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors, aggressors switching (bits compared) | extracted TIA and slicers | 0 (≥ 127) | 0 (128) | 0 (128) | 0 (128) |
| Eye height at the slicer input, best phase (mVppd) | extracted TIA and slicers | ≥ 50 | 186 | 218 | 194 |
| Eye width at the slicer input (UI) | extracted TIA and slicers | ≥ 0.40 | 0.90 | 0.91 | 0.92 |
| Eye height where the data clocks sample (mVppd, reported) | extracted TIA and slicers |  | 181 | 216 | 159 |
| Energy per bit of the lane, clock buffers, the ring's regulator and the monitor included (pJ/bit) | extracted TIA and slicers | ≤ 40 | 16.9 |  |  |
| Routed logic at 2 Gb/s, 15.8 mW at tt from the activity of a locked lane (pJ/bit, `flow` bench) | routed logic |  | 7.9 |  |  |
| Whole receiver, lane and routed logic (pJ/bit) | sum of the two rows above |  | 24.8 |  |  |
| Return loss at the pad, 10 MHz to 1 GHz (dB) | extracted TIA and slicers | ≥ 10 | 16.3 | 12.6 | 15.3 |
| Front-end peaking at 1 GHz, least code (dB) | extracted TIA and slicers | ≤ 4 | 0.0 | 0.1 | −0.1 |
| Front-end peaking at 1 GHz, greatest code (dB) | extracted TIA and slicers | ≥ 14 | 20.5 | 21.0 | 19.5 |
| Ring, band 0 fine 0 (MHz) | schematic, on its regulator | ≤ 450 | 245 | 255 | 231 |
| Ring, band 15 fine 255 (MHz) | schematic, on its regulator | ≥ 550 | 678 | 678 | 682 |
| Least band overlap in the `ring` bench alone (MHz, project row) | schematic | ≥ 0 | 23.9 | 25.0 | 18.8 |
| Least band overlap, 450 to 550 MHz (MHz) | schematic | ≥ 0 | 23.9 | 25.0 | 18.8 |
| Delay reach before code 64 (UI) | schematic | ≥ 0.3 | 0.73 | 0.95 | 0.55 |
| Delay reach after code 64 (UI) | schematic | ≥ 0.3 | 0.75 | 0.98 | 0.55 |
| Largest delay step (UI) | schematic | ≤ 0.03125 | 0.012 | 0.016 | 0.009 |
| Slicer offset after trim, worst of 20 mismatch samples (mV) | extracted slicer | ≤ 15 | 3.5 | 3.4 | 2.8 |
| Slicer offset before trim, worst of 20 (mV, reported) | extracted slicer |  | 41.0 | 42.1 | 42.4 |
| Slicer resolution of ±10 mV at 1.12 V, `signoff/slicer.toml` (ps) | extracted slicer alone | ≤ 300 | 220.1 | 285.8 | 167.5 |
| The same against 15 % of margin (ps, project row `slicer_resolution_margin`) | extracted slicer | ≤ 255 | 220.1 | 285.8 (missed) | 167.5 |
| Lock from reset, worst of ±300 ppm and four reference phases (µs) | model | ≤ 60 | 38.7 | 40.7 | 37.0 |
| Model against transistors, eye height (%) | model | ≤ 20 | 14.0 | 4.3 | 7.3 |
| Model against transistors, eye width (%) | model | ≤ 20 | 0.1 | 0.0 | 0.4 |
| Logic bench, failed cases of 49 (7.2 million ownership checks among them; 2 listed misses apart, see above) | model and RTL | 0 | 0 |  |  |
| Reset test, unknown bits of 5913 checked, every flop | RTL (Icarus) | 0 | 0 |  |  |
| Routed logic, worst setup slack at the slow and fast corners, clk250 at 270 MHz (ns) | routed logic | ≥ 0 | 0.165, 1.482 |  |  |
| Routed logic, worst hold slack at the slow and fast corners (ns) | routed logic | ≥ 0 | 0.258, 0.099 |  |  |
| Routed logic, route DRC and antenna violations | routed logic | 0 | 0, 0 |  |  |
| SJ tolerated at 1 MHz, estimate at 1e-12, the delay lines' supply jitter and the ring's fine-step gain included (UIpp, stretch) | model | ≥ 0.3 | 0.45 | 0.33 | 0.53 |
| Margin scan against the transistor eye, height (trim steps, stretch) | model scan | ≤ 1 | 17.7 | 15.4 | 22.4 |
| Margin scan against the transistor eye, width (delay steps, stretch) | model scan | ≤ 1 | 5.7 | 6.2 | 11.8 |
| Highest clk250 in training (MHz, project row, flow times 270.3) | model | ≤ 270.27 | 258.7 | 263.6 | 254.7 |
| Ring start after reset release, power-up bench (ns, reported) | schematic, on its regulator |  | 2.95 | 2.81 | 3.14 |
| Fine range left after the worst drift over vdd ±5 % and −40 to 125 °C (%, project row `fine_range_drift`) | schematic, ring on its regulator | ≥ 0.5 | 3.31 | 4.07 | 4.04 |
| Code nearest 500 MHz against vdd 1.71 to 1.89 V (%, project row `ring_drift_supply`) | schematic, ring on its regulator | ≤ 0.5 | 0.21 | 0.37 | 0.30 |
| Least fine step, blocks and `ring` bench (ppm, project rows `ring_fine_step`, `ring_bench_fine_step`) | schematic | ≥ 0 | 298 | 205 | 353 |
| Phase gained at a fine-code step beyond the new code's frequency, worst of five steps (UI, project row `ring_fine_kick`) | schematic, ring on its regulator | ≤ 0.05 | 0.012 | 0.009 | 0.020 |
| The same at 1.89 V and −40 °C (UI, project row `ring_fine_kick_cold`) | schematic, ring on its regulator | ≤ 0.05 | 0.018 |  |  |
| Regulator level over vdd, temperature and load, (max − min) / (max + min) (%, project row `vreg_level_drift`) | schematic regulator | ≤ 0.3 | 0.20 | 0.20 | 0.21 |
| Regulator's rejection of vdd, least from 1 kHz to 10 MHz (dB, project row `vreg_psrr`) | schematic regulator | ≥ 30 | 34.3 | 32.8 | 34.0 |
| Regulator's own current (mA, project row `vreg_current`) | schematic regulator | ≤ 0.3 | 0.21 | 0.23 | 0.20 |
| Rail's distance from its DC level 2 µs after vdd is up, ramps of 100 ns, 50 µs and 1 ms at −40, 27 and 125 °C (%, project row `vreg_ramp_start`) | schematic regulator | ≤ 1 | 0.02 | 0.19 | 0.00 |
| Energy per bit against the lane's goal (pJ/bit, project row `energy_target`) | extracted TIA and slicers | ≤ 12 | 16.9 (missed) |  |  |
| Delay start skew (ps, project row `delay_start_skew`) | schematic | ≤ 10 | 0.0 | 0.0 | 0.0 |
| Open pad, residual after 20 ns (dB, project row `open_pad_ring`) | extracted TIA, CTLE1 load | ≥ 60 | 86.6 | 81.9 | 92.0 |
| Open pad, ring-down, differential and common mode (ns, project rows `open_pad_ringdown_dm`, `_cm`) | extracted TIA, CTLE1 load | ≤ 0.9, ≤ 1.2 | 0.47, 0.72 | 0.56, 0.86 | 0.47, 0.56 |
| TIA common-mode input impedance, peak a side (Ω, project row `tia_zin_cm_peak`) | extracted TIA, CTLE1 load | ≤ 350 | 300 | 334 | 241 |
| Monitor retiming, bits of mq0 and mq1 against dq0 and dq4 at monitor codes 0 and 127 (project row `monitor_retime`) | schematic delays and demux, extracted slicers | 0 | 0 | 0 | 0 |
| Monitor against data slicer 0 at its calibrated trim and the data code, bits that differ (bits compared, project row `monitor_agreement`) | extracted TIA and slicers | 0 | 0 (32) | 0 (32) | 0 (32) |

## Energy by block

Each block's current at tt comes from its own deck in the `blocks` bench of the `.ci/run` of
8c60182, and the lane's total from its `lane` bench. The blocks' sum is 0.8 mA above the lane's
measured total, because each deck runs its block with its own loads and clock. The goal of 12
pJ/bit (project row `energy_target`) is 13.3 mA at tt, so 5.5 mA must still go, and the TIA's
10 mA is 53 % of the lane. The ring's fine DAC now keeps every unit on and its replica of vp
carries a copy of the ring's fixed control current, which added about 0.07 mA to the ring. The monitor (slicer, delay line and retiming) adds 0.49 mA. The routed
logic adds 15.8 mW (7.9 pJ/bit) from the activity of a locked lane. "RX lane datasheet",
section "Power", records the cuts made and tried.

| Block | Count | Current each at tt (mA) | Total (mA) |
|---|---|---|---|
| TIA | 1 | 10.05 | 10.05 |
| CTLE stage | 2 | 1.67 | 3.33 |
| Delay line, 500 MHz clock, code 64 (the monitor's among them) | 9 | 0.347 | 3.12 |
| Ring, on its 1.6 V rail | 1 | 0.98 | 0.98 |
| Ring's regulator, its own current | 1 | 0.21 | 0.21 |
| Slicer, 500 MHz clock (the monitor's among them) | 9 | 0.112 | 1.01 |
| Demux, data and edge | 2 | 0.216, 0.135 | 0.35 |
| Monitor retiming | 1 | 0.039 | 0.04 |
| Bias, 15 mirror branches of 20 µA (computed, no deck) | 1 | 0.30 | 0.30 |
| Clock buffer | 8 | 0.020 | 0.16 |
| Sum of the blocks | | | 19.6 |
| Lane, measured (`energy_pj_per_bit`) | | | 18.8 |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, and `rx_lane.spice`, which only connects them |
| `layout/` | The klayout.db drawing scripts of the TIA and the slicer, their shared primitives, the script that plots them and the merge of the slicer's extraction |
| `rtl/` | The logic, one module a file, top `rx_logic` |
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
| `doc/` | The documents below, design notes (`doc/notes/`) and plots |

| Document | File | Contents |
|---|---|---|
| RX lane datasheet | `doc/datasheet.md` | Ports, registers, operating conditions, every row of the last run, planted faults, trained codes, block figures, power by block, recovery and start-up, noise budget and jitter tolerance, known shortfalls, plots |
| Receive logic | `doc/logic.md` | The logic's modules, ports, clocks, training, loss of lock, registers, margin scan, benches, synthesis and flow runs |
| Margin scan on the lane | `doc/scan.md` | The scan against the transistor eye, the scan grid and bathtub plots, and the transistor lane at the scan's edges |
| TIA and slicer layout | `doc/layout.md` | The two drawings, their sign-off runs, the merged slicer extraction and the slicer's extraction beside its schematic |
| Logic flow | `doc/flow.md` | The OpenROAD flow, its clocks and constraints, its last results and its setup repair |
| Design review of the lane plan | `doc/design_review.rst` | Every review finding with its fix, covering run and status |

## Running it

The sign-off tool `signoff` must be installed, because the project cannot judge itself without it.
Only its last line SIGNOFF PASS means signed off. The build needs it too, because `make extract`
takes the slicer's extraction from `signoff extract`. The benches also need ngspice 45, Verilator
5.046, Icarus 13 and Yosys with `read_slang`, and the layout needs KLayout's Python module
(`$PYTHON_EXE`), Magic and netgen. The flow needs OpenROAD-flow-scripts at `$FLOW_HOME` and the PDK
at `$PDK_ROOT`. These come with the machine image. The Python packages are those of
`requirements.txt`.

| Target | What it does |
|---|---|
| `make all` | Channel netlist, Verilator binaries of the logic and the model, synthesis check, TIA and slicer layouts, merged slicer extraction |
| `make extract` | The slicer's extraction through `signoff extract`, its DAC units merged by `layout/merge_units.py` |
| `make test` | The project's tests |
| `make blocks-tt` | The `blocks` bench at tt through `signoff sim` |
| `make signoff` | `signoff run` on the three configurations |
| `make flow` | The logic through the stock OpenROAD flow and its sign-off timing, into `build/flow` |
| `make activity` | The logic bench's record of a locked lane, which the flow replays for its power (`make flow` builds it) |
| `make model-params-tt` | Refit the committed typical model parameters from a `blocks` run at tt |
| `make scan-tt` | The scan and a grid of points on the typical model, into `build/scan` |
| `make scan-plots RUN=FOLDER` | Scan grid and bathtub from the model of an earlier lane or blocks run at tt (default `build/signoff/lane.sim.lane/spec/lane/tt`) |
| `make scan-edges RUN=FOLDER [JOBS=N]` | The transistor lane at the scan's edges of that run |
| `make pending` | Print `signoff/pending` |

The logic bench's cases supply_temp_drift and supply_temp_drift_down lock the lane with the model's
ring at one end of its drift over supply and temperature, then drift the ring to the other end at
50 ppm/µs, twice what a supply ramp of 5 % in 100 µs can move the regulated ring while row
ring_drift_supply holds, and the lane must stay locked with no error and no retrain ("Receive logic",
section "Benches"). The bench reads the two ends from the `ring_drift_ppm` line of its parameter file
and fails on a file without it, and `make model-params-tt` writes the line from the `blocks` figures
`ring_drift_min_ppm` and `ring_drift_max_ppm`. The tracking loop loses lock above about 80 ppm/µs
on the ring's earlier fine step (note "Supply and temperature drift faster than the tracking loop").

CI's time in the `.ci/run` of 8c60182 on 8 cores, with nothing else running, bench by bench. The
benches of the spec group run side by side in one `signoff run`. The whole run took 41.8 minutes of
wall time and 298.6 CPU minutes (`user` 294.3 and `sys` 4.3 of `time bash .ci/run`). CPU minutes of a
bench are ngspice's own, summed over its decks, and the flow's from its own count. Wall times are
read from the first and last files that each run left in its folder.

| Bench | CPU at tt / ss / ff (min) | Wall (min) | Largest decks (CPU s at tt) |
|---|---|---|---|
| Tool checks, packages, build and tests | | 1.7 | |
| `lane` | 35.1 / 31.5 / 39.8 | 29.9 / 26.0 / 34.1 | `lane_compared` 1167, `lane_early` 232, the ten fine-step decks 127 together, `ring_lane_load0` 103, `pulse` 68 |
| `blocks` | 37.5 / 34.7 / 35.1 | 34.2 / 34.1 / 34.0 | the nine drift tables 712 together, the fine-step decks 349 (two conditions), `powerup` 142, `ring_lane_load0` 124, `retime_127` 102 |
| `offset`, 20 samples a corner, two at a time | | 14.1, from the group's start | |
| `flow`, after the offset samples | 22.5 | 22.3, from 14.1 to 36.4 | |
| `ring`, after `logic` and `blocks` | 4.2 / 3.9 / 4.3 | 10.3 / 7.2 / 7.5 | `ring_lane_load0` |
| `logic` | | 1.8 | |
| Spec group of `signoff/lane.toml` | | 36.5, set by `flow` | |
| Faults of `signoff/lane.toml` (`ring` at three corners, `logic` once) | | 3.0 | |
| `signoff/slicer.toml` and `signoff/tia.toml`, whole | | 0.6 | |
| Whole `.ci/run` | 298.6 | 41.8 (2507 s) | |

Against the `.ci/run` of 4f45f8c (37.6 minutes, 253.4 CPU minutes), the `blocks` bench grew by 9 to
12 CPU minutes a corner. The ring's fine DAC has 74 more devices, which made every ring deck about
half as dear again (the nine drift tables 712 CPU s at tt against 441), the fine-step decks add about
2.9 CPU minutes a corner and as much again at tt for 1.89 V and −40 °C, and the regulator's slow
ramps add 0.4. The lane bench runs the fine-step decks too, for the model's fit, beside its other fit
inputs. The `blocks` benches and the flow now end after the lane at ff, and the flow, which shares the
cores with them, sets the group's end. The compared pass took 6.79 / 5.44 / 8.02 CPU seconds a UI,
against 6.42 / 5.38 / 7.76 in the run of 4f45f8c, and the same code took 6.15 / 5.11 / 7.72 in a
`.ci/run` of a1ec9a5 (40.0 minutes, 286.0 CPU minutes), which shows how far the machine's speed moves
from run to run. The whole run lies 12 minutes past the aim of 30. Note "CI time against its aim of
30 minutes" gives the cuts made before this run.
