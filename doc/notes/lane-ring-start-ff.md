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
