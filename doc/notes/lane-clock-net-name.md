# Clock buffer outputs shorted to the CTLE code

In the first whole-lane run the ring oscillated, but data clocks 0 and 1 sat at vdd and edge clock 0
sat at ground. The other five slicer clocks toggled.

Cause: in `rx_lane` the clock buffer outputs were named `cb0` to `cb7`, and `cb0` to `cb2` are also the
ports that carry the CTLE2 code. The first three buffered ring phases were therefore tied to the code
sources of the bench, and the delay cells behind them passed a constant.

Fix: the buffered ring phases are now `bk0` to `bk7`, a name no port uses.
