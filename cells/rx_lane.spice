.subckt rx_lane padp padn iref
+ b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7
+ ca0 ca1 ca2 cb0 cb1 cb2 mute dly0 dly1 dly2 dly3 dly4 dly5 dly6
+ td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 td0_6 td0_7
+ td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 td1_6 td1_7
+ td2_0 td2_1 td2_2 td2_3 td2_4 td2_5 td2_6 td2_7
+ td3_0 td3_1 td3_2 td3_3 td3_4 td3_5 td3_6 td3_7
+ te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 te0_6 te0_7
+ te1_0 te1_1 te1_2 te1_3 te1_4 te1_5 te1_6 te1_7
+ te2_0 te2_1 te2_2 te2_3 te2_4 te2_5 te2_6 te2_7
+ te3_0 te3_1 te3_2 te3_3 te3_4 te3_5 te3_6 te3_7
+ tm_0 tm_1 tm_2 tm_3 tm_4 tm_5 tm_6 tm_7 mdly0 mdly1 mdly2 mdly3 mdly4 mdly5 mdly6
+ rst dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 mq0 mq1 clk250 vdd vss

* BIAS
xbias iref ib_tia ib_ctle1 ib_ctle2 ib_ring ib_s0 ib_s1 ib_s2 ib_s3 ib_s4 ib_s5 ib_s6 ib_s7 ib_s8 vdd vss bias

* DATA PATH
xtia padp padn ta_p ta_n ib_tia vdd vss tia
xctle1 ta_p ta_n ca_p ca_n ca0 ca1 ca2 mute ib_ctle1 vdd vss ctle
xctle2 ca_p ca_n si_p si_n cb0 cb1 cb2 mute ib_ctle2 vdd vss ctle

* CLOCKS
* The ring runs on its own regulated rail, and the clock buffers bring its phases back to full vdd levels.
xvreg vring vdd vss vreg
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 ib_ring rst vring vss ring
xcb0 ph0 bk0 vdd vss clkbuf
xcb1 ph1 bk1 vdd vss clkbuf
xcb2 ph2 bk2 vdd vss clkbuf
xcb3 ph3 bk3 vdd vss clkbuf
xcb4 ph4 bk4 vdd vss clkbuf
xcb5 ph5 bk5 vdd vss clkbuf
xcb6 ph6 bk6 vdd vss clkbuf
xcb7 ph7 bk7 vdd vss clkbuf

* DATA CLOCKS AT THE LANE CODE, EDGE CLOCKS AT THE MIDDLE CODE
xdd0 bk0 dck0 dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd vss delay
xdd1 bk2 dck1 dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd vss delay
xdd2 bk4 dck2 dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd vss delay
xdd3 bk6 dck3 dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd vss delay
xde0 bk1 eck0 vss vss vss vss vss vss vdd vdd vss delay
xde1 bk3 eck1 vss vss vss vss vss vss vdd vdd vss delay
xde2 bk5 eck2 vss vss vss vss vss vss vdd vdd vss delay
xde3 bk7 eck3 vss vss vss vss vss vss vdd vdd vss delay

* SLICERS
xsd0 si_p si_n dck0 dp0 dn0 td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 td0_6 td0_7 ib_s0 vdd vss slicer
xsd1 si_p si_n dck1 dp1 dn1 td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 td1_6 td1_7 ib_s1 vdd vss slicer
xsd2 si_p si_n dck2 dp2 dn2 td2_0 td2_1 td2_2 td2_3 td2_4 td2_5 td2_6 td2_7 ib_s2 vdd vss slicer
xsd3 si_p si_n dck3 dp3 dn3 td3_0 td3_1 td3_2 td3_3 td3_4 td3_5 td3_6 td3_7 ib_s3 vdd vss slicer
xse0 si_p si_n eck0 ep0 en0 te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 te0_6 te0_7 ib_s4 vdd vss slicer
xse1 si_p si_n eck1 ep1 en1 te1_0 te1_1 te1_2 te1_3 te1_4 te1_5 te1_6 te1_7 ib_s5 vdd vss slicer
xse2 si_p si_n eck2 ep2 en2 te2_0 te2_1 te2_2 te2_3 te2_4 te2_5 te2_6 te2_7 ib_s6 vdd vss slicer
xse3 si_p si_n eck3 ep3 en3 te3_0 te3_1 te3_2 te3_3 te3_4 te3_5 te3_6 te3_7 ib_s7 vdd vss slicer

* DEMUXES
* The data demux's divider clocks the words of both, and the edge demux holds its own in reset.
xdmd dp0 dp1 dp2 dp3 dck0 dck1 dck2 dck3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 clk250 clk250 rst vdd vss demux
xdme ep0 ep1 ep2 ep3 eck0 eck1 eck2 eck3 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 clk250 clk250_edge vdd vdd vss demux

* MONITOR
* The monitor samples beside data slicer 0 from the same ring phase at its own code, and its decisions
* are retimed on data clock 2 to leave with dq0 and dq4. Its qn output is left open like the data slicers'.
xdm bk0 mck mdly0 mdly1 mdly2 mdly3 mdly4 mdly5 mdly6 vdd vss delay
xsm si_p si_n mck mp mn tm_0 tm_1 tm_2 tm_3 tm_4 tm_5 tm_6 tm_7 ib_s8 vdd vss slicer
xrm mp dck2 clk250 mq0 mq1 vdd vss retime
.ends rx_lane
