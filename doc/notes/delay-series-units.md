# Delay: units of two MIM squares in series, for half the current

## What failed

The seven-bit cell drew 607 µA at tt at code 64, against the 0.25 mA of the first budget (design review F2). The eight delays took about 4.4 pJ/bit of the lane's 21.1 pJ/bit. A cut must keep the reach of at least half the widest eye, 0.46 UI before and after code 64 at ff (F10), and the slowest loaded node within 300 ps (10-90) at ss.

## Cause

Half of the current charged the switched MIM units, and most of the rest went to the fixed load of each node and to the drivers' gates. The reach at ff fixes the product of driver resistance and unit capacitance. The swing at ss limits how much delay each of the eight nodes can add, so fewer nodes do not help. The current therefore follows the unit capacitance, and a smaller unit with weaker drivers is the way down.

The obvious smaller unit fails. The 1 µm MIM square is the smallest the rules allow (capm.1), and it spreads 1.75 times from ff to ss against 1.58 for the 1.5 µm square. With drivers set for the reach at ff, the slowest node at ss then swings in more than 300 ps (attempt 1).

## Fix

Each unit is now two 1.25 µm MIM squares in series, with the unit's switch between them. The pair has half the capacitance of one square (1.96 fF at tt) and keeps the spread of the 1.25 µm square (1.64). The code map is unchanged, so every code step still adds one unit to one node and node 8 keeps its dummy unit. The other sizes follow the smaller unit:

- The node drivers are 1.1 / 2.55 µm (nfet / pfet) against 2.8 / 6.3 µm. The pfet sets the reach at ff against the swing at ss. The nfet was chosen for duty, and at ss it makes the fall as slow as the rise.
- The restoring inverters and the input inverter are 0.42 / 0.84 µm against 0.84 / 2.0 µm.
- The restoring inverter of node 8 and the output inverter keep their sizes, so the slicer clk edge is unchanged.
- The switches are at the minimum width of 0.42 µm, because an off unit loads its node with the switch's junction.

The middle of a unit (p to q) has no DC path except the switch junctions. In the bench it starts at ground and swings to 0.78 V at ss, where q follows p within 20 mV. On silicon its level is set by the junction leakage, which we expect to hold the bottom of the swing near ground (not simulated).

Every fixed load on a node costs reach as well as current, because a lightly loaded node adds more delay per unit. Without the 3 fF strap on attempt 4 (a check only, the strap stays in the cell) the reach after code 64 at ff rose from 0.462 to 0.470 UI, and the slowest node at ss fell from 272 to 257 ps.

## Attempts

All attempts have the input inverter sized as a restoring inverter, and the restoring inverter of node 8 and the output inverter as in the 0.6 mA cell. Sizes are W in µm, nfet / pfet. The attempts were run on a short deck with codes 0, 1, 63, 64, 65, 126 and 127, built from `delay.py`'s deck and figures, on the CI netlist of 072afc4 with the delay replaced. Its end codes give the reach exactly.

| Attempt | Unit | Switch | Driver | Restoring inverter | Reach at ff, before / after (UI) | Slowest node at ss (ps) | Current at tt (µA) |
|---|---|---|---|---|---|---|---|
| 0.6 mA cell | 1.5 µm square | 0.64 | 2.8 / 6.3 | 0.84 / 2.0 | 0.547 / 0.496 | 278 | 607 |
| 1 | 1 µm square | 0.64 | 1.4 / 3.15 | 0.42 / 1.0 | 0.477 / 0.436 | 292 | 355 |
| 2 | two 1.5 µm in series | 0.42 | 1.4 / 3.15 | 0.42 / 1.0 | 0.606 / 0.558 | 297 | 367 |
| 3 | two 1.4 µm in series | 0.42 | 1.35 / 3.0 | 0.42 / 1.0 | 0.563 / 0.519 | 285 | 346 |
| 4 | two 1.25 µm in series | 0.42 | 1.2 / 2.7 | 0.42 / 1.0 | 0.501 / 0.462 | 272 | 313 |
| 5 | as 4 | 0.42 | 1.2 / 2.7 | 0.84 / 2.0 | 0.461 / 0.428 | 273 | 332 |
| 6 | as 4, four nodes of 32 units | 0.42 | 1.2 / 2.55 | 0.42 / 0.84 | 0.498 / 0.449 | 516 | 260 |
| 7 | as 4 | 0.42 | 1.2 / 2.55 | 0.42 / 0.84 | 0.526 / 0.484 | 285 | 309 |
| 8 (built) | as 4 | 0.42 | 1.1 / 2.55 | 0.42 / 0.84 | 0.524 / 0.482 | 284 | 307 |

Attempt 1 halves every size. Its reach after code 64 at ff is 0.436 UI, below the 0.46 UI of the scan, and the ss swing is already 292 ps. Attempts 2 and 3 keep a smaller spread and have reach to spare, but a larger pair needs stronger drivers and more current for the same reach. Attempt 5 shows that the full restoring inverters cost 19 µA and 7 % of the reach. A restoring nfet with L = 0.25 µm (not in the table) gave the same ratio of ss swing to ff reach as attempt 4. With four nodes and the drivers of attempt 7 (attempt 6), each node carries twice the delay and the ss swing is 516 ps. With drivers of twice that width its ss swing was 278 ps, but the reach after code 64 at ff fell to 0.245 UI. Attempt 7 met every target but left the output duty at 42.2 % at ss, and attempt 8 weakens the nfet drivers to bring every code at every corner within 48.6 to 53.4 %.

## Results

The figures before are those the bench printed in the .ci/run of 072afc4. The rows it does not print (smallest step, step 63 to 64, supply and slicer) come from scratch runs of the old cell on the same netlist, which reproduce the printed figures to every digit. The figures after are from scratch runs of bac8cbd on the CI netlist of 072afc4, with `delay.run` on that run's header and cells and the delay replaced.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Reach before code 64 (UI) | 0.849 | 0.785 | 1.235 | 1.146 | 0.547 | 0.524 |
| Reach after code 64 (UI) | 0.771 | 0.731 | 1.124 | 1.098 | 0.496 | 0.482 |
| Largest step (UI) | 0.0140 | 0.0128 | 0.0199 | 0.0182 | 0.0103 | 0.0094 |
| Smallest step (ps) | 5.87 | 5.58 | 8.65 | 8.46 | 3.36 | 3.49 |
| Step 63 to 64 against the 8 steps around it (%) | +1.2 | +0.2 | +0.1 | -1.7 | +1.2 | 0.0 |
| Slowest loaded node at code 127 (ps) | 193 | 205 | 278 | 284 | 132 | 151 |
| Rising delay at code 64 (ps) | 1206 | 1263 | 1669 | 1783 | 860 | 914 |
| Falling delay at code 64 (ps) | 1147 | 1270 | 1568 | 1786 | 869 | 934 |
| Worst output duty (%) | 44.3 | 52.0 | 42.8 | 49.2 | 52.8 | 53.4 |
| Supply current at code 64 (µA) | 607 | 307 | 662 | 328 | 558 | 289 |
| Delay change per 1 % of the cell's supply, code 64 (ps) | -19.8 | -21.5 | -27.5 | -31.2 | -12.9 | -14.2 |
| Slicer clk 10-90 rise at its pin (ps) | 102.5 | 102.9 | 124.6 | 124.9 | 84.9 | 85.3 |
| Slicer clk to both outputs at 10 mV (ps) | 229.5 | 229.5 | 303.5 | 302.9 | 173.2 | 173.2 |

Every code step is positive at every corner, and the step from 63 to 64 is within 2 % of the steps around it, as before. The steps are more even than before, with the mean of the last 16 steps 3 % below the first 16 at ss against 11 %.

The cut costs margin as follows:

- The reach after code 64 at ff is 0.482 UI against 0.496 UI, so it is 4.7 % above the 0.46 UI of the scan.
- The slowest node at ss swings in 284 ps against 278 ps, 16 ps inside the 300 ps target.
- The output duty is closer to 50 % at tt and ss and 0.6 points further from it at ff.
- The insertion delay is 57 ps longer at tt, and a 1 % supply step moves it 8 % more (14 % more at ss).
- The largest step improves at every corner.

The current falls by 300 µA a cell at tt (334 µA at ss, 269 µA at ff). For the eight delays that is 2.4 mA at tt, or about 2.2 pJ/bit of the lane's energy (from the cell's bench current, not from a lane run).

A split of the supply at tt and code 64 shows where the current went. The node drivers draw 204 µA against 443 µA, the restoring inverters 48 µA against 99 µA, the input inverter 5 µA against 13 µA, and the output inverter 49 µA as before.

The supply figure comes from a deck of our own that moves only the cell's supply by 1 % each way at code 64, with the clock buffer on the nominal supply, 1 ps steps, and the output read at half the cell's own supply. The slicer figures come from a deck with the cell at code 64 driving the extracted slicer's clk pin and 30 fF for the demux ck and wire (the bench's 47 fF less the 17 fF extracted pin), with the slicer at trim 0 and a ±10 mV input that flips every cycle.

## Open points

- The cell now holds 256 MIM squares of 1.25 µm (400 µm² of capm) against 128 of 1.5 µm (288 µm²). With a bottom plate of its own for every node-side square, the array grows by more than the capm area.
- The middle of a unit floats. Its level is set by junction leakage only, and no bench checks it after a code change or a stopped clock. In a lane run it skewed the edge clocks by ±0.044 UI, and the units were replaced (delay-start-skew.md).
- The longer insertion delay turns more supply noise into clock jitter (review F10, since measured and budgeted in the note "Supply jitter of the delay lines").
- The blocks and lane benches were not run with this cell, so the trained codes, the scan and the lane's energy row are not yet measured with it.
