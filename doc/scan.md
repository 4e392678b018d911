# Margin scan on the lane

The margin scan runs in the logic after lock (`rtl/margin_scan.sv`) on the monitor, a ninth slicer
with its own trim and its own delay line from ring phase 0, which samples beside data slicer 0. It
steps the monitor's trim for voltage and its delay code for time, compares every monitor decision
with data slicer 0's decision of the same bit, and reports the last point on each side at which the
two never differed, each edge the mean of the two previous-decision classes, so a mean edge can be a
half step. The data slicers, their trims, their delay code and the CDR are never moved, so the scan
runs on live traffic of any pattern, and signal-detect points on the same slicer are interleaved
with its points. "Receive logic", section "Margin scan", describes the walk, the classes, the
detect points and the registers.

## Scan against the transistor eye

We take the scan's eye to reach half a step beyond each last error-free point:
- height = `scan_trim_high` − `scan_trim_low` + 1 trim steps,
- width = `scan_delay_late` − `scan_delay_early` + 1 delay codes.

The `lane` bench (`benches/rxbench/scan.py`) runs the training harness twice more with `+scan=1`, on
the corner's fitted model and at the CTLE and delay codes chosen on the model, once with
`+quiet_scan=1`, which sets the nine slicer models' noise to 0 once the lane has locked, just before
the scan, and once as fitted. Both repeat the worst of the eight training cases, because the
transistor lane runs at that case's band, fine code and trims, and the bench fails unless each
harness run trains to those same codes again, the monitor's trim and delay included. The noise goes
only after the training, because a training without it can end on another fine code (note
"Noiseless scan that trained elsewhere"). The transistor side is the eye of the same lane run at the monitor's sampling point: the
compared pass reads the monitor clock's place in data slicer 0's bits (`monitor_sample_phase_ui`)
and takes the eye at that phase over every compared bit, because over its long record the scan meets
every position of the PRBS7 pattern. Its height is `monitor_eye_height_mv`, and `monitor_eye_early_ui`
and `monitor_eye_late_ui` are how far the phase can move either way before some bit reaches 0 V.
Those two are turned into fractional monitor codes through the model's `delay_s` table from the data
delay code, so that both widths count the same codes.

| Figure | Definition |
|---|---|
| `scan_height_error_steps` | \|height − `monitor_eye_height_mv` / trim step\|, noiseless scan |
| `scan_width_error_steps` | \|width − (late code − early code of the transistor eye)\|, noiseless scan |

The trim step is `slicer_trim_step_v` of the model parameters. The bench also prints the scan's own
figures (`scan_height_steps`, `scan_width_steps`, `scan_height_mv`, `scan_width_ui`, the four edges
and both classes of each trim edge, and the largest CDR phase error during the scan,
`scan_phase_error_max_ui`), the transistor eye in the same steps (`scan_transistor_height_steps`,
`scan_transistor_width_steps`, `scan_transistor_delay_early` and `scan_transistor_delay_late`), and
every scan figure once more with the model's noise, under the same name ending in `_noise`. A scan
that fails, that moves a data code or the CDR's gear, or that trains elsewhere leaves the two rows
without figures, so they fail, while the other rows of the lane are still judged. The lane's own
row `monitor_agreement` holds the monitor at its calibrated trim and the data code to data slicer
0's decisions on the compared words.

Note that the scan counts differences over thousands of words while the model's CDR follows the
data, while the transistor eye is the inner eye of 128 noiseless bits on a lane held locked, whose
transmitter follows the ring. The scan's eye is therefore expected to be the smaller of the two.

| Figure | tt | ss | ff |
|---|---|---|---|
| Scan height against the transistor eye (trim steps, row `scan_height`, ≤ 1), without and with noise | 17.7, 18.7 | 15.4, 15.4 | 22.4, 22.4 |
| Scan width against the transistor eye (delay codes, row `scan_width`, ≤ 1), without and with noise | 5.7, 6.2 | 6.2, 6.2 | 11.8, 12.8 |
| Scan height, noiseless (trim steps, mVppd) | 57.5, 139 | 63, 173 | 51, 110 |
| Scan width, noiseless (delay codes, UI) | 68.5, 0.80 | 50.5, 0.77 | 93, 0.81 |
| Transistor eye at the monitor in the same steps (trim steps, delay codes) | 75.2, 74.2 | 78.4, 56.7 | 73.4, 104.8 |
| Transistor eye at the monitor (mVppd, and the monitor's phase in UI) | 181, 0.50 | 216, 0.50 | 159, 0.51 |
| Model's own eye at the data code over the 127 bits of its choice pattern (mVppd) | 156 | 207 | 122 |
| Trim edges, high and low (steps) | +28.5, −28 | +32.5, −29.5 | +25.5, −24.5 |
| Trim edges after a 0 and after a 1 (steps) | +27 / +30, −28 / −28 | +31 / +34, −31 / −28 | +23 / +28, −27 / −22 |
| Delay edges, early and late, scan and transistor (codes from the data code, in brackets) | −35, +32.5 and −36.7, +37.6 (64) | −25, +24.5 and −28.0, +28.7 (64) | −48, +44 and −54.4, +50.4 (65) |
| Largest CDR phase error during the scan (UI) | 0.122 | 0.127 | 0.120 |
| Trim step (mV) and mean delay step over the scan's eye (UI) | 2.41, 0.0117 | 2.75, 0.0153 | 2.17, 0.0087 |

The figures come from the `lane` bench of the `.ci/run` of 8c60182 at each corner, at 256 words a
point. The scan of the data slicers that this one replaced missed by 20.2 / 18.6 / 23.7 trim steps and
10.5 / 9.4 / 16.2 delay steps in the `.ci/run` of 622d80f.

Both rows still miss at every corner, and they are stretch rows that stay in `signoff/pending`. Two
causes stand out, and both are the model's:
- Height. The model's own eye at the data code is 25 / 9 / 37 mVppd below the transistor eye at the
  monitor (10 / 3 / 17 trim steps), which is the pulse fit of the model (project goal
  `model_eye_target`). The rest, 17 / 34 / 12 mVppd, is what the scan's long record meets beyond the
  127 bits of the choice pattern: other aggressor patterns and the CDR's phase wander.
- Width. The model's CDR wanders by up to 0.12 to 0.13 UI while the scan counts, which is 10 / 8 / 14 delay
  codes at tt / ss / ff, while the transistor lane is held on the ring's own edges. The scan's edges
  come in by less than that on each side, and most at ff, where a code is smallest.
The model's slicer noise moved the edges by up to one code or step at tt and ff and not at all at ss
(the `_noise` figures). Note
"Margin scan against the transistor eye" records the attempts.

## Plots

`make scan-plots RUN=FOLDER` draws two plots from the model of an earlier lane or blocks run at tt
(`doc/plots/scan.py`). The scan grid (`doc/scan_grid_tt.png`) is the count of differing bits over the
monitor's trim offset and delay code that the harness writes with `+scan_grid`, every
`GRID_TRIM_STEP` trim steps and every `GRID_DELAY_STEP` codes (4 and 4 by default, points of 256
words).

![Margin-scan grid of the model at tt](scan_grid_tt.png)

Both committed plots were drawn by `doc/plots/scan.py` with grid steps of 4 and 4 from the model of
the tt `lane` folder of the `.ci/run` of 8c60182, with the noise budget of the tt `blocks` folder of
the same run (`make scan-plots`). The grid counts the bits on which the monitor differed from data
slicer 0 at each monitor trim and delay code, with the model's noise. That run's scan with the noise
gave +27.5 and −28 trim steps and −34 and +33 delay codes from data code 64, and the transistor
eye at the monitor was 181 mVppd. The dashed box is the scan's eye (half a step beyond each mean
edge), and the cross is the data slicers' point.

The bathtub (`doc/bathtub_tt.png`) is the estimated bit error rate against the sampling phase. At each
phase, the error rate is the mean over the bits of the chance that noise and jitter put the sample on
the wrong side of a zero threshold. It assumes:
- the model's slicer input for the 127 bits of the choice pattern (PRBS7, both aggressors on PRBS31)
  at the chosen CTLE codes, so that the intersymbol interference is only what that pattern holds and
  not the worst case of the peak-distortion eye of `model/budget.py`,
- Gaussian noise at the slicer input (`budget_noise_mv`, the front end's `.noise` run and 1 mV of
  slicer noise) and Gaussian sampling jitter (`budget_jitter_ps`, the transmitter, the ring and the
  clock path's supply), both taken from the budget of the same run, independent of each other and of
  the data,
- jitter integrated over ±8 sigma on a grid of a tenth of a sigma, not linearised about the sample,
  so that a sample moved across a bit boundary is read in the neighbouring bit.

![Bathtub of the model at tt](bathtub_tt.png)

When the bathtub was drawn from the `.ci/run` of 996cd28, the model chose CTLE codes 6 and 0 and
delay code 64, and its budget gave 1.46 mV and 2.29 ps rms. The rate stayed below 1e-12 over 0.83 UI,
and at the phase where the data clocks sampled (0.46 UI) it lay far below the plot's floor of 1e-24.
The committed bathtub was redrawn from the `.ci/run` of 8c60182, whose model chose CTLE codes 5 and 0
and delay code 64 at tt, with a budget of 1.56 mV and 12.8 ps rms, the clock path's supply jitter
included (note "Supply jitter of the delay lines"). The rate stayed below 1e-12 over 0.58 UI, and at
the phase where the data clocks sampled (0.45 UI) it lay far below the plot's floor of 1e-24.

## Transistor lane at the scan's edges

`make scan-edges RUN=FOLDER [JOBS=2]` reuses the model parameters and lock codes of an earlier lane
run at tt (`benches/scan_edges.py`, where `--points` runs some of the points alone). It repeats the
noiseless scan on that model, then runs the transistor lane (`lanerun.run`) at eight points with the
monitor at the scan's edges and writes each into `build/scan_edges/results.csv`, a point that fails
to run with its error. The data and edge slicers keep their trained codes at every point. Because
the transistor lane decides both previous-decision classes at once, the trim points are taken at the
nearer class edge on each side, which neither class failed, and one step beyond it. The harness
prints the delay edges only as the mean of their classes, so a half step is rounded toward the
trained code. The monitor sees 32 of the 128 compared bits, those of data slicer 0.

We ran all eight points at tt, four at a time, on the tt folder of a `lane` run on 906ed27 (a merge
whose cells, model and receive logic equal those of 811e29f up to comments), data delay code 64,
every trim 0. The eight lane runs took 202 CPU minutes and 49 minutes of wall time. At that commit
the noiseless scan still took the noise out from reset, on a copy of the parameters, and at tt it
trained to the lane's codes and found +28 and −27.5 trim steps and −34 and +33 delay codes, as in
the lane run itself.

| Point | Monitor trim (steps) | Monitor delay code | Model | Monitor bits against data slicer 0 (of 32) | Monitor phase (UI) | Data bit errors (of 128) |
|---|---|---|---|---|---|---|
| `trim_high_pass` | +27 | 64 | error-free | 0 | 0.503 | 0 |
| `trim_high_fail` | +28 | 64 | errors | 0 | 0.503 | 0 |
| `trim_low_pass` | −27 | 64 | error-free | 0 | 0.503 | 0 |
| `trim_low_fail` | −28 | 64 | errors | 0 | 0.503 | 0 |
| `delay_early_pass` | 0 | 30 | error-free | 0 | 0.109 | 0 |
| `delay_early_fail` | 0 | 29 | errors | 0 | 0.098 | 0 |
| `delay_late_pass` | 0 | 97 | error-free | 1 | 0.892 | 0 |
| `delay_late_fail` | 0 | 98 | errors | 1 | 0.904 | 0 |

Every point ran to its end, and the data slicers decided every bit at every point, so moving the
monitor did not disturb the lane. The four trim points sit 27 or 28 steps (65 to 68 mV) from the
monitor's calibrated threshold, inside the transistor eye of 181 mVppd at its phase (75 steps), so
none of them failed on transistors while the model found errors one step beyond its edges. In time
the monitor still agreed with data slicer 0 on every bit at 0.10 UI after the crossing, and at the
late side it differed on one bit already at the scan's last error-free code (97, 0.89 UI), where
the eye read from the slicer input reached to 0.95 UI (`monitor_eye_late_ui` 0.443 from a phase of
0.503). What decided that bit was not examined. So the transistor monitor fails first on the late
side, near the scan's late edge, while the scan's early edge lies inside the transistor eye. Note
that 32 noiseless bits are few, so a point can pass on transistors where the model found a rare
error.
