.subckt other_resistor inp out vdd vss
XR1 vdd out vss sky130_fd_pr__res_xhigh_po w=0.35 l=3
.ends other_resistor
