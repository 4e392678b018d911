# Ring counter setup at the slow corner

## What failed

With the margin scan added, the logic grew to 12550 cells in the flow, and the sign-off timing of
`signoff sim signoff/lane.toml flow` at the slow corner (`ss_100C_1v60`) missed setup by 0.160 ns.
The worst path was the 14-bit ring counter of `freq_acq` on clk250, from `ring_count[0]` to
`ring_count[13]`, through an incrementer that took 3.7 ns of the 4 ns period. The worst word-clock
path, from the trim overrides through the scan's reach into its counter, met with only 0.137 ns.

## Cause

The counter's carry ran through all fourteen bits in one clk250 cycle. Before the scan it had met by
0.036 ns, and the new placement took that away. The scan searched the highest and lowest of the four
data trims combinationally on every word, in front of its own counter logic.

## Fix

The ring counter is split into two halves of seven bits, and the upper half takes the lower half's
carry one cycle late. A carry still pending when the gate falls is added the cycle after, three ref
cycles before the count is read, so every count is as before. The scan now registers the highest and
lowest trims, which the host holds steady while a scan runs. The logic bench passes all 23 cases
after both changes.
