.subckt ring_stage in inb out outb vp vn vdd vss

* STARVING SOURCES
XTp top vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 mult=4 m=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; m=4 puts band 0 near 330 MHz
XTn bot vn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 mult=4 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; sinks what XTp sources

* MAIN INVERTERS
XRap out in top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; with the node load, 500 MHz falls in band 8 or 9
XRan out in bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half of the pfet for equal edges
XRbp outb inb top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as XRap
XRbn outb inb bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XRan

* CROSS-COUPLED LATCH
XRcp out outb top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half of main, holds the pair differential
XRcn out outb bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half of main
XRdp outb out top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XRcp
XRdn outb out bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XRcn
.ends ring_stage

.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 ibias start vdd vss

* REFERENCE
* The bias cell sinks 20 uA from XP0 on the ring's own rail, so no vdd-referenced node sets the
* reference. XR0 lifts the gate line by about 72 mV, which the band copies take as extra overdrive, and
* the lift adds less as their own overdrive grows with temperature. The control current at a fixed code
* falls by about 2.5 % from 27 to 125 C and rises by 2.7 % at -40 C at tt, which cancels most of the
* stages' own rise with temperature on the 1.6 V rail, where they run faster hot than on 1.8 V.
XP0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; takes the bias cell's sink on the ring's rail
XP1 bref ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1:1 into XM0
XM0 bref bref sref vss sky130_fd_pr__nfet_01v8 L=1 W=12 mult=4 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 6 times XB0a, sets the lift's share against XR0
XR0 sref vss vss sky130_fd_pr__res_high_po w=1 l=10.5 ; about 3.6 kohm with heads, sets the temperature coefficient

* BIT INVERTERS
XIb1p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static code, minimum
XIb1n b1n b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static code, minimum
XIb3p b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static code, minimum
XIb3n b3n b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static code, minimum

* BAND CHAIN
* Four mirror stages in series, alternating nfet and pfet. Each passes its input current at unity and
* adds a trimmed share when its bit is set, so the gains multiply into a geometric band DAC.
XB0a sb0 bref vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unity copy of the reference
XB0s pc1 vdd sb0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on, same drop as XB0t
XB0x sx0 bref vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.73 ad=0.2117 as=0.2117 pd=2.04 ps=2.04 ; gain 1.091, one band, trimmed in simulation
XB0t pc1 b0 sx0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band switch
XD0 pc1 pc1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; input diode of the next stage

XB1a sb1 pc1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unity copy of XD0
XB1s nc2 vss sb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on, same drop as XB1t
XB1x sx1 pc1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.81 ad=0.5249 as=0.5249 pd=4.2 ps=4.2 ; gain 1.113, two bands
XB1t nc2 b1n sx1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band switch
XD1 nc2 nc2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; input diode of the next stage

XB2a sb2 nc2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unity copy of XD1
XB2s pc3 vdd sb2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on, same drop as XB2t
XB2x sx2 nc2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.86 ad=0.8294 as=0.8294 pd=6.3 ps=6.3 ; gain 1.357, four bands
XB2t pc3 b2 sx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band switch
XD2 pc3 pc3 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; input diode of the next stage

XB3a sb3 pc3 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unity copy of XD2
XB3s nb vss sb3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on, same drop as XB3t
XB3x sx3 pc3 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12.06 ad=3.4974 as=3.4974 pd=24.7 ps=24.7 ; gain 1.754, eight bands
XB3t nb b3n sx3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band switch
XD3 nb nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; band current diode

* CONTROL CURRENT
XC0 vp nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=19.2 ad=5.568 as=5.568 pd=39.38 ps=39.38 ; 2.4 times the band current into vp, puts 500 MHz in band 10 at tt
XC1 pf nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 0.15 of the band current
XC2 pf pf vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fine reference diode
XC3 nf pf vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 copy to the fine mirror
XC4 nf nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 mult=84 m=84 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; full scale 37 % of the band current, 16 % on vp, a fine range that holds the drift

* FINE DAC
* Every weight is made of the same unit device, so the binary ratios hold at every corner. Each unit
* stays on and is steered into vp or into vpd, a replica of vp, so that its switch node stays near
* vp's level. A unit left off would pull its node to vss, and switching it on would then charge the
* node from vp and lift nf through the unit's drain, which kicked the ring's phase by up to 1.25 UI.
* The vp switch's gate fp comes through two minimum inverters and the vpd switch's gate fn through one
* longer one, so that the two edges nearly meet. With fn a minimum inverter, one edge ahead of fp, the
* ring lost up to 0.028 UI at every step, and with fn one edge behind it gained up to 0.028 UI.
XC0d vpd nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=19.2 ad=5.568 as=5.568 pd=39.38 ps=39.38 ; as XC0, so vpd carries vp's current at mid-scale
XSD vpd vpd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=26.4 ad=7.656 as=7.656 pd=53.38 ps=53.38 ; as XS0, vpd equal to vp at mid-scale and within 21 mV at fine 0 and 255

XA0p f0a f0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverted code bit for the buffer, minimum
XA0n f0a f0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum
XG0p f0n f0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.26 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; complement for the vpd switch, long enough that fn moves with fp
XG0n f0n f0 vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XG0p, L set for the least phase kick in simulation
XH0p f0p f0a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fp, so both switch gates swing on the ring's rail
XH0n f0p f0a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum
XF0a sf0 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one unit
XF0s vp f0p sf0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vp, small drop at 128 units
XF0d vpd f0n sf0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vpd, as XF0s
XF0x vp f0n vp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy, takes back the gate charge that XF0s puts on vp
XF0y vpd f0p vpd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; the same for XF0d on vpd

XA1p f1a f1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XA0p
XA1n f1a f1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XA0n
XG1p f1n f1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.26 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XG0p
XG1n f1n f1 vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XG0n
XH1p f1p f1a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XH0p
XH1n f1p f1a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XH0n
XF1a sf1 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; two units
XF1s vp f1p sf1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vp
XF1d vpd f1n sf1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vpd
XF1x vp f1n vp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vp
XF1y vpd f1p vpd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vpd

XA2p f2a f2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XA0p
XA2n f2a f2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XA0n
XG2p f2n f2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.26 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XG0p
XG2n f2n f2 vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XG0n
XH2p f2p f2a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XH0p
XH2n f2p f2a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XH0n
XF2a sf2 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; four units
XF2s vp f2p sf2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vp
XF2d vpd f2n sf2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vpd
XF2x vp f2n vp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vp
XF2y vpd f2p vpd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vpd

XA3p f3a f3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XA0p
XA3n f3a f3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XA0n
XG3p f3n f3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.26 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XG0p
XG3n f3n f3 vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XG0n
XH3p f3p f3a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XH0p
XH3n f3p f3a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XH0n
XF3a sf3 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 8 units
XF3s vp f3p sf3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vp
XF3d vpd f3n sf3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vpd
XF3x vp f3n vp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vp
XF3y vpd f3p vpd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vpd

XA4p f4a f4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XA0p
XA4n f4a f4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XA0n
XG4p f4n f4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.26 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XG0p
XG4n f4n f4 vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XG0n
XH4p f4p f4a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XH0p
XH4n f4p f4a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XH0n
XF4a sf4 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 mult=16 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 16 units
XF4s vp f4p sf4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vp
XF4d vpd f4n sf4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vpd
XF4x vp f4n vp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vp
XF4y vpd f4p vpd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vpd

XA5p f5a f5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XA0p
XA5n f5a f5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XA0n
XG5p f5n f5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.26 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XG0p
XG5n f5n f5 vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XG0n
XH5p f5p f5a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XH0p
XH5n f5p f5a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XH0n
XF5a sf5 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 mult=32 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 32 units
XF5s vp f5p sf5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vp
XF5d vpd f5n sf5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vpd
XF5x vp f5n vp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vp
XF5y vpd f5p vpd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vpd

XA6p f6a f6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XA0p
XA6n f6a f6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XA0n
XG6p f6n f6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.26 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XG0p
XG6n f6n f6 vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XG0n
XH6p f6p f6a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XH0p
XH6n f6p f6a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XH0n
XF6a sf6 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 mult=64 m=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 64 units
XF6s vp f6p sf6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vp
XF6d vpd f6n sf6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vpd
XF6x vp f6n vp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vp
XF6y vpd f6p vpd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vpd

XA7p f7a f7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XA0p
XA7n f7a f7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XA0n
XG7p f7n f7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.26 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XG0p
XG7n f7n f7 vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XG0n
XH7p f7p f7a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XH0p
XH7n f7p f7a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XH0n
XF7a sf7 nf vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 mult=128 m=128 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 128 units
XF7s vp f7p sf7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vp
XF7d vpd f7n sf7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vpd
XF7x vp f7n vp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vp
XF7y vpd f7p vpd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy on vpd

* STAGE BIAS
XS0 vp vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=26.4 ad=7.656 as=7.656 pd=53.38 ps=53.38 ; wide so vp keeps headroom at ss
XS1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=26.4 ad=7.656 as=7.656 pd=53.38 ps=53.38 ; copy for the tail bias
XS2 vn vn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=13.2 ad=3.828 as=3.828 pd=26.98 ps=26.98 ; tail bias diode, half of XS1

* STAGES
* Every stage inverts, and the last one crosses back into the first to close the ring.
xstage0 p0 p4 p5 p1 vp vn vdd vss ring_stage
xstage1 p5 p1 p2 p6 vp vn vdd vss ring_stage
xstage2 p2 p6 p7 p3 vp vn vdd vss ring_stage
xstage3 p7 p3 p4 p0 vp vn vdd vss ring_stage

* START
* While start is high, p0 is pulled low and p4 high against stage 3, so stage 0 sees a full differential
* input and the ring leaves both its metastable point and its common-mode state without help.
XKi startb start vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
XKj startb start vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
XKn p0 start vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; p0 below 0.17 vdd at every corner and code, W=1 loses at ss
XKp p4 startb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; twice XKn for the hole mobility, p4 above 0.65 vdd

* START LOAD
* Every phase carries one nfet as XKn and one pfet as XKp, so that the start switches load the eight
* phases alike. The 14 copies beside XKn and XKp are held off.
XKn1 p1 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; held off, matches XKn on p0
XKn2 p2 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XKn1
XKn3 p3 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XKn1
XKn4 p4 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XKn1
XKn5 p5 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XKn1
XKn6 p6 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XKn1
XKn7 p7 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XKn1
XKp0 p0 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; held off, matches XKp on p4
XKp1 p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as XKp0
XKp2 p2 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as XKp0
XKp3 p3 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as XKp0
XKp5 p5 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as XKp0
XKp6 p6 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as XKp0
XKp7 p7 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as XKp0

* WIRE LOADS
cw_p0 p0 vss 5f ; route to the clock buffer
cw_p1 p1 vss 5f
cw_p2 p2 vss 5f
cw_p3 p3 vss 5f
cw_p4 p4 vss 5f
cw_p5 p5 vss 5f
cw_p6 p6 vss 5f
cw_p7 p7 vss 5f
.ends ring
