# Offset deck CPU

The offset deck runs once for each mismatch sample, 20 samples at each of tt, ss and ff in every
sign-off run. A sample is two passes. Each pass bisects the threshold ten times after a decision of
qp = 1 and ten times after qp = 0, in transients of 3.2 ns with a 10 ps step limit. The second pass
first runs the trim search, whose eight votes are transients of 33 clock cycles (65.2 ns) at the
default step. Every transient starts from its own operating point.

## Where the CPU goes

We took the sample decks that `signoff sim signoff/lane.toml offset --corner tt --samples 20` wrote
on dcac88a and ran sample 1 alone with `rusage all` after every transient:

| Part | Transients | Time points | Newton iterations, transient + operating point | Share of analysis time |
|---|---|---|---|---|
| Votes | 8 | 16,800 | 58,803 + 1,354 | 56 % |
| Bisections | 40 | 14,960 | 44,254 + 5,147 | 44 % |

The circuit has 618 equations. The slicer's extraction holds 78 transistors, 32 poly resistors,
3 MIM capacitors and 700 capacitors, and the bias cell and the demux loads add 19 transistors.
Loading the devices took 67 % of the analysis time, factoring the matrix 17 % and solving it 6 %.
Operating points took 5.5 %. In 71 % of the 960 transients of the 20 samples at tt, the direct
Newton iteration of the operating point gave up after its 100 iterations and ngspice went on to gmin
stepping (28 % at ss, 21 % at ff).

The extracted capacitors are a large part of the load. Ten bisections of sample 1 at code −9 with
KLU took 3.6 CPU seconds, and 2.5 with the 700 capacitors taken out of a scratch copy of the netlist
(a diagnostic only). Of those capacitors, 577 couple two signal nets and 122 go from a signal net to
vdd or vss, so merging capacitors on the rails would remove few of them.

## Change

The deck now solves with KLU (`.options klu`) in place of Sparse 1.3, as the lane's own decks do.
Rows, corners, samples, votes, halvings, steps and tolerances are unchanged.

KLU solves the same equations in another pivot order, so the two differ only in rounding. We
bisected one threshold 36 times (sample 1 at tt, code −9, after qp = 0), to a bracket of 4 pV, with
each solver. Both gave the same bracket (−2001.539981 µV) from the same 13,464 time points, in
41,251 and 41,250 iterations. Over a whole sample the time points differ by about 0.1 %, in sample 1
only in the vote transients, and every sample's six figures came out the same to every printed digit.

## Before and after

Each sample's deck from `signoff sim` at each corner on dcac88a was run as it was and with
`.options klu` added, the two decks of a sample side by side, so that both saw the same load on a
shared machine. CPU is ngspice's user and system time.

| Corner | Samples with all six figures identical | CPU a sample before (s) | After (s) | Saved | Time points a sample, before / after | Iterations a sample, before / after |
|---|---|---|---|---|---|---|
| tt | 20 of 20 | 27.6 | 24.2 | 12.3 % | 31,409 / 31,410 | 110,398 / 110,339 |
| ss | 20 of 20 | 25.0 | 22.0 | 12.1 % | 29,595 / 29,595 | 101,811 / 101,873 |
| ff | 20 of 20 | 25.9 | 23.0 | 11.1 % | 31,011 / 31,013 | 109,563 / 109,568 |

`signoff sim signoff/lane.toml offset --corner C --samples 20 -j 2` on the changed deck gave the same
six figures for all 20 samples at each corner as the same runs before the change. Those six runs,
made one after another on the shared machine, took 535, 501 and 558 CPU seconds (user and system)
at tt, ss and ff before and 465, 463 and 463 after.

## Measured and not taken

- A 100 ps step limit on the votes saved 10.6 % of the iterations at tt (8.9 % at ss, 2.5 % at ff)
  and left tt and ff unchanged, but moved the trim code of samples 11 (2 to 1) and 16 (−8 to −7) at
  ss, and with it their trimmed offset by more than 2 mV.
- Device bypass (`bypass=1`) moved the same threshold, bisected 22 times, by 0.77 mV.
- Going straight to gmin stepping (`noopiter`) saved 2.4 % of the iterations at tt, where most
  operating points fall back on it anyway. An operating point that converged directly in 38
  iterations (sample 1 at tt, code −9) took 147 with it, and most operating points at ss and ff
  converge directly.
- ngspice sets the first time step from the stop time (a tenth of the smaller of the output step
  and a hundredth of the stop time), so ending the bisections at their read (3.15 ns) would change
  every step after it. Ending them there with a stop condition instead keeps the steps and saves 6 of
  374 time points, which was not worth the extra control state. The votes already end 50 ps after
  their last read.
- The deck already saves only v(qp).
