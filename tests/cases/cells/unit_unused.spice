.subckt unit_unused_flop d ck q vdd vss
XM1 q ck d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends unit_unused_flop

.subckt unit_unused_spare d ck q vdd vss
XM1 q ck d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends unit_unused_spare

.subckt unit_unused d ck q vdd vss
xf0 d ck q vdd vss unit_unused_flop
.ends unit_unused
