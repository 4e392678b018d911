# Slicer trim: clocked current sinks on the integrating nodes

## What failed

The first slicer deck trimmed the offset with current sinks switched onto the integrating nodes (dp, dn) by clk-gated nfets, with the binary unit groups and their select switches hanging below. With +10 mV at the input (code 0, tt) it decided qp = 0 on every cycle. In that deck the SR latch was a NAND pair on ln and lp directly.

## Cause

The select switches of 64 units put a large junction capacitance on each sink node. That node sits at ground during precharge, and at the clk edge it shares charge with dp or dn, so both nodes collapse within about 10 ps and the input pair integrates almost nothing. The decision is then left to small imbalances between the two sink nodes and the latch loads. The NAND inputs add one such imbalance, because the gate load that ln and lp see depends on the latch state (one series nfet has its source grounded, the other floats).

## Fix

The offset is now trimmed by a small nfet pair beside the input pair, sharing its tail, with static gate voltages set by the current DAC through resistors. No DAC node is switched onto dp or dn. The SR latch is driven by ln and lp through equal inverters, so the load on the two nodes does not depend on the held state. With both changes the deck decides ±10 mV correctly at every corner.
