# False lock on a relock after the ring has moved

## What failed

The loss_ring_step case of the logic bench silences the model's transmitter for 3 µs from 50 µs and
steps the model's ring by 6 % during the silence, toward the rail nearer the lock code. The lane
locks at band 8, fine 84 on the typical parameters, so the ring steps faster, and no fine code of
band 8 comes down to the transmitter's 500 MHz. The relock that should fail reached LOCKED instead,
4.0 µs after it started, with the ring at 530 MHz. `locked` went high, the PRBS checker was out of
sync, and no new training followed. `signoff sim signoff/lane.toml logic` printed:

    MISS loss_ring_step: lock_time_us=36.179 ring_step_ppm=60000 relocked_after_us=5.472 fine_sets=1 relocks=1 ... checker_synced=0 clean_words=0 error_code=0

## Cause

A relock skips the PRBS step, so only the CDR's balance and lock windows judge it, and neither sees a
frequency error beyond the loop's reach:

- A fast ring samples one bit twice every few tens of bits (every 17 bits at 6 %). The repeated bit
  is a steady pair whose edge sample lies inside the same bit, so it is never odd.
- The sampling phase slides through the whole UI, so the early and late votes cancel and the vote
  sums stay near zero. The integrator does not walk either, and the fine code stayed near 84, so the
  rail check never fires.
- A slow ring skips bits instead. A skipped bit between two equal neighbours that differ from it
  gives an odd steady pair, one skip in four on random data, while about half of the pairs are
  steady. At x slow that is about x / 2 of the steady pairs, which exceeds the limit of 1/16 only
  from about 12.5 % slow.

The bang-bang loop itself pulls the ring back only from a small step. We ran the case binary built
by `make logic` at several steps, with the other plusargs as in the bench:

    build/logic/tb/Vlogic_tb +params=model/params_tt.txt +case=loss_ring_step +ref_ppm=0.000 +tx_ppm=0.000 +event_us=70.0 +silent_at_us=50 +silent_us=3 +ring_step_ppm=N +ctle1=6 +ctle2=0

The loss_ring_step case steps the ring faster at this lock code, and the loss_ring_slow case with the
same plusargs steps it slower. The relock was the first attempt after the data returned in every run.

| Steps | Relock | Checker 5 µs after lock |
|---|---|---|
| 0.1 % faster, 0.1 and 0.2 % slower | locked, fine code within 6 of the held one | in sync, 127 clean words |
| 0.2 and 0.3 % faster, 0.3 and 0.5 % slower | locked | in sync, 1513 to 2232 errors in 5 µs |
| 0.5 % faster | locked | out of sync, 1615 errors before it lost sync |
| 1, 2, 5, 6, 10 and 15 % faster, 1, 5, 10 and 12 % slower | locked | out of sync |
| 15, 20, 25 and 30 % slower | ended with code 8, then a new training locked | in sync, 127 clean words |

A scratch copy of the bench printed every change of state and held the case longer after the
relock. At 5 % faster `locked` stayed high for all of 150 µs. At 3 % faster it fell once, at
102.2 µs, and the next relock locked falsely again.

## Fix

A CDR that tracks the data keeps its phase bounded, so the ring then runs at the data's rate on
average, while a CDR that slips is off by about the step. Every lock that skips the PRBS step now
passes through a new state, FREQ_CHECK (9), between TRACK and LOCKED:

- The sequencer asks `freq_acq` for one count of clk250 over 512 ref cycles on the present codes.
  The band and the fine set's code stay as they are, and the CDR keeps the fine code.
- The request goes through the tagged windows of the training's counts, so an answer that crosses a
  later request is dropped, and a new training's start drops a check in flight.
- The lane goes on to LOCKED if the count lies within 4 of 4096 at the 1024-cycle scale. Otherwise,
  or with no answer within 10 ticks, it fails with code 11, and after a failed relock LOS trains
  again next.
- In LOCKED the same check runs back to back, and a count outside the tolerance is a loss like a
  failed lock window, unless the margin scan ran during its window.

The tolerance covers the transmitter's 300 ppm against the reference (1.2 counts) and one count of
quantisation, which is 2 at this scale. A ring 0.15 % or more from the target always fails, so a
slip of 0.2 % (8 counts) is caught at any transmitter offset. The first training from reset keeps
its PRBS step and is not checked.

We first built the check on 1024 ref cycles. `signoff sim signoff/lane.toml logic` then passed
loss_ring_step, but data_gap missed. Its relock, which has 20 µs from the start of the 5 µs gap,
waited 16.4 µs for the count and was not locked 25 µs after the gap began. Half the window keeps
that relock at 12.9 µs after the data's return.

We kept the check in LOCKED because it passed every case and because a ring that moves beyond the
loop's reach while the data goes on is the same false lock without a loss. A new case,
locked_ring_step, steps the model's ring by 6 % at 70 µs with the data on, toward the rail nearer
the lock code.

The typical parameter set had been refitted before these runs, so the design without the check was
run again on the same set, on a copy of the tree from just before the check. Both runs were
`signoff sim signoff/lane.toml logic`:

| Case | Without the check | With it |
|---|---|---|
| loss_ring_step | miss, LOCKED 3.8 µs after the data returned, checker out of sync | relock count 4342, code 11, a new training locked 57.1 µs after the data returned with a count of 4096, checker in sync with 127 clean words |
| loss_ring_slow | relock ended with code 8, locked 52.1 µs after the data returned | the same, 60.5 µs, final count 4096 |
| locked_ring_step | not in the bench | a count of 4332 across the step, a loss 8.6 µs after it, relock count 4340 and code 11, a new training locked 57.6 µs after the loss |
| data_gap | relocked at 79.5 µs | 87.9 µs, against 90 µs |
| signal_loss | locked 32.7 µs after the data returned | 41.1 µs |
| fine_drift | locked again 34.5 µs after the rail retrain | 43.1 µs |

The run with the check passed all 40 cases, and every lock from reset came at the same time as
without it (36.49 µs in most cases). Two scratch copies, each with `python3 benches/logic.py` run
in the copy, showed that the cases see the check missing:

- With FREQ_CHECK passing straight to LOCKED, loss_ring_step and locked_ring_step missed, the
  relock of each locked falsely, and the other 38 cases passed.
- With the loss on a count in LOCKED also taken out, locked_ring_step stayed locked for 100 µs after
  the step with every count at 4332 to 4342, and loss_ring_step missed too. The other 38 passed.

The small steps of the table above were run again on the design with the check, with the command
given there on the refitted set. Every step of 0.2 % or more gave a relock count outside the
tolerance, and the 0.1 % steps, which the loop pulled in, still relocked on the held codes:

| Steps | Relock's count | Then |
|---|---|---|
| 0.1 % faster and slower | 4096 | locked on the held codes, checker in sync with 127 clean words |
| 0.2, 0.3 and 0.5 % faster | 4102, 4110 and 4118 | code 11, then a new training locked with a count of 4096 |
| 0.2, 0.3 and 0.5 % slower | 4086, 4080 and 4074 | the same |

The check leaves these gaps:

- A slip between the loop's reach and 0.15 % can pass a single count, although none was seen on the
  model.
- A lane whose check fails on every attempt, for instance with the transmitter beyond the
  tolerance, keeps trying from LOS and never locks.
- The counts in LOCKED also see slow phase wander, one count for every 8 UI that the phase moves
  across a window. The 1 MHz jitter of the tolerance estimate moves it by less than 1 UI, but a
  wander of more than about 8 UI within 8 µs would be taken for a loss.
