# Lane operating point at ff

The first whole-lane run at ff spent over 30 CPU minutes in its operating point. Dynamic and true gmin
stepping failed, then source stepping, and ngspice fell back to its transient operating point. The tt
and ss lanes found theirs in under a minute, and each block's own bench converged at ff.

Cause: the lane deck held ring phase 0 at 0 V with `.ic` so that the ring would leave its metastable
point. At ff, with the cross-coupled latches of the ring stages at their strongest, that constraint
fights the latch of the held stage and the Newton iterations do not converge. Without the `.ic` the same
deck converges by plain Newton iteration in about 15 s, and so does one with only the demux divider's
`.ic`. Holding the phase at 0.5 V also converges at ff and still starts the ring. A hold at 0.7 V did
not converge.

Fix: the lane deck holds ring phase 0 at 0.5 V. The ring's own bench keeps its 0 V hold, which converges
there because the ring is alone.

## Again with the reworked cells

With the seven-bit delay, the eight-bit slicers, the demux reset and the new CTLE loop, the 0.5 V hold
failed at ff once more: gmin and source stepping failed and the transient operating point stopped with
"timestep too small". A 0.2 ns transient of the same deck converged at ff with the hold at 0.2 V and
0.4 V, and failed at 0.5 V and 0.75 V. The hold at 0.4 V also converged at tt and ss, so the lane deck
now holds ring phase 0 at 0.4 V. A plain `op` without the hold converges at every corner, but leaves the
ring at its metastable point.
