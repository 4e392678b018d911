.subckt slicer inp inn clk qp qn t0 t1 t2 t3 t4 t5 t6 t7 ibias vdd vss
* STRONGARM
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.4 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ evaluation current for the drawn node loads, most of the clk load
XMinp dp inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ gm against the drawn dp load and kickback, XMtp scaled with it for the reach
XMinn dn inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ matches XMinp
XMnp ln lp dp vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.1 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ regeneration gm, wider adds memory on ln and lp
XMnn lp ln dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.1 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ matches XMnp
XMpp ln lp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ restores the side left high, narrower stalls a 1 mV decision
XMpn lp ln vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches XMpp
XMr1 ln clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ clears ln within the precharge, as wide as XMpp whose diffusion it shares
XMr2 lp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches XMr1
XMr3 dp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum for the clk load
XMr4 dn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMr3

* BUFFERS
* The latch pfets take their gates from the second inverter. Gates on ln and lp loaded the two nodes
* unequally with the held state, which gave up to 7 mV of hysteresis at ff.
XMi1 lnb ln vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal load on ln and lp
XMi2 lnb ln vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.9 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ high threshold, switches early as ln falls, wider also passes the dip on the losing side
XMi3 lpb lp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal load on ln and lp
XMi4 lpb lp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.9 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ matches XMi2
XMi5 lnd lnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall of lnd, which crosses the cell to the latch pfet
XMi6 lnd lnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores lnd within the precharge, minimum for a fast fall
XMi7 lpd lpb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMi5
XMi8 lpd lpb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMi6

* SR LATCH
* Each output is pulled up through its own side and pulled down through the opposite side, so both
* outputs switch within one gate delay of each other. The weak keepers hold the state while ln and lp precharge.
XMa1 qp lnd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the flip-flop input plus 5 fF
XMa2 qp lpb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flip-flop input plus 5 fF
XMb1 qn lpd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMa1
XMb2 qn lnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMa2
XMk1 qp qn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMk2 qp qn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMk3 qn qp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMk4 qn qp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* TRIM PAIR
XMtp dp vtp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ trim gain, narrower loses reach at ff, wider steps over 3 mV at ss
XMtn dn vtn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ matches XMtp

* TRIM VOLTAGES
* The trim gates sit at the input common mode, sensed through XRs1 and XRs2, so that the trim gain holds
* over the CTLE output range. The fixed pfet sources return the sink current, so almost no net current reaches the inputs.
XRs1 inp vic vss sky130_fd_pr__res_high_po w=0.35 l=105 $ about 100k, negligible input load
XRs2 inn vic vss sky130_fd_pr__res_high_po w=0.35 l=105 $ about 100k
XCic vic vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ filters the sensed common mode
XRtp vic vtp vss sky130_fd_pr__res_high_po w=0.35 l=11.1 $ about 10k, 1 mV a unit current
XRtn vic vtn vss sky130_fd_pr__res_high_po w=0.35 l=11.1 $ matches XRtp
XCtp vtp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vtp against kickback
XCtn vtn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vtn against kickback

* CURRENT DAC
* Units are long (4 um2 each) because their mismatch sets the step at the sign carry, which swaps 128 units
* for the other 128, and the balance of sinks and returns, which sets the trim gate common mode.
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=200 m=200 $ 200 units, unit current 100 nA
XMpm pd ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64 m=64 $ 6.4 uA to the pfet diode
XMpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64 $ pfet reference, same area as an nfet unit
XMsp vtp pd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=128 m=128 $ 128 units back into vtp
XMsn vtn pd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=128 m=128 $ 128 units back into vtn
XMu0 c0 ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 unit
XMu1 c1 ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 $ 2 units
XMu2 c2 ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 $ 4 units
XMu3 c3 ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8 $ 8 units
XMu4 c4 ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16 $ 16 units
XMu5 c5 ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32 $ 32 units
XMu6 c6 ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64 m=64 $ 64 units
XMu7 c7 ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=128 m=128 $ sign, 128 units
XMu8 c8 ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fixed unit that centres code 0

* STEERING
* Bits 0 to 6 steer their units to vtp when set, the sign bit steers 128 units to vtn when set, and one unit
* always goes to vtn. Then vtn - vtp = 2 * code * 1 mV, and a positive code raises the threshold.
XMp0 vtp t0 c0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMn0 vtn tb0 c0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMp1 vtp t1 c1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ unit switches, equal drops
XMn1 vtn tb1 c1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ unit switches, equal drops
XMp2 vtp t2 c2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ unit switches, equal drops
XMn2 vtn tb2 c2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ unit switches, equal drops
XMp3 vtp t3 c3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ unit switches, equal drops
XMn3 vtn tb3 c3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ unit switches, equal drops
XMp4 vtp t4 c4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ unit switches, equal drops
XMn4 vtn tb4 c4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ unit switches, equal drops
XMp5 vtp t5 c5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ unit switches, equal drops
XMn5 vtn tb5 c5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ unit switches, equal drops
XMp6 vtp t6 c6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=64 m=64 $ unit switches, equal drops
XMn6 vtn tb6 c6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=64 m=64 $ unit switches, equal drops
XMp7 vtp tb7 c7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=128 m=128 $ unit switches, equal drops
XMn7 vtn t7 c7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=128 m=128 $ unit switches, equal drops
XMn8 vtn vdd c8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, matches the switches

* CODE INVERTERS
XMv0n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv0p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv1n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv1p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv2n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv2p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv3n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv3p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv4n tb4 t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv4p tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv5n tb5 t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv5p tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv6n tb6 t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv6p tb6 t6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv7n tb7 t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMv7p tb7 t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
.ends
