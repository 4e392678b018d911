# Margin scan on the lane

The margin scan runs in the logic after lock (`rtl/margin_scan.sv`). It steps the four data-slicer
trims together for voltage and the data-clock delay code for time, counts errors against its own
PRBS reference, and reports the last error-free point on each side of the trained point, each edge
the mean of the two previous-decision classes, so a mean edge can be a half step. "Receive logic",
section "Margin scan", describes the walk, the classes and the registers.

## Scan against the transistor eye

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
sample. On a copy of the typical parameters with the victim pulse scaled by the same ratio in the
release run of 118ca23 (189/150), the scan's height came within 2.5 trim steps of the transistor eye,
while its width did not move. The model's
noise takes about 2 trim steps (note "Margin scan against the transistor eye", which records the
three attempts).

## Plots

`make scan-plots RUN=FOLDER` draws two plots from the model of an earlier lane or blocks run at tt
(`doc/plots/scan.py`). The scan grid (`doc/scan_grid_tt.png`) is the error count over trim offset and
delay code that the harness writes with `+scan_grid`, every `GRID_TRIM_STEP` trim steps and every
`GRID_DELAY_STEP` codes (4 and 4 by default, 2016 points of 256 words, 5.4 minutes on one core).

![Margin-scan grid of the model at tt](scan_grid_tt.png)

Both committed plots were drawn by `doc/plots/scan.py` with grid steps of 4 and 4 from the model of
the tt `lane` folder of the `.ci/run` of 622d80f, with the noise budget of the tt
`blocks` folder of the same run (`make scan-plots`). That run's scan walk gave +27.5 and −28.5 trim
steps and −33.5 and +32.5 delay codes, 0 errors in 128 transistor bits and a transistor eye of 189 mVppd
and 0.91 UI. The dashed box is the scan's eye (half a step beyond each mean edge), and
the cross is the trained point.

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
The committed bathtub was redrawn from the `.ci/run` of 622d80f, whose model chose CTLE codes 5 and 0
and delay code 64 at tt, with a budget of 1.59 mV and 12.8 ps rms, the clock path's supply jitter
included (note "Supply jitter of the delay lines"). The rate stayed below 1e-12 over 0.58 UI, and at
the phase where the data clocks sampled (0.46 UI) it lay far below the plot's floor of 1e-24.

## Transistor lane at the scan's edges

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
