.subckt bias iref o_tia o_ctle1 o_ctle2 o_ring o_s0 o_s1 o_s2 o_s3 o_s4 o_s5 o_s6 o_s7 o_s8 vdd vss

* REFERENCE INPUT
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for matching, 0.25 V overdrive at 20 uA
XMN1 pg iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 into the PMOS diode

* PMOS MIRROR ROOT
XMP0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide so each output keeps 0.2 V of vdsat at ss

* OUTPUTS, 20 UA EACH
XMT o_tia pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMC1 o_ctle1 pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMC2 o_ctle2 pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS0 o_s0 pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS1 o_s1 pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS2 o_s2 pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS3 o_s3 pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS4 o_s4 pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS5 o_s5 pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS6 o_s6 pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS7 o_s7 pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS8 o_s8 pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ monitor slicer, the same mirror so its tail matches the data slicers

* RING OUTPUT, 20 UA SINK
* The ring sits on its own regulated rail, so its reference is pulled from that rail by a copy of the
* input diode, and no vdd-referenced node sets it.
XMR o_ring iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 of XMN0

* WIRE LOADS
cw_pg pg vss 65f $ gate line along the thirteen outputs
.ends bias
