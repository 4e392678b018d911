.subckt lvt_load inp out vdd vss
XM1 out bias vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lvt_load
