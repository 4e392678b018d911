# CDR: lock lost just after the gear change

## What failed

In a scratch run of the logic bench with the band pick forced to the lower band, the ring entered
tracking about one fine code off the transmitter (fine code near 234). The first two lock windows in
LOCKED held 35 net votes against the limit of 32, so `locked` dropped in data mode and the CDR went
through a relock, although no bit was wrong and the phase never slipped.

## Cause

The tracking gear integrated 1/256 code a vote. The proportional step of one code held the phase by
voting one way about 60 % of the time, and the integrator needed several 128-word windows to take
over the offset. Until then the votes stayed one-sided enough to fail the lock window.

## Fix

The tracking integrator now moves 1/64 code a vote, the same ratio to its proportional step as in
the acquisition gear (1/16 code against 4 codes). The same scratch run then held 0 to 4 net votes a
window and kept `locked`. On the committed design the cases lock_0, lock_p300, band_edge and
overshoot now lock 2 to 4 µs sooner.
