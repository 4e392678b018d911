# Mismatch of multiplied devices in the offset deck

## What failed

The first mismatch run of the offset deck at tt gave trim ranges far below the ±130 mV seen without mismatch. In sample 3 the threshold moved only from -60 mV at code -64 to +4 mV at code +63, and another sample trimmed to 9.1 mV, about four trim steps. At code 0 the two trim gates were 37 mV apart, and their common node sat at 1.01 V instead of 1.18 V.

## Cause

The SKY130 models divide each device's threshold mismatch by sqrt(l · w · mult), where mult is a parameter of the model subcircuit with a default of 1. The instance multiplier m copies the device but leaves mult at 1, so a device written with m=64 gets the mismatch of a single unit, shared by all its copies. The trim DAC mirrors and the returning pfet sources (unit 0.5 by 2 µm, m up to 64, in weak inversion) then carry current errors of 20 to 40 %, which unbalance the trim gates and make the DAC non-monotonic.

## Fix

Every device with m=N must also carry mult=N, so that its mismatch is that of N independent units. With mult added to a copy of the slicer cell, sample 3 at tt kept a range of -133 to +81 mV, the trim gates were 5 mV apart at code 0, and 20 samples at tt trimmed to 5.1 mV or less with no code at a rail (run before the history cycle of "Slicer hysteresis in the offset search" was added). Every cell now carries mult=N beside m=N (the delay and ring generators write both), and the netlist-rule tests fail a device whose m and mult differ.
