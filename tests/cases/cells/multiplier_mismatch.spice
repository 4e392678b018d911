.subckt multiplier_mismatch inp out vdd vss
XM1 out inp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
.ends multiplier_mismatch
