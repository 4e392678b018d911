.subckt clkbuf in out vdd vss

* INPUT INVERTER
XM1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.6 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; trip set for 50 % duty over corners
XM2 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small load on the ring node

* OUTPUT INVERTER
XM3 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the delay input and wire
XM4 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the pull-up

* WIRE LOADS
cw_out out vss 5f ; route to the delay cell
.ends clkbuf
