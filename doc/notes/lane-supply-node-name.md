# Lane supply node taken for a parameter

The first whole-lane run drew only the 20 uA of the reference current, and every node of the lane sat
near mid-rail. The expanded netlist (`listing e`) showed the lane's transistors with their sources on a
node called `{vdd}` instead of the supply.

Cause: the lane deck named its top-level supply node `vdd`, the same as the corner parameter `vdd`
that the signoff header defines. On the 104-node `rx_lane` instance line ngspice's parameter
substitution turned the node into `{vdd}`, a new floating net. The smaller block decks with the same
name were not hit, which hid the problem until the lane was assembled.

Fix: the lane deck feeds the lane from a node called `supply` (source `vsupply`), which no parameter
shares. Inside the cells the port stays `vdd`.
