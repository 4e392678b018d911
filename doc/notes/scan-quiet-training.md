# Noiseless scan that trained elsewhere

## What failed

The `lane` bench at ff in the `.ci/run` of 811e29f printed no scan figures, so rows `scan_height`
and `scan_width` were not measured there. The scan without the model's noise ran on a copy of the
parameter file with `slicer_noise_v` set to 0, and its harness run trained to another fine code than
the transistor lane ran at, which the bench refuses. The runs at tt and ss trained to the same codes.

## Cause

The copy took the slicers' noise out from reset, so the training itself changed. The CDR's votes on
the edge slicers and the frequency search's last steps see other decisions without the noise, and at
ff that was enough to end the fine set one code away.

## Fix

The training harness takes `+quiet_scan=1` and sets the nine slicer models' noise to 0 only once the
lane has locked, just before it starts the scan, so both harness runs share the training and its
codes. On the ff parameters of that run, the harness with and without `+quiet_scan=1` printed the
same training figures (fine 88), and the scans differed by up to one code (trim edges +25 / −24.5
against +24.5 / −25, late delay edge +44 against +43).
