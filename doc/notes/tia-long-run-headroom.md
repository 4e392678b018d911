# TIA drain level in a long run

## What failed

With the CTLE common-mode loop fixed, two devices still left saturation at ss in the 31-bit headroom run: CTLE1's tail XMT1 (−48 mV) and the TIA's PMOS source XM7P (−22 mV). Both fail on the long run that the run starts from.

## Cause

In a long run the pseudo-differential input pair draws more current in sum than at rest, so the pad common mode falls by 32 mV and the TIA's drain common mode falls from 1.22 V to 1.04 V at ss. The low drain reaches 0.82 V, and CTLE1's input pair on that side then leaves its tail 0.09 V against 0.13 V of vdsat. A wider CTLE1 pair does not help, because it already runs near threshold, and doubling the tails gained only 22 mV and cut the CMRR at 1 GHz from 11.3 to 6.8 dB.

On the high side the follower gate reaches 1.47 V, 0.24 V under vdd, and XM7P at 0.37 mA needs 0.21 V of vdsat. The gate level is set by the follower, so it cannot move. A wider XM7P loads the follower gate, and 1.5 times the width cost 1 dB of return loss at ss. Feeding CTLE1 from the follower gates instead of the drains cost 1.6 dB.

## Fix

- Each drain load is split, 1.09 kΩ from vdd to a tap and 300 Ω from the tap to the drain, and CTLE1 is fed from the taps. A tap sits 0.1 V above its drain at rest and 0.18 V above it on the low side of a long run at ss, and carries 0.8 of the drain swing. CTLE1's input capacitance moved off the drains. With the tap alone the open-loop pole at ss rose from 2.29 to 2.45 GHz and the return loss from 12.15 to 12.72 dB.
- XM6 is 6 µm against the 5 µm fingers of XM7P, so XM7P runs at about 15 % less current and lower vdsat. The loads were shortened from 1.5 kΩ to 1.39 kΩ in all to return most of that current to the pair.

Eleven pairs of XM6 width and load length were run through the TIA bench at ss, and the promising ones at ff and tt. Less XM7P current raises A0 at ff and lowers the return loss there, so the pair taken is the one that keeps the return loss above its old value at every corner with the most XM7P margin at ss.

| Figure (TIA bench) | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| Return loss (dB) | 15.55 | 16.13 | 12.15 | 12.29 | 15.63 | 15.89 |
| A0 (dB) | 4.45 | 4.11 | 3.71 | 3.44 | 4.94 | 4.91 |
| XM7P/N vds − vdsat, long run at DC, worse side (mV) | 202 | 239 | 22 | 67 | 398 | 422 |
| Gain to the CTLE1 input at DC (dB) | 8.62 | 5.99 | 8.12 | 5.46 | 9.11 | 6.70 |
| Open-loop pole (GHz) | 2.99 | 3.04 | 2.29 | 2.33 | 4.46 | 4.43 |
| Output common mode at rest (V) | 1.27 | 1.40 | 1.23 | 1.35 | 1.24 | 1.39 |

In the 31-bit headroom run at ss, XMT1 now has 86 mV and XM7P 14 mV.

## Costs

- A0 at ss is 1.49, just under the 1.5 that the plan sets for RF. The return loss rose all the same, because the pole moved up.
- The front end has 2 to 3.6 dB less gain at DC (front-end DC gain −0.25, 0.47 and 1.02 dB at tt, ss and ff), so the equalized slicer-input swing is about a quarter smaller than before. The eye rows and the model fit will see it.
- XM7P keeps only 14 mV at ss in the transient, because the follower gate overshoots its long-run level.
