# Delay: edge clocks skewed by the start state of the series units

## What failed

In the transistor lane run at tt of 46e7730's cells, with the series-unit cell of bac8cbd, the four edge clocks came out skewed by ±0.044 UI (about 22 ps each). eck0 and eck1 were early and eck2 and eck3 late, against ±0.005 UI with the 0.6 mA cell. The lane's lock_phase_error_ui moved from -0.012 to -0.083 UI, outside its ±0.05 UI.

## Cause

The middle of a series unit (p to q, through the switch) had no DC path, so its charge was set by the state the cell started in. A delay whose input starts high begins with its nodes high, and one whose input starts low with its nodes low. After the first edges the floating middles of the two kinds sit at different levels, because in one kind the swing is clamped by the switch junctions. Their switch resistance and junction capacitance then differ, and so do the insertion delays, for as long as the charge lasts (ms on silicon, set by junction leakage). The edge clocks eck0 and eck1 are fed from ring phases complementary to those of eck2 and eck3, which gives the skew seen.

The bench started every cell with its input low, so it could not see this.

## Fix

Each unit is now one 1 µm MIM square from its middle to vss, with the unit's switch between the node and the middle. A clear nfet, driven by the complement of the unit's bit, holds the middle of an off unit at vss. Seven static inverters in the cell make the complements. The middle of an on unit follows its node through the switch. No node of the cell then depends on the start state. The code map is unchanged, and node 8 keeps its dummy unit, which is held off with its middle cleared.

An nfet switch passes the node's rise only to about vdd less a threshold. Its unit therefore adds more to the rising delay than to the falling one, and the output duty falls as the code rises. The restoring inverters of nodes 1 to 7 (0.5 / 0.6 µm) trip below mid rail, which halves that slope, and the node drivers are 1.9 / 3.3 µm. The input inverter has the size of a restoring inverter, and the restoring inverter of node 8 and the output inverter are unchanged.

The bench now prints `delay_start_skew_ps`. Two cells at code 64 are fed complementary clocks, one input starting low and one high, as eck0 and eck2 are. The figure is the magnitude of the difference of their rising delays at the third edge, after the same settling as the code sweep.

## Attempts

Sizes are W in µm, nfet / pfet. The attempts were run on the short deck of the series note (codes 0, 1, 63, 64, 65, 126 and 127) and the new skew deck, on the CI netlist of 072afc4 with the delay replaced.

| Attempt | Unit | Driver | Restoring inverter | Reach at ff, before / after (UI) | Slowest node at ss (ps) | Duty over codes at ss (%) | Start skew at tt (ps) | Current at tt (µA) |
|---|---|---|---|---|---|---|---|---|
| 1 | 1.25 µm square, switch to vss | 2.2 / 5.1 | 0.84 / 1.68 | 0.462 / 0.426 | 263 | 50.9 to 51.8 | 4.9 | 478 |
| 2 | 1 µm square, switch from the node, no clear | 1.3 / 3.3 | 0.42 / 0.84 | 0.495 / 0.497 | 265 | 29.1 to 51.1 | 0.0 | 326 |
| 3 | as 2 | 1.3 / 3.3 | 0.84 / 0.42 | 0.482 / 0.488 | output stuck at code 0 | not run | not run | 328 |
| 4 | 1.25 µm square, switch to vss, pfet from the middle to the node | 1.9 / 4.4 | 0.84 / 1.68 | 0.424 / 0.407 | 311 | 51.1 to 53.9 | 0.0 | 522 |
| 5 | 1 µm square behind a transmission gate, with clear | 2.0 / 4.6 | 0.64 / 1.3 | 0.478 / 0.488 | 348 | 50.2 to 50.9 | 0.0 | 521 |
| 6 (built) | 1 µm square, switch from the node, with clear | 1.9 / 3.3 | 0.5 / 0.6 | 0.546 / 0.552 | 221 | 39.2 to 63.8 | 0.0 | 347 |

A single square with its switch to vss (attempt 1) still floats the middle of every off unit, and its skew is 4.9 ps at tt. The 0.6 mA cell, which has the same kind of unit, gives 6.0 ps at tt, 7.8 ps at ss and 3.7 ps at ff on the skew deck, which agrees with the ±0.005 UI of its lane run. A pfet that ties an off unit's middle to its node (attempt 4) and a transmission gate (attempt 5) remove the skew and keep the duty, but their junctions load every node, so the slowest node at ss exceeds 300 ps for the reach needed at ff, and they draw more than 500 µA. A restoring inverter with a trip below mid rail flattens the duty against the code but moves it away from 50 % at every code. At the trip of attempt 3 the output no longer toggled at ss at code 0. Stronger nfet drivers than in attempt 6 move the duty at code 64 closer to 50 % but steepen its slope, and a weaker pfet does the same.

## Results

The figures before are from scratch runs of bac8cbd's cell, and the figures after from scratch runs of 0c6228f. Both are `delay.run` of a4bb44a on the CI netlist of 072afc4 with the delay replaced. The smallest step, the step 63 to 64 and the duty range come from the same runs' data files.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Start skew at code 64 (ps) | 79.9 | 0.0 | 61.4 | 0.0 | 100.7 | 0.0 |
| Reach before code 64 (UI) | 0.785 | 0.734 | 1.146 | 0.955 | 0.524 | 0.546 |
| Reach after code 64 (UI) | 0.731 | 0.747 | 1.098 | 0.979 | 0.482 | 0.552 |
| Largest step (UI) | 0.0128 | 0.0122 | 0.0182 | 0.0158 | 0.0094 | 0.0094 |
| Smallest step (ps) | 5.58 | 5.47 | 8.46 | 7.11 | 3.49 | 3.60 |
| Step 63 to 64 against the 8 steps around it (%) | +0.1 | -1.6 | -1.7 | -1.7 | -0.1 | -2.7 |
| Slowest loaded node at code 127 (ps) | 205 | 147 | 284 | 221 | 151 | 113 |
| Rising delay at code 64 (ps) | 1263 | 1229 | 1783 | 1651 | 914 | 915 |
| Falling delay at code 64 (ps) | 1270 | 1338 | 1786 | 1715 | 934 | 1013 |
| Output duty over all codes (%) | 48.6 to 52.0 | 45.9 to 63.6 | 49.2 to 49.8 | 39.2 to 63.8 | 49.1 to 53.4 | 47.9 to 61.4 |
| Supply current at code 64 (µA) | 307 | 347 | 328 | 359 | 289 | 335 |

The skew of the series cell is still moving after the bench's settling (the cell whose input starts high reads 1365, 1351 and 1343 ps at its first three rising edges at tt), so the 79.9 ps at tt is larger than the 44 ps between eck0 and eck2 in the lane run. With the new cell both cells read the same delay at every edge. Every code step is positive at every corner.

The fix costs the following:

- The cell draws 40 µA more at tt than the series cell (0.32 mA more for the eight delays), and 260 µA less than the 0.6 mA cell.
- The duty is no longer near 50 % at every code. It is 55.3 % at code 64 at tt, and it runs from 63.8 % at code 0 to 39.2 % at code 127 at ss.
- The step 63 to 64 at ff is 2.7 % below the steps around it, against 2 % in the earlier notes.

## Open points

- The duty target is not met at the ends of the code range. A switch that passes the full swing without adding junction load to the node was not found.
- The blocks and lane benches were not run with this cell. The lane's edge-clock skew, lock_phase_error_ui, the trained codes and the energy row are not yet measured with it, and neither are the supply and slicer figures of the series note.
- No layout was drawn. The cell holds 128 MIM squares of 1 µm (128 µm² of capm) against 256 of 1.25 µm, and adds 128 clear nfets and 7 inverters.
