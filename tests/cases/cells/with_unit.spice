.subckt with_unit_flop d ck q vdd vss
XM1 q ck d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 q ck d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends with_unit_flop

.subckt with_unit d ck q vdd vss
xf0 d ck mid vdd vss with_unit_flop
xf1 mid ck q vdd vss with_unit_flop
cw_mid mid vss 2f
.ends with_unit
