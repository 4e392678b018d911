# Demux divider start-up

## What failed

The first cut of the demux used a plain static master-slave flop as the ring/2 divider, with no hint for the operating point. At ff (1.89 V, −40 °C) the operating point of the `demux` bench landed on the divider's metastable point, with `div` at 0.83 V and both latch nodes near 0.89 V. The transient then resolved it in an arbitrary direction. The word phase came out as 0 at ff and 4 at tt and ss. The words were still correct after alignment, so only the phase figure showed it.

## Cause

A cross-coupled latch has an unstable equilibrium at mid-rail, and the DC solution is free to converge there. A `.nodeset` on `div` fixed tt and ss. At ff the operating point needed dynamic gmin stepping, which drops the nodeset, and the divider came up high there (word phase 4).

## Fix

The divider state is pinned with `.ic` on `div` (low) and `fdiv_s1` (high). This state is consistent for either static level of `ck2`, so `clk250` rises on the first full rising edge of `ck2` at every corner, and the bench reports word phase 0 at tt, ss and ff.

The `.ic` first sat inside the cell, written as `{vdd}`. In the lane, ngspice expanded that line into a new top-level node named `{vdd}`, and a control line has no place in a leaf cell. The `.ic` lines are now in the benches (`demux` and the lane decks, which pin both instances), and the cell only says that its start must be pinned.

The divider input is also taken from its own inverter on `div` rather than from the slave node. That adds two gate delays to the toggle loop, so the master has closed before its input moves (111 ps at ff, 151 ps at tt).

## What stays open

The `.ic` only makes the simulation repeatable. Silicon has no preferred state, so the data and edge demuxes can start half a word apart. The edge word would then change 0.3 to 0.6 ns after the falling edge of the data `clk250`, where the words are sampled. A correct lane needs either a reset or enable pin on the divider, released on the ring clock, or an input that lets the edge demux use the data demux's divided clock. Both change the port list.
