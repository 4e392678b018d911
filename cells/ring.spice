.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 ibias vdd vss

* REFERENCE
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA sets ibias near 0.7 V

* BIT INVERTERS
XIb1p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic only
XIb1n b1n b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic only
XIb3p b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic only
XIb3n b3n b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic only

* BAND CHAIN
* stage 0, gain 1.091 when b0 is set
XB0a sb0 ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unity copy of the stage input
XB0s pc1 vdd sb0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy switch, matches the drop
XB0x sx0 ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.73 ad=0.2117 as=0.2117 pd=2.04 ps=2.04 ; 1 band of 6.3 %, trimmed in simulation
XB0t pc1 b0 sx0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band switch
XD0 pc1 pc1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; next stage input diode
* stage 1, gain 1.113 when b1 is set
XB1a sb1 pc1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unity copy of the stage input
XB1s nc2 vss sb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy switch, matches the drop
XB1x sx1 pc1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.81 ad=0.5249 as=0.5249 pd=4.2 ps=4.2 ; 2 bands of 6.3 %, trimmed in simulation
XB1t nc2 b1n sx1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band switch
XD1 nc2 nc2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; next stage input diode
* stage 2, gain 1.357 when b2 is set
XB2a sb2 nc2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unity copy of the stage input
XB2s pc3 vdd sb2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy switch, matches the drop
XB2x sx2 nc2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.86 ad=0.8294 as=0.8294 pd=6.3 ps=6.3 ; 4 bands of 6.3 %, trimmed in simulation
XB2t pc3 b2 sx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band switch
XD2 pc3 pc3 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; next stage input diode
* stage 3, gain 1.754 when b3 is set
XB3a sb3 pc3 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unity copy of the stage input
XB3s nb vss sb3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy switch, matches the drop
XB3x sx3 pc3 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12.06 ad=3.4974 as=3.4974 pd=24.7 ps=24.7 ; 8 bands of 6.3 %, trimmed in simulation
XB3t nb b3n sx3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band switch
XD3 nb nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; next stage input diode

* CONTROL CURRENT
XC0 vp nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; twice the band current into vp
XC1 pf nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/8 of the band current
XC2 pf pf vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fine reference diode
XC3 nf pf vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy to the fine mirror
XC4 nf nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=118 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; full scale 15 % of the band current

* FINE DAC
XF0a sf0 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weight 1, unit devices for exact ratios
XF0s vp f0 sf0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fine switch
XF1a sf1 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weight 2, unit devices for exact ratios
XF1s vp f1 sf1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fine switch
XF2a sf2 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weight 4, unit devices for exact ratios
XF2s vp f2 sf2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fine switch
XF3a sf3 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weight 8, unit devices for exact ratios
XF3s vp f3 sf3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fine switch
XF4a sf4 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weight 16, unit devices for exact ratios
XF4s vp f4 sf4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fine switch
XF5a sf5 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weight 32, unit devices for exact ratios
XF5s vp f5 sf5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fine switch
XF6a sf6 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weight 64, unit devices for exact ratios
XF6s vp f6 sf6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fine switch
XF7a sf7 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=128 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weight 128, unit devices for exact ratios
XF7s vp f7 sf7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fine switch

* STAGE BIAS
XS0 vp vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=26.4 ad=7.656 as=7.656 pd=53.38 ps=53.38 ; wide so vp keeps headroom at ss
XS1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=26.4 ad=7.656 as=7.656 pd=53.38 ps=53.38 ; copy for the tail bias
XS2 vn vn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=13.2 ad=3.828 as=3.828 pd=26.98 ps=26.98 ; tail bias diode

* STAGE 1
XT0p top0 vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 m=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; m=4 puts band 0 near 330 MHz
XT0n bot0 vn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches the source current
XR0ap p5 p0 top0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; node load sets 500 MHz near band 6
XR0an p5 p0 bot0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; node load sets 500 MHz near band 6
XR0bp p1 p4 top0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; node load sets 500 MHz near band 6
XR0bn p1 p4 bot0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; node load sets 500 MHz near band 6
XR0cp p5 p1 top0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; latch, half of main
XR0cn p5 p1 bot0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; latch, half of main
XR0dp p1 p5 top0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; latch, half of main
XR0dn p1 p5 bot0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; latch, half of main

* STAGE 2
XT1p top1 vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 m=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; m=4 puts band 0 near 330 MHz
XT1n bot1 vn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches the source current
XR1ap p2 p5 top1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; node load sets 500 MHz near band 6
XR1an p2 p5 bot1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; node load sets 500 MHz near band 6
XR1bp p6 p1 top1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; node load sets 500 MHz near band 6
XR1bn p6 p1 bot1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; node load sets 500 MHz near band 6
XR1cp p2 p6 top1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; latch, half of main
XR1cn p2 p6 bot1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; latch, half of main
XR1dp p6 p2 top1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; latch, half of main
XR1dn p6 p2 bot1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; latch, half of main

* STAGE 3
XT2p top2 vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 m=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; m=4 puts band 0 near 330 MHz
XT2n bot2 vn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches the source current
XR2ap p7 p2 top2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; node load sets 500 MHz near band 6
XR2an p7 p2 bot2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; node load sets 500 MHz near band 6
XR2bp p3 p6 top2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; node load sets 500 MHz near band 6
XR2bn p3 p6 bot2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; node load sets 500 MHz near band 6
XR2cp p7 p3 top2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; latch, half of main
XR2cn p7 p3 bot2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; latch, half of main
XR2dp p3 p7 top2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; latch, half of main
XR2dn p3 p7 bot2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; latch, half of main

* STAGE 4
XT3p top3 vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 m=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; m=4 puts band 0 near 330 MHz
XT3n bot3 vn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches the source current
XR3ap p4 p7 top3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; node load sets 500 MHz near band 6
XR3an p4 p7 bot3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; node load sets 500 MHz near band 6
XR3bp p0 p3 top3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; node load sets 500 MHz near band 6
XR3bn p0 p3 bot3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; node load sets 500 MHz near band 6
XR3cp p4 p0 top3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; latch, half of main
XR3cn p4 p0 bot3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; latch, half of main
XR3dp p0 p4 top3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; latch, half of main
XR3dn p0 p4 bot3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; latch, half of main

.ends
