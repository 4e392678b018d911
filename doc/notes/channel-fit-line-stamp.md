# Channel fit off at 1 GHz

## What failed

The first channel fit met 14.00 dB of loss and −32.00 dB of FEXT at 1 GHz in the generator's own
nodal solver, but ngspice's `.ac` of the written netlist gave 14.035 dB and −31.95 dB. A check on a
lone 1 ns line between two capacitors showed the solver 0.2 to 2 dB away from ngspice at 0.5, 1 and
1.5 GHz.

## Cause

The solver stamped the bulk T line as a two-port admittance, whose terms go as cot θ and 1/sin θ. With
a 1 ns delay, θ is a whole number of half turns at every multiple of 500 MHz, the 1 GHz fit point
among them, so the admittance was numerically infinite there.

## Fix

Each line now adds its two end currents to the nodal system as unknowns and is written through its
chain (ABCD) matrix, which stays regular at any length. The solver and ngspice now agree to better than 0.01 dB at
1 GHz on the whole channel, and the fit was run again.
