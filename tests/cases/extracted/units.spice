* units, extracted by Magic
.subckt units g d1 d2 vss vdd
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.56 as=1.54 ps=15.48 w=0.5 l=8
X1 d1 g vss vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.14 ps=1.56 w=0.5 l=8
X2 vss g d1 vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.56 as=0.07 ps=0.78 w=0.5 l=8
X3 d1 g vss vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=8
X4 d2 g vss vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=8
X5 d1 g vss vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.42 l=8
X6 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=8
X7 d1 g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=4
X8 d1 vss sky130_fd_pr__res_high_po_0p35 l=5
X9 d2 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 d1 vss 1.5e-15
Cw1 d1 d2 2e-18
.ends units
