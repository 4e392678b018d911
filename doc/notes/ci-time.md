# CI time against its aim of 30 minutes

## What was seen

A `.ci/run` on a clean clone of dcac88a took 72.4 minutes and 451 CPU minutes, with one extra lane run
and some logic builds beside it. Its own work was about 400 CPU minutes, so on 8 cores no ordering of
the benches could end it much under 50 minutes, and the coming modes add transistor simulation to
every run. In that run the `lane` bench took 66.4 / 62.2 / 72.3 CPU minutes at tt / ss / ff and
`blocks` 31.3 / 28.0 / 28.7. The largest decks at tt were the compared pass (1697 CPU s), `pulse`
(550 in `lane`, 460 in `blocks`), the early pass (358), `ring_lane_load0` (225) and the two halves of
the delay sweep (176 each). The flow waited behind the 60 offset samples until 39.6 minutes in.

## Cause

Part of that CPU was the machine. The same decks ran far cheaper in scratch runs of this session on
the cells of dcac88a (`signoff sim signoff/lane.toml blocks lane --corner tt`): the compared pass in
972 CPU s, `pulse` in 100 and 98, the delay halves in 44 to 47, and the two benches' decks together in 38.1
ngspice CPU minutes against 97.7 in the CI run. A scratch test of one demux deck gave 28.7 CPU s a copy with
four copies at once and 32.6 s with sixteen, so crowding the cores costs about 14 %, and the rest of
the spread came from the load that the machine carried then.

The rest was decks that did more than their figures need:

- The pulse deck wrote a nodeset for each of the 1055 nets of the front end, and ngspice walks every
  node of the circuit once a nodeset in the first Newton steps of each of its 70 operating points, so
  those points took three quarters of the deck (note "Nodesets of the pulse and front-end decks").
- Every code of the delay sweep ran the whole 7.1 ns window, most of it after the last edge that its
  figures read (note "CPU of the delay, demux and slicer decks").
- The offset samples, the slicer's model-figure decks and the delay decks ran on ngspice's default
  solver (note "CPU of the offset deck").
- The flow ran the GDS merge, an IR-drop analysis and the final images, which nothing reads, and its
  idle OpenMP threads spun (note "CPU time of the logic flow").

## Fix

Each of these decks was made cheaper with its figures the same, as the notes give deck by deck with
the runs before and after, side by side. The `.ci/run` of 0e49d7c, with nothing else running, took
40.5 minutes and 239.3 CPU minutes (`user` + `sys` of `time bash .ci/run`), bench by bench in "RX
lane, 2 GBd NRZ on SKY130" (the README), section "Running it". The same decks there took 1311 CPU s
(compared pass at tt), 69 and 97 (`pulse`), 42 to 52 (delay halves) and 256 (early pass), so the
figure of 320 CPU minutes is met with about 80 to spare on this machine. How much of the fall from 451
the cuts made, and how much the quieter machine, can't be split from two CI runs: the cuts measured
side by side give about 55 % of the pulse deck, 20 % of the delay sweep, 12 % of an offset sample
and 6 % of the flow.

The logic bench now checks each code's owner on every word (section Benches of the logic notes), and
that check found the fine code shown for one word by an owner that had not set it (note "Fine code at
its hand-overs"). Its fix moved the lock times, the jitter-tolerance estimate, the scan and the routed
logic. Of the 110 figures of the datasheet's results table, 98 are the same at the table's
precision (within 1 %) in the two runs. These moved:

| Row | Corner | Before | After | Change |
|---|---|---|---|---|
| `peaking_low` | ff | 0.0213 | 0.0209 | -1.9 % |
| `lock_time` | ff | 36 | 34 | -5.6 % |
| `model_eye_width` | ss | 0.0173 | 0.0168 | -2.9 % |
| `flow_setup_slow` | tt | 0.173 | 0.227 | +31.2 % |
| `flow_hold_slow` | tt | 0.261 | 0.513 | +96.6 % |
| `flow_setup_fast` | tt | 1.48 | 1.5 | +1.4 % |
| `flow_hold_fast` | tt | 0.0832 | 0.146 | +75.5 % |
| `jitter_tolerance` | tt | 0.578 | 0.609 | +5.4 % |
| `jitter_tolerance` | ss | 0.562 | 0.578 | +2.8 % |
| `jitter_tolerance` | ff | 0.594 | 0.656 | +10.4 % |
| `scan_height` | tt | 19.4 | 20.4 | +5.2 % |
| `scan_height` | ss | 18.8 | 19.4 | +3.2 % |

- `peaking_low` at ff moved by 0.0004 dB because the front end's AC deck now starts from its own
  operating point, and the new figure lies on a run of the old deck at `reltol=1e-7`.
- `model_eye_width` at ss moved by 0.0005 percentage points.
- The flow, lock, jitter-tolerance and scan figures moved with the fine-code fix.

The lane at ff still sets the end of the spec group (35.7 minutes), and the flow still waits behind
the offset samples, 16.5 minutes in, because signoff gives each run of a bench one of its 8 cores, the
six `lane` and `blocks` runs hold six of them from the start, and the samples took the other two
first. The aim of 30 minutes needs the lane at ff under about 25 minutes of wall time. A scratch run of the
compared pass at tt on the cells of dcac88a with trapezoidal integration at the same 10 ps step took
626 CPU s, with no bit error and an eye 0.2 % taller, where Gear took 936 and 972 CPU s in this
session's two runs of the lane at tt. That method was not run at ss or ff and is not taken.
