# Default switching activity of the flow

## What was seen

The typical session of the flow reported 20.0 mW for the routed logic with OpenSTA's default
activity, about half of the analog lane. With the activity of a replayed window of locked traffic
on the same netlist it reported 15.8 mW, but not by scaling the default down: the clock group rose
from 2.0 to 6.2 mW and the sequential group from 1.8 to 5.9 mW, while the combinational group fell
from 16.3 to 3.7 mW (`signoff sim` run of ccf731c at tt).

## Cause

With the default activity every cell of the word clock's tree (the 186 clock-tree cells below
`demux_words.word_clock_gate`, on which the SDC defines the generated clock `word_clk`) had no
activity, and 1125 of the 1615 flops had no dynamic power, so the word domain was clocked for free.
The clk250 and ref_clk trees, clocked from ports, did get their clocks' activity. The combinational
power came from the inputs instead: dq, eq and the bus got the default input activity of 27 million
transitions a second each (0.1 a cycle of the 3.70 ns clock), and the propagation carried the
deserializer's words at that rate into the CDR's and the PRBS checker's XOR trees, where an output
is taken to switch whenever any input does. 7.0 mW of the 16.3 mW landed in `loop`. Why OpenSTA
leaves the generated clock's network without activity was not traced.

## Fix

The default figure stays as it was (`power_typical_mw`), and the flow now also reports the power
from the replayed activity (`power_activity_mw`), which annotates 48 979 of the 49 002 pins, with a
table by block. Only the second figure should be quoted as the logic's power.
