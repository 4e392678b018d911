.subckt good inp out vdd vss
XM1 out inp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 vdd out vss sky130_fd_pr__res_high_po w=1.41 l=3
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_out out vss 5f
.ends good
