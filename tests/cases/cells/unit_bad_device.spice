.subckt unit_bad_device_flop d ck q vdd vss
XM1 q ck d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 pd=1.42
R1 q vss 10k
.ends unit_bad_device_flop

.subckt unit_bad_device d ck q vdd vss
xf0 d ck q vdd vss unit_bad_device_flop
.ends unit_bad_device
