# Lane model

The lane model is real-number SystemVerilog, one module a block. It computes the slicer input only at each sampling instant, as the sum of the fitted pulse responses of the victim's bits and of the two aggressors' bits, and carries the decisions through the demux to `dq` and `eq`. It runs in Verilator 5.046 with `--timing` and in Icarus 13 with `-g2012`. Every module sets `timeunit 1fs` and `timeprecision 1fs`. Verilator 5.046 misplaces a real delay by up to a picosecond when the time unit is coarser than the precision, so the model keeps both at 1 fs. A harness without a timescale of its own needs `--timescale 1ps/1fs` in Verilator.

The package `model_params` must be compiled first in Icarus. Verilator takes the files in any order.

| File | Block |
|---|---|
| `model_params.sv` | Reads the parameter file named by `+params` |
| `tx_model.sv` | Far-end transmitter: victim pattern, two PRBS31 aggressors, ppm, phase, stop and step |
| `channel_frontend.sv` | Channel, TIA and CTLE as pulse responses, sampled at each slicer clock |
| `slicer_model.sv` | Offset, trim, hysteresis, noise and sensitivity |
| `ring_model.sv` | Phase accumulator on the band and fine table, and the eight slicer clocks |
| `delay_model.sv` | Data-clock delay, a table over its 128 codes |
| `demux_model.sv` | The ring/2 divider and the 4:8 data and edge demuxes |
| `lane_model.sv` | The top, with the ports of the logic's lane |

## Timing

The ring's phase advances at f(band, fine). Data clock k rises at the ring edge + k UI + delay(code) + aperture and edge clock k at the ring edge + (k + 0.5) UI + delay(64) + aperture, with UI = 1 / (4 f). The edge clocks thus sit half a UI after the data clocks at the middle delay code, as in the lane, where the edge clocks pass through the same cell held at code 64.

`clk250` is the divider on data clock 2. It is held low while `demux_rst` is asserted, and the word it starts with is the ring cycle of its first rising edge after the release. `dq` and `eq` change `demux_latency_ui` ring UIs after the sampling instant of that word's `dq[0]`. The logic should sample them on the falling edge of `clk250`, as the transistor bench does.

`phase_error_ui` is updated at every edge clock. It is the time of the edge clock less the nearest transmitter boundary delayed by the step-response crossing of the victim pulse, in transmitter UIs, wrapped to ±0.5 and positive when the clock is late.

## Plusargs

| Plusarg | Default | Meaning |
|---|---|---|
| `+params=FILE` | required | Parameter file |
| `+tx_ppm=R` | 0 | Transmitter frequency against 62.5 MHz × 32, positive when faster |
| `+tx_phase_ui=R` | 0 | Boundary of the first bit, in UI from time 0 |
| `+pattern=prbs7\|prbs31\|payload` | prbs7 | Victim pattern |
| `+tx_seed=N` | all ones | PRBS seed, or the payload generator's seed |
| `+aggressor_seeds=A,B` | 19088743,95790501 | PRBS31 seeds of the two aggressors |
| `+stop_at_us=R` | none | The victim holds its last bit from then, the aggressors go on |
| `+step_at_us=R`, `+step_ui=R` | none | Boundaries from then on move by the step, positive later |
| `+offsets_mv=a,...` | file | Eight slicer offsets, data 0 to 3 then edge 0 to 3 |
| `+noise_seed=N` | 1 | Seed of the slicer noise |

The payload pattern is bytes from a 32-bit linear congruential generator (multiplier 1664525, increment 1013904223, top byte, LSB first), which no PRBS checker locks to. Before its first bit the victim idles at 0, and each aggressor idles at its first bit, as on the transistor bench.

## Parameter file

One `name value [value ...]` a line, `#` to the end of a line is a comment, and blank lines are allowed. Every name below is required except `ring_weight_hz`. A name that is not in the table, a value that is not a number, a wrong count or a name given twice stops the model with `$fatal`.

| Name | Values | Unit | Meaning |
|---|---|---|---|
| `corner` | 1 word | | Corner of the block runs (tt, ss, ff) |
| `ui_s` | 1 | s | UI at which the pulses were fitted |
| `ctle` | 2 | code | CTLE1 and CTLE2 codes of the pulses |
| `pulse_step_s` | 1 | s | Grid step of the three pulses |
| `pulse_start_s` | 1 | s | Delay of the first sample after the bit's start at the transmitter, at least −1.5 UI |
| `pulse_victim` | 2 or more | V | Slicer-input response to one victim bit of +1 against a 0 of −1 |
| `pulse_aggressor_a` | 2 or more | V | The same for a bit of aggressor a |
| `pulse_aggressor_b` | 2 or more | V | The same for a bit of aggressor b |
| `v_dc` | 1 | V | Differential slicer-input offset of the front end |
| `mute_residual_v` | 1 | V | Peak-to-peak data at the slicer input with mute asserted |
| `ring_low_hz` | 16 | Hz | Ring frequency at fine 0, band 0 first |
| `ring_high_hz` | 16 | Hz | Ring frequency at fine 255 |
| `ring_weight_hz` | 9 | , Hz | One line a measured band: the band, then the weight of fine bits 0 to 7 |
| `delay_s` | 128 | s | Delay of the delay cell from input to output, code 0 first |
| `slicer_offset_v` | 8 | V | Input offsets, data 0 to 3 then edge 0 to 3 |
| `slicer_trim_step_v` | 1 | V | Threshold step of one trim code |
| `slicer_hysteresis_v` | 1 | V | Half-width of the hysteresis |
| `slicer_noise_v` | 1 | V | Input-referred noise, rms |
| `slicer_sensitivity_v` | 1 | V | Input below which the decision is set by the noise alone |
| `slicer_aperture_s` | 1 | s | Clock edge to effective sampling instant |
| `demux_latency_ui` | 1 | UI | Sampling instant of `dq[0]` to the change of `dq`, at most 24 |
| `tx_jitter_rms_s` | 1 | s | Random jitter of the victim's boundaries, rms |

A pulse is sampled at `pulse_start_s + k pulse_step_s` and interpolated linearly, and it is zero outside its samples. The slicer input is v(t) = v_dc + Σ s_n p_v(t − t_n) + the same sums over each aggressor's bits, with s_n = ±1 and t_n the start of bit n at the transmitter. The three pulses share one grid, and none may reach past 700 UI. A band without a `ring_weight_hz` line follows the straight line between its two ends. `delay_s` plus `slicer_aperture_s` must not be negative.

`model/params_tt.txt` is a placeholder typical set until `benches/rxbench/model_fit.py` writes the fitted one.
