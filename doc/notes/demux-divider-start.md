# Demux divider start-up

## What failed

The first cut of the demux used a plain static master-slave flop as the ring/2 divider, with no hint for the operating point. At ff (1.89 V, −40 °C) the operating point of the `demux` bench landed on the divider's metastable point, with `div` at 0.83 V and both latch nodes near 0.89 V. The transient then resolved it in an arbitrary direction. The word phase came out as 0 at ff and 4 at tt and ss. The words were still correct after alignment, so only the phase figure showed it.

## Cause

A cross-coupled latch has an unstable equilibrium at mid-rail, and the DC solution is free to converge there. A `.nodeset` on `div` fixed tt and ss. At ff the operating point needed dynamic gmin stepping, which drops the nodeset, and the divider came up high there (word phase 4).

## First fix

The benches pinned the divider with `.ic` on `div` (low) and its slave node (high), which made the runs repeatable but gave the simulation a start that silicon does not have. The data and edge demuxes could still start in opposite states, half a word apart.

## Fix

The divider now has an asynchronous reset `rst`, active high. It clears the master, sets the slave and blocks the toggle through a NOR gate in the feedback, so `div` is held low whether or not `ck2` runs, and the operating point has only one solution while `rst` is high. After release the divider toggles on the next rising edge of `ck2`. No deck holds an `.ic` on the divider any more. The lane's `rst` comes from the logic, and the lane deck holds it high for the first 5 ns while the ring and bias settle.

The divider input still comes from its own gate on `div` rather than from the slave node, so the master has closed before its input moves. The NOR gate has two pfets in series, which slows that path a little further.

Where the divider starts relative to the data is now set by when `rst` falls, and both states are legal. The `demux` bench releases `rst` 0.5 ns before and 0.5 ns after a rising edge of `ck2` and gets word phase 0 and 4, with no bit errors in either run (note "Demux word alignment").
