.subckt ctle inp inn outp outn c0 c1 c2 mute ibias vdd vss

* BIAS AND MUTE STEERING
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 uA diode, unit of every mirror
* Each tail gate line holds about 1 pF, so the lines are driven from a local diode at five
* times the bias current to shorten a mute change.
XMX1 lift ibias vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 mult=5 m=5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 100 uA
XMX2 lift lift vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for headroom at ss
XMX3 local lift vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMX2
XMX4 local local vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 mult=5 m=5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 100 uA diode for the tails
XMI1 active mute vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mute inverter, minimum
XMI2 active mute vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice XMI1 for mobility
XMS1 local active main vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes bias, carries no DC, wide to hold the line
* The tails' drain-gate overlap couples the source common mode onto the tail gate line. With the
* line held only through the switch, the tails stopped rejecting common mode above about 40 MHz,
* so the line is bypassed here. Releasing mute then takes about 90 ns to settle instead of 45 ns.
XCB main vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, tail gates quiet to 1 GHz
XMS2 main mute vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ main tails off when muted
XMS3 local mute dummy vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes bias, carries no DC
XMS4 dummy active vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy tail off when live

* TAILS
XMT1 sp main vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 mult=90 m=90 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 90 units, 1.6 mA, vdsat near 0.14 V at ss
XMT2 sn main vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 mult=90 m=90 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 90 units, 1.6 mA
XMT3 ds dummy vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 mult=180 m=180 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ both main tails in one, 3.2 mA

* INPUT PAIR AND DUMMY PAIR
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for source headroom at 1.6 mA
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for source headroom at 1.6 mA
* Cross caps cancel the pair's gate-drain feedthrough, which would otherwise pass
* about 3 mVpp of data through two muted stages.
XCN1 inp outp sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18 fF, matches Cgd of XM2
XCN2 inn outn sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18 fF, matches Cgd of XM1
XMD1 outn ref ds vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ half width for less drain load, no swing here
XMD2 outp ref ds vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ half width, small drain load

* LOADS
XRD1 vdd outp vss sky130_fd_pr__res_high_po w=3 l=4.1 $ 580 ohm with heads, so the bleeders still carry current at ff
XRD2 vdd outn vss sky130_fd_pr__res_high_po w=3 l=4.1 $ 580 ohm with heads
XMS outp active outn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ light short when muted
cw_outp outp vss 15f
cw_outn outn vss 15f

* DEGENERATION
XRS sp sn vss sky130_fd_pr__res_high_po w=1 l=2.25 $ 1.11 kohm with heads, sets about -3 dB
XC0P sp a0 sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 $ 180 fF, 90 fF across
XC0N sn b0 sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
XW0 a0 c0 b0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Ron a tenth of the cap reactance at 1 GHz
XC1P sp a1 sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 $ 360 fF
XC1N sn b1 sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
XW1 a1 c1 b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with its cap
XC2P sp a2 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, restores code 7 peaking lost to the larger load
XC2N sn b2 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
XW2 a2 c2 b2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ scaled with its cap

* Switch nodes sit at vss through 50 kohm so that a switch sees the full gate drive.
XRA0 a0 vss vss sky130_fd_pr__res_high_po w=0.35 l=53 $ 50 kohm, far above the cap reactance
XRB0 b0 vss vss sky130_fd_pr__res_high_po w=0.35 l=53
XRA1 a1 vss vss sky130_fd_pr__res_high_po w=0.35 l=53
XRB1 b1 vss vss sky130_fd_pr__res_high_po w=0.35 l=53
XRA2 a2 vss vss sky130_fd_pr__res_high_po w=0.35 l=53
XRB2 b2 vss vss sky130_fd_pr__res_high_po w=0.35 l=53

* OUTPUT COMMON MODE LOOP
* The loads alone would let the output common mode move by about 0.2 V over corners (poly sheet
* and supply), so bleeders from vdd hold it at 2/3 vdd.
XRR1 vdd ref vss sky130_fd_pr__res_high_po w=0.5 l=45 $ 30 kohm unit, ratio set by units
XRR2 ref mid vss sky130_fd_pr__res_high_po w=0.5 l=45
XRR3 mid vss vss sky130_fd_pr__res_high_po w=0.5 l=45
XCR ref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ quiet dummy gates
XRC1 outp cm vss sky130_fd_pr__res_high_po w=0.5 l=30 $ 20 kohm sense, 2 % of the load
XRC2 outn cm vss sky130_fd_pr__res_high_po w=0.5 l=30
XMO0 tail ibias vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one unit, 20 uA
XMO1 sense cm tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for gain
XMO2 control ref tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for gain
XMO3 sense sense vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so sense sits high enough for XMO1
XMO4 control sense vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMO3
XCC control vdd sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF dominant pole, to vdd like the bleeder sources
XML1 outp control vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ bleeder, 0.15 to 0.75 mA over corners, wide for vdsat at ss
XML2 outn control vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ bleeder
.ends
