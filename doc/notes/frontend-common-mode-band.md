# Front-end common-mode rejection below 300 MHz

## What was seen

The common-mode rejection from pad to slicer input was only ever read at 1 GHz, where it is 13 to
14 dB. Swept from 10 MHz to 4 GHz at the chosen CTLE codes (`frontend_cmrr_min_db`), it falls to
about 1 dB near 120 MHz at every corner. From 100 MHz to 1.6 GHz a common mode at the pad reaches
the slicer input at about unity gain.

| Corner (codes) | CMRR at 1 GHz (dB) | Least CMRR (dB) | at (MHz) |
|---|---|---|---|
| tt (4, 3) | 13.2 | 1.04 | 126 |
| ss (4, 2) | 13.0 | 1.09 | 112 |
| ff (7, 3) | 13.9 | 1.61 | 126 |

These are scratch runs of bd0ba26 on the cells of the .ci/run of 072afc4, with the transmitter at
rest behind its 50 Ω as in `frontend.DRIVE`.

## Cause

A sweep at tt that also read the TIA and CTLE1 outputs showed the following. From pad to TIA output the common-mode gain is 15.2 dB
against 6.0 dB for the data, because XRSH loads only the differential mode (design review F3), so
the rejection is already −9 dB at the TIA output. The CTLE common-mode loops reject only below about
30 MHz. Above that each stage passes the common mode at about −8 dB, while at the chosen codes its
data gain below 300 MHz is about −3 dB. The two stages therefore gain back only about 10 dB between
100 and 200 MHz. By 1 GHz the peaking has lifted the data gain, and the rejection reaches 13 dB.

## Fix

None yet. The blocks bench prints the least value and its frequency beside `frontend_cmrr_1g_db`,
and no row holds it, because the CTLE cells are being changed. The margin belongs to the TIA's
common-mode gain, the same loop as the open-pad rows in `signoff/lane.toml`.
