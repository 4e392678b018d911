# Delay: seventh bit for the margin scan, and node swing at ss

## What failed

The first cell had 64 codes on two loaded nodes. At ff it reached only 0.38 UI before and 0.32 UI after code 32, while the margin scan needs half the widest eye, 0.46 UI on each side at ff. Its slowest loaded node took 710 ps (10-90) at ss at code 63, against the 300 ps target.

## Cause

The steps are about 2.3 times larger at ss than at ff, so a range of 0.92 UI at ff is more than 2 UI at ss. Two nodes sharing that range must each add about 500 ps at ss, and a node that adds that much cannot swing in 300 ps. Six bits also leave too few codes. Reaching 0.46 UI in 32 steps needs 7.2 ps steps at ff, which are 15 to 17 ps at ss against the 15.6 ps limit.

## Fix

The cell now has seven bits, 128 codes and middle code 64 (d6 set, the rest clear). It has eight loaded nodes, each with its own driver and a restoring inverter. Every load is the same 1.5 µm MIM unit with its own switch, and the units are placed as follows:

- d0 puts one unit on node 1, d1 one on each of nodes 2 and 3, d2 one on each of nodes 4 to 7.
- d3, d4, d5 and d6 put 1, 2, 4 and 8 units on every node.
- Node 8 carries one dummy unit with its switch held off, so that every node has 16 units.

Every code step then adds one unit to one node, and the carries are steps like any other. At 63 to 64 the change is one unit on node 8, at every corner, because every bit is built of the same unit. We therefore left out the thermometer decoder that the first cell used.

Three more points were needed to make the steps even:

- The input inverter has the size of a restoring inverter. With the light input inverter of the first cell, node 1 was driven by a slower edge and its unit was worth 14 % more than the others.
- The output inverter has the size of a node driver, so the last restoring inverter drives the same load as the others. With a smaller output inverter the unit on node 8 was worth 8 % less.
- The 1.5 µm unit spreads 1.58 times from ff to ss, against 1.75 for a 1 µm unit. This lowers the ss range, and with it the ss swing, by about 8 % for the same ff reach.

Every loaded node rises on the rising output edge, so the pfet drivers set the delay that is measured. The nfet drivers are sized to keep the falling delay close, because the slicers need the high phase to evaluate.

## Attempts

The first six attempts were run on a short deck with codes 0, 1, 63, 64, 126 and 127 only, so their largest step is the largest of those. All have eight loaded nodes, with a wire load of 1 fF a node in attempts 1 and 2, 2 fF in attempts 3 to 7 and 3 fF in the built cell. Sizes are W in µm, nfet over pfet, and matched ends are the input and output inverters sized as above.

| Attempt | Unit | Driver | Restoring inverter | Reach at ff, before / after (UI) | Largest step at ss (ps) | Slowest node at ss (ps) |
|---|---|---|---|---|---|---|
| 1 | 1.5 µm | 1.0 / 2.2 | 0.42 / 1.0 | 1.43 / 1.26 | 27.2 | 721 |
| 2 | 1 µm | 1.0 / 2.2 | 0.42 / 1.0 | 0.70 / 0.63 | 14.1 | 394 |
| 3 | 1 µm | 1.4 / 3.1 | 0.42 / 1.0 | 0.52 / 0.48 | 11.0 | 298 |
| 4 | 1 µm | 1.4 / 3.1 | 0.64 / 1.5 | 0.49 / 0.45 | 10.0 | 298 |
| 5 | 1 µm | 1.34 / 3.55 | 0.64 / 1.5 | 0.43 / 0.39 | 9.0 | 266 |
| 6 | 1.5 µm | 2.6 / 5.8 | 0.84 / 2.0 | 0.59 / 0.53 | 12.7 | 310 |
| 7 | 1.5 µm | 2.4 / 5.4, matched ends | 0.84 / 2.0 | 0.62 / 0.56 | 11.3 | 316 |
| 8 (built) | 1.5 µm | 2.8 / 6.3, matched ends | 0.84 / 2.0 | 0.55 / 0.50 | 9.9 | 278 |

Attempts 3 and 4 met the swing target but left the reach after the middle code at 0.45 to 0.48 UI at ff. Attempt 5 shows that a stronger pfet lowers the swing and the reach together. Attempts 7 and 8 were run on all 128 codes.

## Results

All figures come from `delay.run` with the cell behind the clock buffer and into 35 fF, run outside signoff on our own header, which includes the kit's corner sections with the corner's temperature and supply.

| Figure | tt | ss | ff |
|---|---|---|---|
| Reach before code 64 (UI) | 0.849 | 1.234 | 0.548 |
| Reach after code 64 (UI) | 0.770 | 1.124 | 0.496 |
| Largest step (UI) | 0.0140 | 0.0199 | 0.0104 |
| Slowest loaded node at code 127 (ps) | 193 | 278 | 132 |
| Rising delay at code 64 (ps) | 1196 | 1657 | 852 |
| Worst output duty (%) | 44.3 | 42.8 | 52.8 |
| Supply current at code 64 (µA) | 596 | 652 | 547 |

The bench runs the 128 codes in two ngspice processes with 10 ps steps and `trtol=1`, and takes 78 to 107 s of CPU a corner. We checked the step size at ff against the same bench with smaller steps:

| Largest time step | CPU at ff (s) | Code step error, rms / worst (ps) | Largest step (UI) |
|---|---|---|---|
| 2 ps | 436 | reference | 0.0089 |
| 5 ps | 235 | 0.06 / 0.10 | 0.0089 |
| 10 ps (used) | 107 | 0.19 / 1.00 | 0.0104 |

The 10 ps run reads the largest step at ff 0.7 ps high, and the reach within 1 ps.

## Open points

- The insertion delay is 0.58 to 2.2 ns, longer than one period at ss. The bench therefore pairs edges by count from time zero. Both clock paths pass through the same cell, so the lane sees only the difference, but supply noise moves a long delay further.
- The cell draws about 0.6 mA at tt against the 0.25 mA of the first budget, which adds about 2.5 pJ/bit to the lane's energy.
- The step shrinks by about 12 % from code 0 to code 127, so the reach after the middle code is 10 % below the reach before it.
