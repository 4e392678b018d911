# Model delays in Verilator

## What failed

The model's eye harness wrote a slicer-input grid whose samples in Verilator lay up to 0.9 ps away from the times asked for, while Icarus placed them to the femtosecond. On the single-cursor test case the two simulators gave -88.0 mV and -87.5 mV at the same grid point on a 2 mV/ps ramp, and the ring's clock placement was off by the same amount.

## Cause

Every model module then had `timeunit 1ps` and `timeprecision 1fs`. In Verilator 5.046 a real-valued delay such as `#((at_s - now_s) * 1e12)` lands on the wrong femtosecond when the present time is not a whole number of time units. A fixed delay from a whole picosecond lands correctly, so a first check with constant half-periods did not show it.

## Fix

Every model module and harness now has `timeunit 1fs` as well as `timeprecision 1fs`, with times converted by 1e-15 and 1e15. The grid then agrees with Icarus to within the half-femtosecond that the two round differently, and a test compares the two eye files.
