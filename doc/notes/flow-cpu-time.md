# CPU time of the logic flow

The `flow` bench took 50 to 56 CPU minutes in the last CI runs, beside the lanes, and 33.8 in the
`.ci/run` of 996cd28. We measured where that time goes in scratch runs on the shared machine, cut
what the bench does not need and kept every database that it reads the same.

## Where the time goes

A scratch run of `python3 benches/flow.py` at dcac88a took 29.0 CPU minutes and 15.6 minutes of
wall time. The step table of `flow/run.sh` gives the CPU time (user and system) of every step and
its ratio to the step's wall time:

| Step | Threads | CPU (s) | CPU / wall |
|---|---|---|---|
| Synthesis | 1 | 35.9 | 0.94 |
| Floorplan, tap cells, PDN and IO placement | 2 | 8.4 | 0.93 |
| Global placement, before and after IO placement | 2 | 95.2 | 1.38 |
| Resizer and detailed placement | 2 | 13.8 | 1.05 |
| CTS with the setup and hold repair | 2 | 40.0 | 1.16 |
| Global route (`5_1_grt`) | 2 | 125.3 | 1.30 |
| Detailed route (`5_2_route`) | 4 | 1324.4 | 2.30 |
| Fill cells and fill | 2 | 3.0 | 1.0 |
| GDS merge (`6_1_merge`) | 1 | 3.1 | 1.0 |
| Final report (`6_report`) | 2 | 21.2 | 1.01 |

The replay of the activity in Icarus took 9.8 s (8.9 s of it in `vvp`, simulating the 42.5 µs of
the record, which the check of every output needs from reset on), and the three sign-off sessions
took 40 s, of which `read_sdc` took 3 s in the slow one. What is left of the 29.0 minutes is `make`
and the flow's own wrappers.

The detailed route is three quarters of the total. It runs pin access (76 s), routes in eight
iterations to no violation (the last, on stubborn tiles, takes 5 CPU minutes to clear 11), then
repairs 13 antenna violations with diodes and routes again (pin access 80 s, four iterations,
143 s). The global route runs its own pin access (74 s) before the diodes are placed. All of this
is the route itself, and no setting that we tried cut it and left the database the same.

## Changes

- `flow/run.sh` sets `OMP_WAIT_POLICY=PASSIVE`, so that an idle OpenMP thread sleeps at once
  instead of spinning. Without it the second thread of global placement spun between the parallel
  loops, and the step took 87 CPU seconds for 64 s of wall time, against 60.6 to 68.5 s in three
  runs with it.
- `flow/run.sh` stops at the final report (`6_report.log`), which writes `6_final.odb`,
  `6_final.v` and `6_final.spef`. The stock `finish` target goes on to merge a GDS in KLayout that
  no bench or row reads.
- `flow/config.mk` leaves the supply lists empty, which skips the static IR drop of the rails, and
  ends the final report in `flow/post_final_report.tcl`, before the stock script saves its images.
  The two took 15 s of the report's 21 s.

## Figures

In the bench run with the changes, every database from synthesis to `6_final.odb`, and `6_final.v`,
`6_final.def` and `6_final.spef` (less its date line), came out byte for byte the same as at
dcac88a. So did the three sign-off logs, the instance power table, the replay log and the VCD (less
its date line), and the bench printed the same figures: setup slack 0.173 and 1.4826 ns and hold
slack 0.2607 and 0.0832 ns at the slow and fast corners, no route DRC or antenna violation,
14 363 cells, 130 942 µm² at 48 %, 20 mW with the default activity, and 15.93 mW with 48 979 pins
(99.9531 %) annotated from the replayed activity.

The one exception is `5_1_grt.odb`, which comes out in one of two forms 373 bytes apart from run to
run, with either configuration. At dcac88a both forms were seen, and so they were with the changes.
The detailed route wrote the same `5_2_route.odb` from both.

The runs with the changes, against dcac88a (CPU seconds):

| Step | dcac88a | Changed | dcac88a, 2 CPUs | Changed, 2 CPUs |
|---|---|---|---|---|
| Global placement, both steps | 95.2 | 73.8 | 89.4 | 61.8 |
| Detailed route | 1324.4 | 1255.2 | 1567.7 | 1491.1 |
| GDS merge | 3.1 | | 3.6 | |
| Final report | 21.2 | 5.7 | 22.7 | 6.1 |
| Every other step | 225.4 | 231.2 | 248.2 | 256.6 |
| Whole flow (min) | 29.0 | 27.2 | 33.7 | 31.6 |

The first two columns are runs of `python3 benches/flow.py`, and the whole flow is the bench's own
`cpu_minutes`. The other two are runs of `flow/run.sh` under `time` with the whole flow confined to
two CPUs (`taskset -c 2,3`), so that the four router threads share them. The load from other work
on the machine differed between runs, and the detailed route moved by as much without any change.
A rerun of the route alone from the `5_1_grt.odb` of the first column, with the change, took
1361 s against that column's 1324 s. Confined to two CPUs the same pair took 1535 and 1361 s, but
there libgomp spins only briefly whatever the policy, because the threads outnumber the CPUs, so we
take that spread as load. What the changes reliably save is in global placement (21 to 28 s), the
final report (15.5 to 16.6 s) and the merge (3 s).

## Left as it was

- jemalloc (Debian's `libjemalloc2`, preloaded into OpenROAD) took about a quarter off the detailed
  route's pin accesses in one run, but the typical sign-off session of that run crashed on it (a
  segmentation fault in `std::regex` under `get_pins -filter`), so it is not used.
- The thread counts stay as they are, and we did not try others. By the earlier measurement in the
  comment of `flow/run.sh`, the detailed route takes about the same CPU time on two threads as on
  four, and global placement may place differently on another count.
- The dump of the replay (14 MB over the 4 µs window) and the sign-off sessions cost under a minute
  together.

The whole flow came out 6 % lower in both settings, of which 40 to 48 s (2.3 to 2.4 %) is in the
steps above and the rest in the detailed route, within its spread. We did not run CI, so what the
changes save beside the lanes is not known. On a busy machine a spinning thread of libgomp takes
CPU time from the lanes as well, which the change ends. The rest of a fifth would have to come
from the route itself, on which every figure depends.
