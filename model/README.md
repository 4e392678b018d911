# Lane model

The lane model is real-number SystemVerilog, one module a block. It computes the slicer input only at each sampling instant, as the sum of the fitted pulse responses of the victim's bits and of the two aggressors' bits, and carries the decisions through the demux to `dq`, `eq` and `mq`. The top `lane_model` has the ports of the transistor lane as the logic sees them, so the logic's benches close their loops around it.

| File | Block |
|---|---|
| `model_params.sv` | Package that reads the parameter file named by `+params` |
| `tx_model.sv` | Far-end transmitter: victim pattern, two PRBS31 aggressors, ppm, phase, stop and step |
| `channel_frontend.sv` | Channel, TIA and CTLE as pulse responses, held at each slicer clock |
| `slicer_model.sv` | Offset, trim, hysteresis, noise and sensitivity |
| `ring_model.sv` | Phase accumulator on the band and fine table, and the nine slicer clocks |
| `delay_model.sv` | Data-clock and monitor-clock delay, a table over its 128 codes |
| `demux_model.sv` | The ring/2 divider, the 4:8 data and edge demuxes and the monitor's two bits a word |
| `lane_model.sv` | The top, and the phase error of the edge clocks |

The model runs in Verilator 5.046 with `--timing` and in Icarus 13 with `-g2012`, where the package must be compiled first (the order of `MODEL_SOURCES` in the Makefile). Every module has `timeunit 1fs` and `timeprecision 1fs`, because Verilator 5.046 misplaces a real-valued delay by up to a picosecond when the unit is coarser than the precision. A harness with no time scale of its own needs `--timescale 1ps/1fs` in Verilator.

## Operation

The transmitter sends bit n from t_n = (n + tx_phase_ui) UI with UI = (1 / (62.5 MHz × 32)) / (1 + tx_ppm × 1e-6). Each aggressor sends PRBS31 with its boundaries half a UI after the victim's, so that they fall at the victim's UI centres, and starts its sequence on the last such boundary before time 0, as `benches/rxbench/transmitter.py` does. Before its first bit the victim idles at 0 and each aggressor at its first bit. A step and the sinusoidal jitter move the boundaries of all three lanes, and random jitter is added to the victim's boundaries only.

The slicer input is

v(t) = v_dc + Σ s_n p_v(t − t_n) + the same sums over each aggressor's bits and its own pulse,

with s_n = 2 b_n − 1. With `mute` asserted the slicer input is ±`mute_residual_v` / 2, with the sign of the victim's own sum. Bits sent while the transmitter is silent have s_n = 0 on all three lanes, so the slicers see v_dc, the tails of the bits before and their own noise.

The ring's phase advances at f(band, fine), and a code change takes effect at once. A fine-code change also moves the phase at once by `ring_kick_ui_per_unit` UI for every DAC unit that it switches on (128 from 127 to 128, 1 from 144 to 145), as the transistor ring's step deck measures it. A drift scales every code's frequency by 1 + d × 1e-6, where d grows at the drift rate. It is brought up to date at every ring edge, and a harness may change the rate while it runs with `ring.set_drift(R)`, as a temperature ramp would change it, only much faster. `ring.hold_drift(D)` sets d to D at once and the rate to zero, and `ring.drift_end(0)` and `ring.drift_end(1)` give the least and greatest drift of the file's `ring_drift_ppm`, so that a harness can hold the ring at either end of its supply and temperature range. Data clock k rises at the ring edge + k UI + delay(code) + aperture and edge clock k at the ring edge + (k + 0.5) UI + delay(64) + aperture, with UI = 1 / (4 f). The edge clocks thus sit half a UI after the data clocks at the middle delay code, as in the lane, where the edge clocks pass through their own delay cell held at code 64. The monitor clock rises at the ring edge + delay(`monitor_delay`) + aperture, from the same table, so at `monitor_delay` = `delay` it samples where data slicer 0 samples. Both codes are read at each ring edge, so a change takes effect from the next one. Each slicer decides on its clock:

decision = (v + noise − threshold > 0), threshold = offset + trim × trim_step − h (after a 1) or + h (after a 0).

An input within the sensitivity of the threshold is decided by the sign of the noise draw alone. The noise is Gaussian with a fixed seed for each slicer (`+noise_seed` changes it). The monitor is slicer 8, with its own offset, its own trim (`monitor_trim`, coded as each byte of `trim`) and its own noise stream. A copy of the parameter file with `slicer_noise_v 0` switches the noise of all nine off.

`clk250` is the divider on data clock 2. It is held low while `demux_rst` is asserted, and the first word after the release starts on the ring cycle of its first rising edge. A word holds the data decisions of two ring cycles, `dq[0]` earliest, and the edge decisions of the same cycles, so that `eq[k]` is the edge between `dq[k]` and `dq[k + 1]` and `eq[7]` the edge before the next word's `dq[0]`. `mq[0]` is the monitor's decision of the ring cycle of `dq[0]` and `mq[1]` that of the cycle of `dq[4]`, whatever the two delay codes. All three change `demux_latency_ui` ring UIs after the sampling instant of the word's `dq[0]`. The logic should sample them on the falling edge of `clk250`, as the transistor bench does.

The demux keeps each monitor decision by its ring cycle and takes it on the falling edge of the monitor clock, 2 UI after the slicer decided. The decision of the word's second cycle is therefore in about 6 UI + delay(`monitor_delay`) after the ring edge of its first cycle, and a monitor clock later than the word's latency allows stops the model. Data words already need a latency above 8 UI, so this happens only for a delay table that spans more than 2 UI (the table of `model/params_tt.txt` spans 1.48 UI).

`phase_error_ui` is updated at every edge clock. It is the time of the edge clock less the nearest transmitter boundary delayed by the crossing of a lone rising edge at the slicer input (the victim's step response), in transmitter UIs, wrapped to ±0.5 and positive when the clock is late. With ISI the loop settles a little early of this reference, because most crossings come sooner than that of a lone edge. With sinusoidal jitter on, the reference follows the modulated boundaries, so the figure is the loop's tracking error.

## Checks

The model stops with `$fatal` in these cases:
- `+params` is missing or the file cannot be read,
- a line holds a name that is not in the table below, a value that is not a number or the wrong number of values, or a name given twice,
- a required parameter is absent,
- a data sample is taken with `mute` and `demux_rst` both low while `ctle1` and `ctle2` differ from the `ctle` codes of the pulses,
- a word, or the monitor's two decisions that go with it, is not complete when `demux_latency_ui` has passed,
- a harness asks for an end of the ring's drift while the file has no `ring_drift_ppm` or gives its least drift above its greatest,
- the pulses start more than 1.5 UI before their bit or reach past 700 UI, or the victim pulse gives no crossing.

## Plusargs

| Plusarg | Default | Meaning |
|---|---|---|
| `+params=FILE` | required | Parameter file |
| `+tx_ppm=R` | 0 | Transmitter frequency against 62.5 MHz × 32, positive when faster |
| `+tx_phase_ui=R` | 0 | Boundary of the first bit, in UI from time 0 |
| `+pattern=prbs7\|prbs31\|payload\|square` | prbs7 | Victim pattern |
| `+run_bits=N` | 32 | Ones, then as many zeros, of the square pattern |
| `+tx_seed=N` | all ones | PRBS seed, or the payload generator's seed (1) |
| `+aggressor_seeds=A,B` | 19088743,95790501 | PRBS31 seeds of the two aggressors |
| `+stop_at_us=R` | none | The victim holds its last bit from then, while the aggressors go on |
| `+silent_at_us=R`, `+silent_us=R` | none | The victim and both aggressors send a differential zero for every bit that starts in that interval |
| `+step_at_us=R`, `+step_ui=R` | none | Boundaries from then on move by the step, positive later |
| `+sj_uipp=R`, `+sj_mhz=R` | 0, 1 | Sinusoidal jitter of R UI peak to peak at R MHz on every boundary |
| `+sj_at_us=R` | 0 | The sinusoidal jitter starts from zero phase then, on the nominal boundaries |
| `+offsets_mv=a,...` | file | Nine slicer offsets, data 0 to 3, edge 0 to 3, then the monitor |
| `+noise_seed=N` | 1 | Seed of the slicer noise |
| `+ring_drift_ppm_per_us=R`, `+ring_drift_at_us=R` | 0, 0 | Every code of the ring drifts by R ppm a microsecond from then on |

A PRBS follows b[n] = b[n − order] ⊕ b[n − tap] (taps 7, 6 and 31, 28), and bit k of the seed is b[−1 − k], as in `benches/rxbench/prbs.py`. The payload pattern is bytes from a 32-bit linear congruential generator (multiplier 1664525, increment 1013904223, top byte, LSB first), which no PRBS checker locks to.

## Parameter file

One `name value [value ...]` a line. A `#` starts a comment that runs to the end of the line, and blank lines are allowed. Every name is required except `ring_weight_hz` and `ring_drift_ppm`, which only the harnesses that hold the ring at an end of its drift need.

| Name | Values | Unit | Meaning |
|---|---|---|---|
| `corner` | 1 word | | Corner of the block runs (tt, ss, ff) |
| `ui_s` | 1 | s | UI at which the pulses were fitted |
| `ctle` | 2 | code | CTLE1 and CTLE2 codes of the pulses |
| `pulse_step_s` | 1 | s | Grid step of the three pulses |
| `pulse_start_s` | 1 | s | Time of the first sample from the start of its bit at the transmitter, −1.5 UI or later |
| `pulse_victim` | 2 or more | V | Slicer-input response to one victim bit of +1 in a run of −1 |
| `pulse_aggressor_a` | 2 or more | V | The same for a bit of aggressor a |
| `pulse_aggressor_b` | 2 or more | V | The same for a bit of aggressor b |
| `v_dc` | 1 | V | Differential slicer-input offset of the front end |
| `mute_residual_v` | 1 | V | Peak-to-peak data at the slicer input with mute asserted |
| `ring_low_hz` | 16 | Hz | Ring frequency at fine 0, band 0 first |
| `ring_high_hz` | 16 | Hz | Ring frequency at fine 255 |
| `ring_weight_hz` | 10 | band, Hz, Hz | One line a measured band: the band, the weights of fine bits 0 to 7, then the curve term in Hz per fine code squared |
| `ring_kick_ui_per_unit` | 1 | UI | Phase that the ring gains at a fine-code change per DAC unit switched on, beyond the new code's frequency, a line through zero over the ring bench's fine-code steps |
| `ring_drift_ppm` | 2 | ppm | Least and greatest change of a fixed code's frequency over supply 1.71 to 1.89 V and −40 to 125 °C at the corner's process, against this table |
| `delay_s` | 128 | s | Delay of the delay cell from input to output, code 0 first |
| `slicer_offset_v` | 9 | V | Input offsets, data 0 to 3, edge 0 to 3, then the monitor |
| `slicer_trim_step_v` | 1 | V | Threshold step of one trim code |
| `slicer_hysteresis_v` | 1 | V | Half-width of the hysteresis |
| `slicer_noise_v` | 1 | V | Input-referred noise, rms |
| `slicer_sensitivity_v` | 1 | V | Input below which the decision is set by the noise alone |
| `slicer_aperture_s` | 1 | s | Clock edge to the effective sampling instant |
| `demux_latency_ui` | 1 | UI | Sampling instant of `dq[0]` to the change of `dq`, at most 24 |
| `tx_jitter_rms_s` | 1 | s | Random jitter of the victim's boundaries, rms |

The three pulses share the grid `pulse_start_s + k pulse_step_s` and may differ in length. Each is interpolated linearly and is zero outside its samples. A band with a `ring_weight_hz` line has f(band, fine) = ring_low_hz + Σ fine[k] weight[k] + curve fine², so a fine DAC that folds back shows in the model, and the curve term holds the ring's bow against its control current over the fine range. Any other band follows the straight line between its two ends. `delay_s` plus `slicer_aperture_s` must not be negative, because no clock may sample before its own ring edge.

`model/params_tt.txt` is the fitted typical set. `make model-params-tt` generates it with `benches/rxbench/model_fit.py --typical` from the `model_params.txt` that a `blocks` run at tt writes, and its first line says so. The fit writes `ring_drift_ppm` from the `blocks` figures `ring_drift_min_ppm` and `ring_drift_max_ppm` and fails when either is missing, so a set fitted before the ring bench printed them has no such line.

## Harnesses

`make model` builds five Verilator harnesses in `build/model/`, and each prints its results as `name = number`.

| Harness | Command | Prints |
|---|---|---|
| Eye | `build/model/eye/Veye_tb +params=F +out=FILE [+bits=127] [+start_s=20e-9] [+mute]` and the transmitter plusargs | `points` |
| Ring | `build/model/ring/Vring_tb +params=F +band=B +fine=N [+delay=64] [+monitor_delay=64] [+cycles=2000] [+drift=least\|greatest]` | `period_s`, `frequency_hz`, clock placement against data clock 0 in UI |
| Slicer | `build/model/slicer/Vslicer_tb +params=F +slicer=K +trim=N [+level_v=R +trials=N]` | thresholds after a 0 and after a 1, `offset_v`, `hysteresis_v`, or `ones_fraction` |
| Lane | `build/model/lane/Vlane_tb +params=F [+band=7 +fine=75 +delay=64 +limit_us=4 +settle_us=1]` and the model's plusargs | PRBS7 errors of `dq`, edge-bit pairing, mean phase error |
| Monitor | `build/model/monitor/Vmonitor_tb +params=F [+band=7 +fine=75 +delay=64 +trim=0 +trim_steps=0 +delay_steps=0 +limit_us=4 +settle_us=1]` and the model's plusargs | PRBS7 errors of `dq`, ones and zeros of data slicer 0 on which `mq` differs, `mq` against the bit before |

`model/harness/tx_tb.sv` (the victim's boundary jitter) is built by the tests in Icarus only.

The eye harness runs the transmitter at the file's `ui_s` (with `+tx_ppm` on top) without jitter, and writes the slicer input on a grid of 64 points a UI from `start_s` to one UI past the crossing of the last bit. The file begins with four lines:

```
# ui_s 5.000000000e-10
# first_bit_s 2.000000000e-08
# crossing_s 8.569019965e-10
# bits 1110101001...
```

The listed bits are the victim's first `bits` bits that start at or after `start_s`, and `first_bit_s` is the start of the first of them. Then come `time value` rows in seconds and volts. `measure.eye(t, v, ui_s, first_bit_s + crossing_s, bits)` gives the model eye with each UI taken from crossing to crossing.

The monitor harness sets the monitor's trim and delay code `trim_steps` and `delay_steps` from data slicer 0's (`+trim` sets all eight data and edge trims) and compares `mq[k]` with `dq[4k]` of the same word from `settle_us` on. It also counts the compared bits on which `mq[k]` equals the bit before `dq[4k]`, so that a monitor one UI early shows as such.

The lane harness releases `demux_rst` at 20 ns and checks each received bit against the two before it in PRBS7 from `settle_us` on, so it needs a transmitter that matches the ring (band 7, fine 75 of the first, hand-written parameter set, which the fitted set has since replaced, ran at +346 ppm).

With that first parameter set, the lane harness simulated 100 µs of lane in 1.6 s of CPU in Verilator (61 µs a CPU second, `build/model/lane/Vlane_tb +params=model/params_tt.txt +limit_us=100 +tx_ppm=345.967`) and 1 µs in 3.1 s in Icarus. Pulses of the fitted length (1057 samples from −0.5 ns to 16 ns) brought the Verilator figure down to about 50 µs a CPU second.

## Tests

`tests/test_model.py` builds the harnesses with `make model` and runs them on `tests/cases/model/single_cursor.txt` and on copies of it with one line changed. The case has a victim pulse of a single 100 mV cursor one UI wide, silent aggressors, a ring table whose band 8 runs at exactly 500 MHz at fine 0 and has its fine MSB halved, and drift ends of −15000 and +12000 ppm. The monitor tests add a post-cursor of 50 mV over the next UI, so that the bits where data slicer 0 samples are ±50 and ±150 mV. With the noise off, the monitor at the data codes then agrees on every bit, 30 trim steps (60 mV) high differ on some ones and no zeros (and the reverse for low), and 40 codes (200 ps) early it decides the bit before on every compared bit. Two of the tests build the eye and transmitter harnesses in Icarus, and the Icarus eye must match the Verilator eye to 10 µV.
