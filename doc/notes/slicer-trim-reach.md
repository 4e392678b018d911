# Slicer trim reach for the margin scan

## What failed

The seven-bit trim reached 131 mV at tt, 141.5 mV at ss and 136 mV at ff at code +63 (common mode 1.2 V, no mismatch). The margin scan needs half the largest slicer-input eye plus the worst untrimmed offset and the hysteresis, about 215 mV for the 322 mVppd eye at ff and 44 mV of untrimmed offset.

## Cause

The trim was sized for an estimated eye of 75 to 145 mVppd, and the built eye is 255 to 322 mVppd.

Simply widening the gate swing of the old 2 µm trim pair does not work. With the gates driven from ideal sources, the pair needed 0.63 V between its gates for 215 mV at ff and 1.03 V, and the threshold grows faster than the gate difference at large codes (0.8 V gave 342 mV at tt and 1.03 V), so the last steps would be nearly twice the first. A swing of ±0.3 V about a common mode of 1.4 V also does not fit under 1.71 V at ss.

## Fix

The trim code is eight bits, two's complement, with t7 the sign. The trim pair is 5 µm wide, so that its gain is close to that of the input pair and the full range needs only about 0.26 V between its gates. One code now moves 1 mV on each gate (100 nA units into about 10 kΩ). A wider pair would straighten the transfer further, but it takes tail current from the input pair and adds its own noise.

Without mismatch the trim now reaches at least +224 and -226 mV at every corner over input common modes of 1.03 to 1.4 V, with no step above 2.9 mV. The figures stand in the design note "Searching the slicer trim during offset calibration".

The two extra inverters of the hysteresis fix and the wider trim pair slowed the decision of 10 mV at ss to 304 ps at 1.2 V and 322 ps at 1.03 V. The first inverter on each side now has a 2 µm pfet and a 0.42 µm nfet, so it switches early as ln or lp falls, and the second inverter has a 1 µm nfet for a fast fall of lnd and lpd. That brings it back to 272 ps at 1.2 V and 289 ps at 1.03 V.
