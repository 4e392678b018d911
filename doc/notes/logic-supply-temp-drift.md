# Supply and temperature drift faster than the tracking loop

## What failed

The logic bench's cases supply_temp_drift and supply_temp_drift_down start the model's ring at one
end of `ring_drift_ppm` and, once locked, drift it to the other end in 100 µs. The committed typical
set has no such line yet, so we ran `python3 benches/logic.py --no-build --params COPY` at 085f7f6 on
copies of `model/params_tt.txt` with the line added. Both drift cases missed at ±15000 ppm and at
±4000 ppm, and every other case passed. In each miss the lane lost lock during the ramp, counted
hundreds of bit errors or more and went through relocks on the held codes, while the fine code
stayed 29 codes or more from either rail. Run alone by a scratch driver around the same binary, the
two cases passed up to ±3000 ppm:

| Span (ppm) | Rate (ppm/µs) | supply_temp_drift | supply_temp_drift_down |
|---|---|---|---|
| ±1000 | 20 | pass, fine 61 to 56 | pass, fine 198 to 205 |
| ±2000 | 40 | pass, fine 59 to 51 | pass, fine 198 to 208 |
| ±3000 | 60 | pass, fine 59 to 46 | pass, fine 197 to 215 |
| ±4000 | 80 | miss, 4 losses, 690 errors | miss, 5 losses, 683 errors |
| ±15000 | 300 | miss, 1 loss, 11301 errors, code 8 | miss, 1 loss, 10866 errors, code 8 |

The driver measures the ring places as the bench does and runs only the two cases. It is not
committed.

## Cause

A scratch copy of the testbench printed the net vote of every lock window. At 80 ppm/µs the windows
in the ramp held −23 to −51 net votes against the limit of ±32, and the first one past the limit, 4 µs
into the ramp, was a loss.

In the tracking gear the integrator moves 1/64 code a vote, and a fine code is about 360 ppm of the
ring in bands 8 and 9. A word lasts 16 ns, so the integrator can follow at most about 350 ppm/µs
with every word voting the same way, and a ramp of R ppm/µs needs a share of about R / 350 of the
words voting net one way. A lock window allows 32 net votes in 128 words, a quarter, so every window
fails above about 88 ppm/µs, and the spread from window to window already fails some at 80 ppm/µs.

At ±15000 ppm the range is short as well. The span needs about 84 fine codes, and the lock codes of
61 and 197 leave 53 and 50 codes to the rail check, so the cases would miss at that span with any
loop gain.

## Fix

The tracking loop was left as it is. The cases now drift at a stated 50 ppm/µs instead of the whole
span in 100 µs: a supply ramp of 5 % in 100 µs moves the regulated ring by at most 25 ppm/µs while
row ring_drift_supply holds (0.5 % for 10 % of supply), and temperature moves it far slower. The
ring's fine step also grew from about 360 to about 520 ppm with its wider fine range, so each vote of
the integrator moves the ring further. On the typical set refitted on the regulated ring (span −1986
to +7661 ppm) both cases passed in the logic bench of the `.ci/run` of 622d80f, and on a copy with
the tracking integrator cut both missed ("Receive logic", section "Benches").

A faster loop was tried first, and not made, as follows. It is a tracking integrator of 1/32 code a vote (`TRACK_KI`
from 4 to 8 in `rtl/cdr.sv`). We tried it in a scratch copy of the tree, with the whole bench run by
`python3 benches/logic.py` in the copy:

| Span (ppm) | Rate (ppm/µs) | Result with 1/32 code a vote |
|---|---|---|
| ±4000 | 80 | all 42 cases passed, the drift cases with no error |
| ±5000 | 100 | both drift cases passed, lock windows of supply_temp_drift at −12 to −24 net votes in the ramp |
| ±6000 | 120 | both drift cases passed, fine code 21 codes from a rail at the closest |
| ±8000 | 160 | both drift cases missed, 3 and 4 losses |
| ±15000 | 300 | both drift cases missed, 40 other cases passed |

The rows at ±5000 to ±8000 ran the two drift cases alone through the scratch driver. The tracking
gain also sets the loop's jitter tolerance and the fine code's dither in lock, and the
jitter-tolerance estimate of the `blocks` bench was not run with it, so the change waits for that
run. A span of ±15000 ppm needs a ring that drifts less as well as a faster loop.
