# Margin scan against the transistor eye

## What failed

The stretch rows `scan_height` and `scan_width` allow the scan's eye to lie one trim step and one
delay step from the transistor eye. In the release run of commit 118ca23 the scan's height missed by
23.5, 23.4 and 27.9 trim steps at tt, ss and ff, and its width by 8.7, 6.9 and 12.5 delay steps. The
tt and ss figures are those of the CI run of 86c96d5, whose ff lane stopped before its scan.

## Cause

The scan runs on the fitted model, and the model's eye is smaller than the transistor eye. At tt the
model's eye over the 127 bits of its choice pattern was 150 mVppd at the trained delay code against
189 mVppd on transistors where the data clocks sample (release run of 118ca23). That is about 17 trim
steps of 2.21 mV before the scan has counted anything.

The model's slicer noise (1 mV rms) and transmitter jitter (2 ps rms) take a smaller share. We ran
the training harness with `+scan=1` at CTLE codes 6 and 0 on `model/params_tt.txt` three times (256
words a point, the default reference phase and offset, delay code 64): as it is, on a copy with
`slicer_noise_v` and `tx_jitter_rms_s` set to 0, and on a copy whose victim pulse is scaled by
189/150, the transistor eye where the data clocks sample over the model's eye at the trained delay
at tt. The third copy is a diagnostic, since its scale comes from the transistor run, and is not a
model that the bench could fit.

| Parameters | Trim edges, high and low (steps) | Delay edges, early and late (codes) | Height, width (steps) |
|---|---|---|---|
| as committed | +31.5, −28.5 | −30, +32 | 61, 63 |
| no slicer noise, no transmitter jitter | +32.5, −29.5 | −29.5, +32 | 63, 62.5 |
| victim pulse scaled by 189/150 | +45, −42 | −30.5, +31 | 88, 62.5 |

So the noise closes the scan's eye by about 2 trim steps, and its delay edges move by half a step,
which is the scan's resolution. With the victim pulse scaled, the height comes within 2.5 steps of
the transistor eye (85.5 steps in the release run of 118ca23), so the height miss is the model's pulse
fit. The width does not move with the pulse's scale, and stays 8 steps short of the transistor eye
(70.7 steps in the same run). Its cause was not isolated in these runs. One candidate is that the
scan moves the data-clock delay that the phase detector also uses, so the CDR is pulled while the
scan counts near the eye's edges.

## Fix

Not fixed. One scan design has been built and measured (errors classed by the bit received four UI
earlier, the two class edges averaged), and the two copies above are the second and third recorded
attempts, each a diagnostic on the model rather than a change to the design. The planned
fixes are a monitor slicer with its own trim and delay beside a data slicer, so that the scan never
moves the data clocks, and pulses fitted to a transistor transient of the front end, so that the
model's eye comes within 5 % of the transistor eye. Both rows stay in `signoff/pending` until then.

## On the monitor slicer

The scan now steps a monitor slicer beside data slicer 0 and leaves the data clocks and the CDR
alone, and the rows compare a scan without the slicers' noise with the transistor eye at the
monitor's sampling point (the fourth attempt, "Margin scan on the lane", section "Scan against the
transistor eye"). In the `.ci/run` of 4f45f8c the height missed by 17.2 / 13.6 / 22.9 trim steps and
the width by 5.2 / 5.9 / 14.3 delay codes at tt / ss / ff, against 20.2 / 18.6 / 23.7 and 10.5 / 9.4 /
16.2 for the scan of the data slicers in the `.ci/run` of 622d80f. So the monitor took 1 to 5 trim steps
off the height's miss and 2 to 5 codes off the width's, and the rest is the model's:
- The model's eye at the data code over the 127 bits of its choice pattern lies 25 / 8 / 37 mVppd
  below the transistor eye at the monitor (181 / 215 / 159 mVppd). That is the pulse fit, which a
  model fitted to a front-end transient is meant to close.
- The scan's long record loses a further 17 / 29 / 12 mVppd against those 127 bits, from other
  aggressor patterns and from the CDR's phase wander.
- The model's CDR wanders by up to 0.12 UI during the scan (11 / 8 / 14 delay codes), while the
  transistor lane is held on the ring's own edges, and the scan's delay edges lie 2 to 8 codes inside
  the transistor eye on each side, most at ff.

The transistor lane at the scan's eight edge points at tt (`make scan-edges` on a lane run of 906ed27)
agreed with data slicer 0 on every one of the 32 monitor bits at all four trim points and at both
early points, and differed on one bit at both late points, codes 97 and 98. Moving the monitor never
disturbed the data slicers (0 errors in 128 bits at every point).

Not tried yet: a scan on a model whose CDR holds the ring's phase, which would separate the wander
from the eye, and a comparison over the very words that the scan counts.
