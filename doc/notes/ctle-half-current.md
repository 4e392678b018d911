# CTLE at half width and current

Both CTLE stages are the same cell, and each now runs its pair at 0.8 mA a side instead of 1.6 mA. Tails, input pair, dummy pair, bleeders and degeneration switches are half as wide, and the loads, the degeneration resistor and the common-mode sense resistors have twice the resistance. The cross caps and the tail gate bypass have half the capacitance, and the output wiring estimate is 10 fF a side instead of 15 fF for the smaller cell. The local diodes that drive the tail gate lines carry 60 µA instead of 100 µA, because the lines they charge are half as large. A stage draws 1.67, 1.71 and 1.65 mA at tt, ss and ff (3.25, 3.34 and 3.21 mA before), so the two stages together take 3.16 mA less at tt. The lane spends 18.2 pJ/bit at tt instead of 21.1.

The scaling keeps gm times the load and every time constant inside the cell, so a stage that drives another stage behaves as before. CTLE2 also drives the eight slicer input pairs, their 100 kΩ trim sense resistors and the wire to them, and that load does not halve. Its output pole therefore falls, and the sense resistors take a little more DC gain against the higher load.

## Attempts

Each attempt was run at tt, ss and ff by the scratch driver described under Results, A and B on uncommitted copies of the cell. A, C and D ran the whole set of benches there (C and D the lane as well), and the others only the CTLE bench and the front-end AC at codes 0, 0 and 7, 7. Peaking is the front end's, pad to slicer input at 1 GHz over DC.

| Cell | Stage current at tt (mA) | Peaking at codes 0, 0 (dB) | Peaking at codes 7, 7 (dB) | Seen |
|---|---|---|---|---|
| Before | 3.245 | 0.69, 1.13, 0.29 | 20.29, 21.28, 18.83 | |
| A, straight halving, local diodes at 100 µA | 1.735 | 0.13, 0.29, −0.04 | 19.49, 20.22, 18.16 | 0.7 to 1.1 dB of the code 7 margin lost |
| A with the 15 fF wire kept | 1.735 | −0.07, 0.04, −0.20 | 19.30, 19.99, 17.99 | 0.2 dB more lost |
| B1, A with the largest degeneration cap 30 % larger | 1.735 | 0.13, 0.28, −0.04 | 20.87, 21.32, 19.95 | stage step from code 3 to 4 grows to 3.7 dB at tt |
| B2, A with all three degeneration caps 15 % larger | 1.735 | 0.13, 0.29, −0.04 | 20.61, 21.11, 19.58 | code steps in proportion |
| B3, A with a fixed 40 fF across the degeneration resistor | 1.735 | 3.52, 4.60, 2.36 | 20.40, 21.11, 19.16 | breaks peaking_low at ss |
| C, B2 with local diodes at 60 µA (b9bc5a1) | 1.665 | 0.13, 0.29, −0.03 | 20.61, 21.12, 19.59 | slicer-input common mode down to 1.116 V at ss |
| D, C with the common-mode reference 0.5 % of vdd higher (342ab58) | 1.665 | 0.17, 0.34, 0.02 | 20.68, 21.21, 19.68 | committed |

Straight halving cost the front end 0.6 to 0.8 dB of peaking at every pair of codes. Its −3 dB bandwidth from pad to slicer input at codes 0, 0 (from the pulse deck's AC) fell from 3.7 to 3.0 GHz at tt, 3.2 to 2.6 GHz at ss and 4.2 to 3.3 GHz at ff, and the committed cell has 3.05, 2.65 and 3.40 GHz. The larger degeneration caps give the loss back at 1 GHz, where the equalisation is set, but not above it. At equal codes the pulse at the slicers kept its main cursor within 2.5 % (154.3 against 155.6 mV at codes 6, 0 at tt, 178.0 against 182.4 mV at codes 4, 0 at ss, 190.8 against 190.3 mV at codes 7, 3 at ff) with less residual ISI (26.2 against 30.1 %, 23.4 against 29.6 % and 46.0 against 48.1 %). CTLE2 can therefore drive the slicers at half current, and no other split between the stages was needed.

In the 31-bit headroom run C left the slicer-input common mode at 1.116 to 1.180 V at ss, and the cell before had 1.118 V there, both under the 1.12 V that the lane keeps to. D shortens the top unit of the reference divider by 1 µm, which lifts the output common mode by about 9 mV at every corner. The bleeders then carry a little more current, so their output resistance costs 0.03 to 0.09 dB of stage gain and 0.1 to 0.2 dB of front-end DC gain, and XMO1 loses 7 mV at ff. C's own lane runs gave eyes of 190.4, 226.2 and 200.6 mVppd (187.7, 221.4 and 162.3 mVppd where the data clocks sample) and 18.22, 17.56 and 19.05 pJ/bit at tt, ss and ff.

## Results

Before is the `.ci/run` of 072afc4. After is scratch runs of 342ab58 on the CI netlist of 072afc4 (its cells.spice with the `ctle` subcircuit replaced) and its corner headers. They called `rxbench.ctle.run`, `frontend.run`, `tia.run`, `pulse.responses` and `frontend.mute_residual_v`, chose the model's codes as `model_fit.fit` does with the CI run's ring, delay and slicer lines, then trained on the model and ran `lanerun.run`. On the cell as it was, the same driver reproduced every block figure of the CI run at the three corners and the training codes at tt. The lane on transistors was not rerun on that cell. The model and the flattest-code search choose codes per corner, so the pulse and eye rows compare different codes.

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| CTLE current, one stage (mA) | 3.245 | 1.665 | 3.337 | 1.710 | 3.209 | 1.649 |
| CTLE DC gain (dB) | −2.80 | −2.85 | −2.39 | −2.39 | −2.37 | −2.55 |
| CTLE peaking at code 0 (dB) | 0.68 | 0.77 | 1.08 | 1.08 | 0.33 | 0.50 |
| CTLE peaking at code 3 (dB) | 5.85 | 6.34 | 6.86 | 7.22 | 4.64 | 5.23 |
| CTLE peaking at code 4 (dB) | 8.44 | 8.97 | 9.32 | 9.69 | 7.37 | 8.07 |
| CTLE peaking at code 7 (dB) | 10.40 | 10.86 | 11.14 | 11.41 | 9.59 | 10.27 |
| CTLE muted against code 0 at 1 GHz (dB) | −51.0 | −52.1 | −49.8 | −49.6 | −42.1 | −43.0 |
| Front-end peaking at codes 0, 0 (dB) | 0.69 | 0.17 | 1.13 | 0.34 | 0.29 | 0.02 |
| Front-end peaking at codes 7, 7 (dB) | 20.29 | 20.68 | 21.28 | 21.21 | 18.83 | 19.68 |
| Front-end DC gain (dB) | −0.31 | −0.68 | 0.20 | −0.10 | 1.13 | 0.53 |
| Flattest codes and residual (dB) | 4, 3, −0.14 | 2, 6, 0.10 | 4, 2, −0.11 | 4, 2, −0.15 | 7, 3, −0.04 | 6, 3, 0.04 |
| CMRR at 1 GHz (dB) | 13.2 | 13.6 | 13.0 | 13.5 | 13.9 | 13.9 |
| Least amplifier vds − vdsat (mV) | 166.4 | 166.2 | 15.8 | 15.4 | 183.7 | 180.0 |
| Slicer-input common mode (V) | 1.187 to 1.235 | 1.194 to 1.243 | 1.118 to 1.182 | 1.125 to 1.188 | 1.252 to 1.292 | 1.262 to 1.299 |
| Mute residual at codes 0, 0 (µVpp) | 3.4 | 4.9 | 4.1 | 5.7 | 9.1 | 7.2 |
| Model codes | 6, 0 | 5, 0 | 4, 0 | 0, 4 | 7, 3 | 6, 2 |
| Main cursor (mV) | 155.6 | 144.6 | 182.4 | 171.4 | 190.3 | 164.0 |
| Residual ISI (%) | 30.1 | 25.2 | 29.6 | 24.8 | 48.1 | 37.5 |
| Crosstalk, aggressor a (mVpp) | 43.7 | 36.1 | 49.4 | 41.3 | 76.5 | 63.3 |
| Model eye height (mVppd) | 157.5 | 161.1 | 208.0 | 214.3 | 181.6 | 172.5 |
| Model eye width (UI) | 0.917 | 0.918 | 0.912 | 0.916 | 0.924 | 0.926 |
| Return loss (dB) | 15.87 | 16.32 | 12.17 | 12.57 | 15.45 | 15.54 |
| TIA bandwidth (GHz) | 5.02 | 5.38 | 4.07 | 4.32 | 6.52 | 7.06 |
| TIA peaking (dB) | −0.55 | −0.43 | −0.79 | −0.62 | −0.32 | −0.24 |
| TIA slowest pole (GHz), η | 3.62, 0.25 | 3.79, 0.40 | 2.76, 0.37 | 2.84, 0.47 | 4.55, 0.21 | 5.03, 0.34 |

The lane on transistors ran at the codes that training found on the model fitted to these pulses.

| Lane figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| Bit errors in 128 | 0 | 0 | 0 | 0 | 0 | 0 |
| Eye height (mVppd) | 186.6 | 188.4 | 229.6 | 224.5 | 216.2 | 198.2 |
| Eye height where the data clocks sample (mVppd) | 184.7 | 186.0 | 225.2 | 221.4 | 143.6 | 157.4 |
| Eye width (UI) | 0.907 | 0.907 | 0.904 | 0.910 | 0.917 | 0.920 |
| Delay code | 64 | 64 | 64 | 64 | 61 | 65 |
| Slicer-input common mode (V) | 1.188 to 1.223 | 1.197 to 1.235 | 1.122 to 1.166 | 1.130 to 1.177 | 1.244 to 1.284 | 1.249 to 1.297 |
| Energy (pJ/bit) | 21.06 | 18.22 | 20.31 | 17.57 | 21.97 | 19.04 |
| Model against transistors, eye height (%) | 13.1 | 14.7 | 6.4 | 5.0 | 10.9 | 8.2 |

Where the data clocks sample, the eye is at least 157 mVppd (at ff), and every eye is at least 0.907 UI wide, so each keeps more than twice its limit. At ff the eye's best height fell by 18 mVppd, while the data clocks moved to delay code 65 and sample 14 mVppd more of it.

In the `.ci/run` of ad34f2a, with this cell and the delay lines cut to 0.35 mA (note "Delay: edge clocks skewed by the start state of the series units"), the lane spent 16.34 pJ/bit at tt, and its eyes were 189.5 / 224.2 / 189.6 mVppd (186.7 / 219.7 / 157.9 where the data clocks sample) and 0.905 / 0.907 / 0.913 UI at tt / ss / ff.

## Special cases

- The TIA sees a lighter load. Its bandwidth rises by 6 to 8 %, its slowest pole pair is less damped (η of 0.40, 0.47 and 0.34 at tt, ss and ff against 0.25, 0.37 and 0.21), and its peaking stays negative. In the 31-bit headroom run at ss its XM7P keeps 15.4 mV against 15.8 mV before, and it still sets `headroom_min_mv` there. Every CTLE1 amplifier stays within 21 mV of its margin before or gains (the bleeders lose the most at ss).
- The bench's headroom table lists the TIA and CTLE1 only. A scratch copy of the run that lists CTLE2 as well, at the model codes, put CTLE2's tails at 73 and 114 mV at ss (52 and 49 mV before, at the codes chosen then), and every other CTLE2 amplifier at 183 mV or more at every corner. CTLE2's input sits at CTLE1's output common mode, below the TIA output that feeds CTLE1, so its tails have the least room of the two stages.
- Releasing mute with the front end at rest settles the slicer-input common mode within 20 mV in 78 ns at tt (92 ns before), and setting it in 24 ns (36 ns before). Only tt was run.
- The 10 fF wiring estimate assumes the shorter output nets of the smaller cell. Keeping 15 fF costs about 0.2 dB of front-end peaking (attempt table).
