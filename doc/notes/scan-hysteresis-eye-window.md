# Scan with hysteresis against an eye of four times the words

## What failed

The logic bench case scan_hysteresis, which scans on a copy of the typical parameters with
`slicer_hysteresis_v` at 8 mV, missed its tolerance of 2 codes once the parameters were refitted with
nine slicer offsets (commit c08e2aa). Run alone at commits 3e9fa2b and 91aa927, the scan ended
without an error, no data code moved and the phase error stayed at most 0.1266 UI. Its class edges
against the model's eye at the monitor read:

| Direction | After a 0 | After a 1 | Eye after a 0 | Eye after a 1 |
|---|---|---|---|---|
| Trim high (steps) | 23 | 33 | 23 | 32 |
| Trim low (steps) | -32 | -24 | -32 | -25 |
| Delay early (codes) | -33 | -33 | -31 | -30 |
| Delay late (codes) | 30 | 29 | 30 | 28 |

The early edge after a 1 lies 3 codes outside the eye. On the scratch parameter copy of commit 0dfdae3
the same edge read -32 against -30, a difference of 2.

## Cause

We first checked that the eye is measured on the scan's definition. The testbench's eye takes the
monitor's offset, its trim in use and the hysteresis toward the previous decision, as the slicer
model does. Its class is its own noiseless decision four UI earlier, while the scan's is the
monitor's decision. The two agree up to the first error of a direction, which is where an edge lies.
The bits differ. The eye is the worst over 1024 words of lock before the scan, 8185 samples, and each
scan point counts 256 words, 2048 samples, later on.

Two scratch copies of the testbench, at 3e9fa2b and c489f8d, showed where the 3 codes come from.

- A noiseless copy of the monitor, evaluated at the scan's own sampling instants in the early
  direction with the class of the monitor's actual previous decision, made no error up to step 32,
  1 of 1032 after a 1 at step 33, and 5 of 1015 and 4 of 1033 at step 34. The monitor itself made 0
  at step 33 and 6 and 4 at step 34. So the scan agrees with its own samples, and its last step is
  the monitor's noise.
- The eye's early edge after a 1 was set by single samples at CDR phase errors of -0.10 to -0.12 UI,
  the last at sample 2383 of 8185 with -0.1175 UI, which took it from 32 to 30. The phase error over
  the eye's window averaged -0.042 UI and ranged from -0.122 to 0.031 UI. Over each point of the early
  direction it averaged -0.040 to -0.046 UI and reached 0.105 to 0.126 UI in magnitude. The eye's four
  times as many samples catch a worst pattern at a phase peak, and the points at steps 31 and 32 did
  not.

Reruns of the case alone at 3e9fa2b moved the difference with the noise. With `+noise_seed=2` and 3
the largest difference was 2 codes, the early edge after a 1 at -33 against -31. On a diagnostic copy
of the parameters without slicer noise it was 1 code, and on one without transmitter jitter 3 codes,
there the trim-low edge after a 0 at -35 against -32.

The tolerance of 2 codes holds one step for the slicer noise and one for the scan's windows. Here
the windows took 2 codes and the noise 1.

## Fix

None yet. The eye's definition is right for a slicer with hysteresis, so the case stays in the bench
as a listed miss, and SCAN_TOLERANCE is unchanged. An eye measured on the very words of each scan
point is not tried yet.
