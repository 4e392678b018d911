# Delay: corner spread of the unit loads and node swing at ss

## What failed

In the first cut every code bit was built from the same 1 µm MIM square with its own switch, one bank on each loaded node. Across ss and ff the full range moved by a factor of 2.7. The 0.3 UI reach at ff then put the LSB step at 16.6 ps at ss, above the 15.6 ps limit. With the pull-downs sized light, the nodes also had not finished falling at ss before the next rise, so the steps shrank from 16.6 ps at code 0 to 5.5 ps at code 63.

## Cause

The MIM model widens every edge by 0.245 µm at ss and by 0.055 µm at ff. A 1 µm square is therefore 1.75 times larger at ss than at ff, against 1.4 times for a 2.2 µm square, and that spread multiplies the driver's own spread of about 1.5.

## Fix

The LSB now sits on the first node only, so one unit a step is shared by the two nodes, and each thermometer segment is one 2.2 µm square on each node. The full range now moves by 2.1 from ff to ss. A segment is worth fewer units at ss than at ff, so the carries are below the LSB step at ss and about 2.5 LSB at ff, where the steps are small. The pull-downs were made strong enough for the nodes to settle at ss, and the fall stays close to the rise.

## Open point

The slowest loaded node still swings in about 710 ps (10-90) at ss at code 63, against the 300 ps target. With two nodes sharing the delay, 0.3 UI at ff and a spread of 2.1 need about 370 ps of added delay a node at ss, which no 300 ps ramp gives. The nodes do settle within the half period, so the delay does not move between cycles (less than 1 ps in the bench). Meeting 300 ps would take more loaded nodes or a smaller corner spread.

The seven-bit cell with eight loaded nodes takes this up (design note "Delay: seventh bit for the margin scan, and node swing at ss").
