# CTLE output common mode over corners

## What failed

With plain res_high_po loads and a tail mirrored from the fixed 20 µA, the output common mode sat at 1.2 V at tt but near 1.0 V at ss and 1.39 V at ff, outside the 1.1 to 1.35 V input range of the next stage and the slicers.

## Cause

The load drop scales with the poly sheet, which is about 21 % high at ss (corner and 125 °C) and 17 % low at ff (corner and −40 °C). The supply moves the other way by ±90 mV, so the two add.

## Fix

Two PMOS bleeders from vdd feed the outputs, and a small loop (NMOS pair at 20 µA, 0.5 pF dominant pole) holds the sensed common mode at 2/3 vdd from a resistor divider. The loads are sized so that the bleeders carry about 0.15 mA a side at ff and 0.75 mA at ss. The schematic runs gave 1.21 V at tt, 1.14 V at ss and 1.27 V at ff, muted or live.

The loop slews at about 35 mV/ns, and while the tail gate lines are switched on a mute change the stage briefly carries no current. A mute change therefore takes about 40 ns at tt and ss (15 ns at ff) to settle within 20 mV, and the output common mode rises toward vdd meanwhile. Mute should be held steady while anything is measured. The loop's phase margin has not been measured yet.
