.subckt retime_flop d ckn ckp q vdd vss

* MASTER, OPEN WHILE CKN IS HIGH
XMa d ckn master vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XMb d ckp master vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XMcn master_b master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave TG only
XMcp master_b master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for mid-rail trip
XMd kp master_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum so the TG wins
XMe master ckn kp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, off while the TG is open
XMf master ckp kn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, off while the TG is open
XMg kn master_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* SLAVE, OPEN WHILE CKP IS HIGH
XMh master_b ckp slave vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XMi master_b ckn slave vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XMjn q slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the next flop
XMjp q slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMk lp q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMl slave ckp lp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, off while the TG is open
XMm slave ckn ln vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, off while the TG is open
XMn ln q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
.ends retime_flop

.subckt retime_flop_out d ckn ckp q vdd vss

* MASTER, OPEN WHILE CKN IS HIGH
XMa d ckn master vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XMb d ckp master vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XMcn master_b master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave TG only
XMcp master_b master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for mid-rail trip
XMd kp master_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum so the TG wins
XMe master ckn kp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, off while the TG is open
XMf master ckp kn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, off while the TG is open
XMg kn master_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* SLAVE, OPEN WHILE CKP IS HIGH
XMh master_b ckp slave vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XMi master_b ckn slave vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XMjn q slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mq pin and 10 fF of route to the logic
XMjp q slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
XMk lp q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMl slave ckp lp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, off while the TG is open
XMm slave ckn ln vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, off while the TG is open
XMn ln q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
.ends retime_flop_out

.subckt retime d ck wck q0 q1 vdd vss

* DATA CLOCK 2 BUFFERS
XMcan cn ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate pair on the data clock
XMcap cn ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one gate pair on the data clock
XMcbn cp cn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two flops of load
XMcbp cp cn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two flops of load
cw_cn cn vss 2f
cw_cp cp vss 2f

* WORD CLOCK BUFFERS
XMwan wn wck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the extra load on clk250
XMwap wn wck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the extra load on clk250
XMwbn wp wn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three flops of load
XMwbp wp wn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three flops of load
cw_wn wn vss 2f
cw_wp wp vss 2f

cw_d d vss 5f $ route from the monitor slicer

* CAPTURE ON DATA CLOCK 2
* The monitor's decision is taken on the rising edge that takes data slicer 0's bit in the demux, which
* lies 2 UI after data clock 0, so a monitor clock up to about 1 UI either side of data clock 0 is
* resolved before it and has not yet made its next decision.
xcap d cn cp captured vdd vss retime_flop

* HELD TO THE FALLING EDGE
* The falling edge of data clock 2 stands in for the rising edge of data clock 0 that the demux uses
* here, so that only one data clock is loaded. Its duty error moves this stage by tens of ps against
* about 1 ns of margin on both sides.
xhold captured cp cn held vdd vss retime_flop

* WORD OUT AS DQ0 AND DQ4
xhalf held wp wn half vdd vss retime_flop
xq0 half wn wp q0 vdd vss retime_flop_out
xq1 held wn wp q1 vdd vss retime_flop_out
cw_q0 q0 vss 10f
cw_q1 q1 vss 10f
.ends retime
