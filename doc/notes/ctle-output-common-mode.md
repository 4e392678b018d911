# CTLE output common mode over corners

## What failed

With plain res_high_po loads and a tail mirrored from the fixed 20 µA, the output common mode sat at 1.2 V at tt but near 1.0 V at ss and 1.39 V at ff, outside the 1.1 to 1.35 V input range of the next stage and the slicers.

## Cause

The load drop scales with the poly sheet, which is about 21 % high at ss (corner and 125 °C) and 17 % low at ff (corner and −40 °C). The supply moves the other way by ±90 mV, so the two add.

## Fix

Two PMOS bleeders from vdd feed the outputs, and a small loop (NMOS pair at 20 µA, 0.5 pF dominant pole) holds the sensed common mode at 2/3 vdd from a resistor divider. The 580 Ω loads are sized so that the bleeders carry about 0.25 mA a side at ff and 0.75 mA at ss, which keeps the loop off its rails at both ends. In the 31-bit headroom run through the channel the slicer-input common mode stayed within 1.18 to 1.24 V at tt, 1.11 to 1.19 V at ss and 1.25 to 1.29 V at ff.

While the tail gate lines are switched on a mute change the stage briefly carries no current, and the output common mode rises toward vdd. At tt the slicer-input common mode settles within 20 mV 36 ns after mute is set and 92 ns after it is released, because the 4 pF bypass on the tail gate line must be recharged from the 100 µA local diode (design note "CTLE common-mode loop headroom and common-mode rejection"). Mute should be held steady while anything is measured. The loop's phase margin has not been measured yet.
