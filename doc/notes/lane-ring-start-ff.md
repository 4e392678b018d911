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

## At a new fine code

The clean CI run of commit 86c96d5 trained the ff lane to band 6, fine 210 (169 before, on the ring
with its temperature-compensated reference), and the first pass failed in its operating point with
the hold at 0.4 V: gmin and source stepping failed and the transient operating point stopped with
"timestep too small" after 5 minutes. We ran that pass's own deck with ngspice and signoff's
`.spiceinit` for 2 ns at the same codes. The hold at 0.3 V converged by dynamic gmin stepping, and
0.5 V failed as 0.4 V had. The whole first pass (87 ns) then ran to its end at 0.3 V, with the four
edge clocks at a 2.0 ns period 0.5 ns apart. The ring as it was before the new reference, at the same codes and 0.4 V,
also went to the transient operating point, so the reference change alone does not cause it.

Fix: the first pass tries the holds 0.4, 0.3, 0.35 and 0.45 V in turn, moving on only when the
operating point fails, and the pull pass and the second pass use the hold that the first pass found,
so that all three start alike. A failure of any other kind, or of every hold, stops the bench. The tt
and ss lanes keep 0.4 V, which converged there. In the release run of commit 118ca23 the ff lane's
first pass failed at 0.4 V, converged at 0.3 V, and the lane ran to its end with every row met.

## With the ring's start input

The ring now has a start input on the lane's reset, which holds stage 0's input pair at a full
differential state in the operating point (note "Ring start input"). The lane decks hold no ring node
with `.ic` and try no holds in turn. Every pass starts from the operating point with reset asserted and
releases it at 2 ns.
