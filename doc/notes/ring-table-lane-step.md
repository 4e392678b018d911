# Ring table against the lane's ring

The model's ring table comes from the ring bench (note "Ring bench against the ring in the lane"). DC
operating points give the control current of every code, seven transients of the ring with its clock
buffers give the frequency against that current, and one short run with the whole lane load at the
code nearest 500 MHz, beside the same run with the buffers alone, scales the table. These transients
use the trapezoidal rule with steps of at most 10 ps. The lane bench reads its own ring in the
compared pass, as four times the mean spacing of the four edge clocks during the compared words, and
`ring_table_error_ppm` is that period against the table's period at the trained codes. The compared
pass runs gear, also with steps of at most 10 ps. Its transmitter is made of XSPICE devices, and
ngspice lowers trtol to 1 in any deck that holds one.

## What failed

In the `.ci/run` of ad34f2a the lane's ring ran 410, 408 and 339 ppm slower than the table at tt, ss
and ff, against +93, −70 and +195 ppm in the `.ci/run` of 996cd28. Between the two runs the lane deck
and the ring bench changed only through the delay and CTLE cells, and `ring.py`, `lanerun.py` and
`follower.py` are the same in both.

## What we compared

The ring table's lane-load deck and the lane give the ring the same load and bias:

- Every phase drives a clock buffer and a delay line built from the delay cell's own port list, at
  code 64 on all eight lines, as the lane at tt (data code 64, edge code 64), with a slicer clock and
  a demux clock behind it.
- The new delay cell has no floating node, and both decks start from an operating point with the
  ring's start (or the lane's reset) asserted.
- The ring's reference comes through the bias cell from 20 µA in both. In the lane the bias cell
  also feeds the TIA, the CTLEs and the slicers.
- The supply is an ideal source in both, with no resistance. The CTLE shares nothing else with the
  ring.

The differences left are the shared bias branches, the data at the slicers and the later release of
the ring (2 ns against 0.5 ns). Rather than test each, we reran the compared pass with smaller steps.
If the lane's ring moved for a physical reason, the period would stay where it is.

## Cause

The move is the solver's, not the circuit's. The compared pass's error on the ring's period grows as
the square of the step bound, by about 4.1 ppm/ps² at tt on the new cells. With the bound at 2 ps
the lane's ring lies 17 ppm from the table, and a fit of the four bounds to a constant and a square
puts it 2 ppm from the table at a zero step. The old cells at the same codes give +92 ppm at 10 ps and +11 ppm at 2 ps against
their own table, so with the same bound the error grew by 318 ppm, while the two converged lanes
differ by 20 ppm. The new cells let the solver spend more of the compared words in 10 ps steps (22 %
of the time after 20 ns, against 8 % with the old cells), although the mean step barely moved (5.50
against 5.66 ps).

The table's own decks need no change. With its clock buffers alone, the ring runs −63, −23 and
+75 ppm from a run with 2 ps steps and reltol 1e-5 at tt, ss and ff under the table's trapezoidal
10 ps steps, and the table's lane-load shift
moved from −174 to −147 ppm with the cuts, because the new delay cell's input inverter loads the
clock buffer less.

## Runs

Compared pass at tt, band 9, fine 107, CTLE codes 5 and 0, delay code 64, trims 0. The 10 ps row
with the new cells is the lane bench at tt on dcac88a, whose cells are those of ad34f2a, and it gave
the same 410.3 ppm as the `.ci/run` of ad34f2a. The others are scratch runs of that pass's deck with
its transmitter and timing unchanged, on the CI netlist of that run, with the old rows' delay and
CTLE taken from 996cd28. The old table (2001.333 ps at these codes) is a scratch run of the ring
bench on the old cells, and the new one (2001.280 ps) is from the lane bench's own fit. Iterations are
ngspice's own count and do not depend on the machine's load. CPU is from a shared machine.

| Cells | Method, step bound | Ring period (ps) | Against the table (ppm) | Iterations | CPU (s) |
|---|---|---|---|---|---|
| Old | gear, 10 ps | 2001.518 | +92 | 73746 | 914 |
| Old | gear, 2 ps | 2001.355 | +11 | 146025 | 1856 |
| New | gear, 10 ps | 2002.100 | +410 | 74880 | 972 |
| New | gear, 5 ps | 2001.497 | +109 | 80571 | 1027 |
| New | gear, 3 ps | 2001.353 | +37 | 106628 | 1553 |
| New | gear, 2 ps | 2001.314 | +17 | 145914 | 1944 |
| New | trapezoidal, 10 ps | 2001.537 | +128 | 51196 | 626 |
| New | gear, 10 ps, `trtol=1` | 2002.101 | +410 | 74880 | 1114 |
| New | gear, 10 ps, 1 pF copies of ring phases 0 to 3 | 2002.064 | +392 | 75092 | 1014 |

Every run decided its 128 bits without error and followed the ring within 0.30 ps, except the
trapezoidal one, whose transmitter followed it only within 2.18 ps. `trtol=1` changes nothing,
because the XSPICE devices already set it. The phase copies, each a 1 Ω and 1 pF filter of a ring
phase as in the follower's clock sense, added 34 time points, so the ring's edges do not set the
step there.

At ss, the same pass at the codes of the `.ci/run` of ad34f2a (band 9, fine 163, CTLE codes 0
and 4, delay code 63) gave 242 ppm with the bound at 5 ps, against 408 ppm in that run at 10 ps, with
no bit error and the ring followed within 0.31 ps (1156 CPU s). The runs at ff, and at smaller bounds
at ss, were started and not finished.

## Fix

The step bound of the compared pass is the fix, and it lies in `benches/rxbench/lanerun.py`, which
this note leaves unchanged. A bound of 5 ps costs 8 % more iterations and leaves about 100 ppm. A
bound of 3 ps costs 42 % more and leaves about 40 ppm. The lane's compared pass sets CI's wall time (the
lane at ff took 35.7 minutes in the `.ci/run` of 0e49d7c), so the bound stays at 10 ps until a
cheaper pass makes room for it, and `ring_table_error` stays pending. The early pass holds no XSPICE device and keeps trtol at 7, and its ring figures do not
enter `ring_table_error_ppm`.
