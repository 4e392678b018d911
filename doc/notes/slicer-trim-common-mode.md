# Slicer trim gain and the input common mode

## What failed

With the trim gates held at a fixed 1.2 V, a 0.4 V difference between them moved the threshold by 211 mV at an input common mode of 1.1 V and by 91 mV at 1.35 V (tt). The CTLE output spans that range, so no single trim step could meet both the 120 mV range and the 3 mV step.

## Cause

The trim pair and the input pair share the tail current. When the input common mode rises above the trim gates, the input pair takes more of the tail and the trim pair's share of the differential current falls.

## Fix

The trim gates are referenced to the input common mode, sensed through two 100 kΩ res_high_po resistors from inp and inn. The DAC sinks current through 30 kΩ from that node, and fixed pfet sources return the same current, so almost no DC current flows into the CTLE outputs (about 0.1 µA a side at tt). With the gates tracking the common mode, the trim moves the threshold by 109 to 132 mV for 0.3 V at 1.1 and 1.35 V at every corner.
