# Frequency counts after a restart

## What failed

The design review of the built lane found that a host restart could train to the wrong band or end
in FAILED. The logic bench's restart cases were run on a scratch copy of this design with the old
window handling put back into `freq_acq` (a request inside a window only reloads its length, and
answers carry no tag). restart, restart_band, restart_fine, restart_high and restart_low all failed.
The first count after the restart put band 4 above the target, the search stepped down to band 3,
and training ended with code 3.

## Cause

A restart starts `freq_acq` at once, and the sequencer's own start follows 1 to 2 µs later, after
the two settling ticks of RESET. That lands inside the first 128-cycle window (2.05 µs). The second
request reloaded the window length while the gate stayed high, and the ring counter clears only on
a rising gate, so one count covered both windows. An answer to a request that a later one had
replaced could also be taken as the later one's answer.

## Fix

- Every request carries a two-bit Gray tag through the two-flop synchroniser into the ref domain.
- A tag that differs from that of the present window starts a new window, also inside one. The gate
  stays low for two ref cycles first, so that the ring counter sees it rise and clears.
- The answer carries the tag of its window, and the word domain drops an answer whose tag is not
  that of its latest request.

On the committed design the four restart cases train to the band of a clean start from reset, with
the fine-set code and the locked fine code within one code of it.
