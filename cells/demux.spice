.subckt demux_flop d ckn ckp q vdd vss

* MASTER, OPEN WHILE CKN IS HIGH
XMa d ckn master vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum TG
XMb d ckp master vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum TG
XMcn master_b master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the slave TG only
XMcp master_b master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for mid-rail trip
XMd kp master_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum so the TG wins
XMe master ckn kp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while the TG is open
XMf master ckp kn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while the TG is open
XMg kn master_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum

* SLAVE, OPEN WHILE CKP IS HIGH
XMh master_b ckp slave vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum TG
XMi master_b ckn slave vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum TG
XMjn q slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the next flop
XMjp q slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet
XMk lp q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
XMl slave ckp lp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while the TG is open
XMm slave ckn ln vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while the TG is open
XMn ln q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
.ends demux_flop

.subckt demux_flop_out d ckn ckp q vdd vss

* MASTER, OPEN WHILE CKN IS HIGH
XMa d ckn master vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum TG
XMb d ckp master vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum TG
XMcn master_b master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the slave TG only
XMcp master_b master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for mid-rail trip
XMd kp master_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum so the TG wins
XMe master ckn kp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while the TG is open
XMf master ckp kn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while the TG is open
XMg kn master_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum

* SLAVE, OPEN WHILE CKP IS HIGH
XMh master_b ckp slave vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum TG
XMi master_b ckn slave vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum TG
XMjn q slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; q pin and 10 fF of route to the logic
XMjp q slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twice the nfet
XMk lp q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
XMl slave ckp lp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while the TG is open
XMm slave ckn ln vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while the TG is open
XMn ln q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
.ends demux_flop_out

.subckt demux d0 d1 d2 d3 ck0 ck1 ck2 ck3 q0 q1 q2 q3 q4 q5 q6 q7 wck clk250 rst vdd vss

* RING PHASE BUFFERS
XMck0an cn0 ck0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, ck pin under 5 fF
XMck0ap cn0 ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, ck pin under 5 fF
XMck0bn cp0 cn0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two flops of load
XMck0bp cp0 cn0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two flops of load
XMck1an cn1 ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as ck0
XMck1ap cn1 ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as ck0
XMck1bn cp1 cn1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two flops of load
XMck1bp cp1 cn1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two flops of load
XMck2an cn2 ck2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as ck0
XMck2ap cn2 ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as ck0
XMck2bn cp2 cn2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one flop and the divider
XMck2bp cp2 cn2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; one flop and the divider
XMck3an cn3 ck3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as ck0
XMck3ap cn3 ck3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as ck0
XMck3bn cp3 cn3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one flop, same size as the others
XMck3bp cp3 cn3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; one flop, same size as the others
cw_cn0 cn0 vss 2f
cw_cp0 cp0 vss 2f
cw_cn1 cn1 vss 2f
cw_cp1 cp1 vss 2f
cw_cn2 cn2 vss 2f
cw_cp2 cp2 vss 2f
cw_cn3 cn3 vss 2f
cw_cp3 cp3 vss 2f

cw_d0 d0 vss 5f ; route from the slicer, drawn apart from both cells
cw_d1 d1 vss 5f
cw_d2 d2 vss 5f
cw_d3 d3 vss 5f

* MID-BIT CAPTURE
* Each slicer output is taken 1 ns after its own clock, so that bits 2 and 3 can wait on ck0 and ck1.
xf0 d0 cn2 cp2 r0 vdd vss demux_flop
xf1 d1 cn3 cp3 r1 vdd vss demux_flop
xf2 d2 cn0 cp0 r2 vdd vss demux_flop
xf3 d3 cn1 cp1 r3 vdd vss demux_flop

* BITS 0 AND 1 HELD ONE MORE HALF CYCLE
xf4 r0 cn0 cp0 a0 vdd vss demux_flop
xf5 r1 cn1 cp1 a1 vdd vss demux_flop

* DIVIDER ON CK2
* A master-slave flop that toggles through a NOR gate. A high rst clears the master, sets the slave and
* blocks the feedback, so div is held low with or without a clock and rises on the first ck2 edge after
* release. Both demuxes of the lane take their word clock from one divider.
XMrn rst_b rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static reset, minimum
XMrp rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static reset, minimum
XMva div_b div p_nor vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NOR2, slow rise keeps the toggle loop slow
XMvb p_nor rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NOR2
XMvc div_b div vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR2, minimum
XMvd div_b rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR2, minimum
XMda div_b cn2 div_master vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum TG
XMdb div_b cp2 div_master vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum TG
XMdcn div_master_b div_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XMdcp div_master_b div_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XMdd div_kp div_master_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
XMde div_master cn2 div_kp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMdf div_master cp2 div_kn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMdg div_kn div_master_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
XMdh div_master_b cp2 div_slave vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum TG
XMdi div_master_b cn2 div_slave vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum TG
XMdjn div div_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clk250 driver and feedback gate
XMdjp div div_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; clk250 driver and feedback gate
XMdk div_lp div vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
XMdl div_slave cp2 div_lp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMdm div_slave cn2 div_ln vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMdn div_ln div vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
XMds div_master rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clears the master, beats its keeper
XMdt div_slave rst_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets the slave, beats two keeper nfets in series
cw_div div vss 2f

* CLK250 DRIVER
XMon clk250_b div vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fan-out 3 into the pin driver
XMop clk250_b div vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; fan-out 3 into the pin driver
XMpn clk250 clk250_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; route and two wck pins in 100 ps
XMpp clk250 clk250_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 ; route and two wck pins in 100 ps
cw_clk250 clk250 vss 50f ; route to the logic and to both wck pins

* WORD CLOCK
XMwan dn wck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 12 flops of load
XMwap dn wck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; 12 flops of load
XMwbn dp dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 12 flops of load
XMwbp dp dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; 12 flops of load
cw_dn dn vss 8f
cw_dp dp vss 8f

* FIRST HALF WORD, HELD ON WCK FALLING
xh0 a0 dp dn h0 vdd vss demux_flop
xh1 a1 dp dn h1 vdd vss demux_flop
xh2 r2 dp dn h2 vdd vss demux_flop
xh3 r3 dp dn h3 vdd vss demux_flop

* WORD OUT ON WCK RISING
xo0 h0 dn dp q0 vdd vss demux_flop_out
xo1 h1 dn dp q1 vdd vss demux_flop_out
xo2 h2 dn dp q2 vdd vss demux_flop_out
xo3 h3 dn dp q3 vdd vss demux_flop_out
xo4 a0 dn dp q4 vdd vss demux_flop_out
xo5 a1 dn dp q5 vdd vss demux_flop_out
xo6 r2 dn dp q6 vdd vss demux_flop_out
xo7 r3 dn dp q7 vdd vss demux_flop_out
cw_q0 q0 vss 10f
cw_q1 q1 vss 10f
cw_q2 q2 vss 10f
cw_q3 q3 vss 10f
cw_q4 q4 vss 10f
cw_q5 q5 vss 10f
cw_q6 q6 vss 10f
cw_q7 q7 vss 10f
.ends demux
