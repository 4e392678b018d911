# Fine code at its hand-overs

## What failed

The logic bench checks on every word that each code to the lane changes only through its owner
(section Benches of the logic notes). We ran `python3 benches/logic.py` with that check on the RTL
of dcac88a. It missed 35 of the 40 cases, every case that reaches ACQUIRE, with 53 failed checks,
all of them on the fine code and all in the word after a hand-over between the fine set and the
CDR:

- In the first word of ACQUIRE (48 failures, one in every training that reached it), the lane got
  the CDR's code from before its load for one word, and then the fine set's last code again. From
  reset that code is 128, so lock_0 went from 213 to 128 and back at 34.473 µs. After a new training
  it is the CDR's code from the last lock, and in fine_drift the code went from 80 to 249, next to
  the rail that had started the new training, at 479.889 µs.
- In the first word of BAND of a new training from LOCKED or LOS (5 failures, in data_stop,
  signal_loss, locked_ring_step and fine_drift), the lane got the fine set's last code from the
  previous training for one word before the band search's 128. In fine_drift the code went from 249
  to 213 at 447.726 µs, and then to 128.

## Cause

`in_loop` switches the fine code's mux in `rx_logic` with the state, but the new owner's code only
follows a word later. The sequencer sets `cdr_load` with ACQUIRE, and the CDR loads the fine set's
code at the next word clock, so for one word the mux passes the CDR's old code. It likewise sets
`freq_start` with BAND, and `freq_acq` returns to fine code 128 a word later, so the mux first
passes the fine set's old code. Each time the ring ran for 16 ns at a code that no owner had set,
which in fine_drift was 169 codes from the code before it.

## Fix

The fine code holds for the word in which `cdr_load` or `freq_start` is high, so it goes straight
from the fine set's last code to the CDR, and from the CDR's last code to 128. With the fix the same
command ran all 40 cases with no failed check. Most results stayed within a code or 0.1 µs of those
before the fix. These moved (lock times from reset unless named):

| Case | Before the fix (µs) | With the fix (µs) |
|---|---|---|
| lock_m300 | 37.101 | 39.196 |
| data_stop, scan_point | 36.479 | 38.528 |
| overshoot_m700, the gear change | 36.468 | 35.444 |
| restart_window_end, relock after the last restart | 35.500 | 37.500 |
| loss_ring_slow, relock after the data returned | 62.487 | 60.488 |
| locked_ring_step, relock after the loss | 59.704 | 57.607 |

We did not look into why these locks took a window more or less.

The synthesis of `make logic` gave 10 715 cells and 97 350 µm² with the fix, against 10 694 cells
and 97 366 µm² at dcac88a, with no flop added. The flow and the benches of the transistor lane were
not run on it.
