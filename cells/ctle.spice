.subckt ctle inp inn outp outn c0 c1 c2 mute ibias vdd vss

* BIAS AND MUTE STEERING
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 uA diode, unit of every mirror
* Each tail gate line holds about 0.5 pF, so the lines are driven from a local diode at three
* times the bias current to shorten a mute change.
XMX1 lift ibias vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 mult=3 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 60 uA
XMX2 lift lift vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for headroom at ss
XMX3 local lift vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMX2
XMX4 local local vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 mult=3 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 60 uA diode for the tails
XMI1 active mute vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mute inverter, minimum
XMI2 active mute vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice XMI1 for mobility
XMS1 local active main vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes bias, carries no DC, wide to hold the line
* The tails' drain-gate overlap couples the source common mode onto the tail gate line. With the
* line held only through the switch, the tails stopped rejecting common mode above about 40 MHz,
* so the line is bypassed here. Releasing mute then takes about 80 ns to settle at tt.
XCB main vss sky130_fd_pr__cap_mim_m3_1 w=31.07 l=31.07 $ 2 pF, tail gates quiet to 1 GHz
XMS2 main mute vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ main tails off when muted
XMS3 local mute dummy vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes bias, carries no DC
XMS4 dummy active vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy tail off when live

* TAILS
XMT1 sp main vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 mult=45 m=45 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 45 units, 0.8 mA, vdsat near 0.14 V at ss
XMT2 sn main vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 mult=45 m=45 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 45 units, 0.8 mA
XMT3 ds dummy vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 mult=90 m=90 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ both main tails in one, 1.6 mA

* INPUT PAIR AND DUMMY PAIR
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for source headroom at 0.8 mA
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for source headroom at 0.8 mA
* Cross caps cancel the pair's gate-drain feedthrough, which would otherwise pass
* about 3 mVpp of data through two muted stages.
XCN1 inp outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, matches Cgd of XM2
XCN2 inn outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, matches Cgd of XM1
XMD1 outn ref ds vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half width for less drain load, no swing here
XMD2 outp ref ds vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half width, small drain load

* LOADS
XRD1 vdd outp vss sky130_fd_pr__res_high_po w=1.5 l=4.15 $ 1.16 kohm with heads, so the bleeders still carry current at ff
XRD2 vdd outn vss sky130_fd_pr__res_high_po w=1.5 l=4.15 $ 1.16 kohm with heads
XMS outp active outn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ light short when muted
cw_outp outp vss 10f
cw_outn outn vss 10f

* DEGENERATION
* At the slicers the doubled loads put the output pole lower, which took about 0.8 dB from the
* front end at 1 GHz. The caps are therefore 15 % above half of a full-width stage's.
XRS sp sn vss sky130_fd_pr__res_high_po w=0.5 l=2.28 $ 2.2 kohm with heads, sets about -3 dB
XC0P sp a0 sky130_fd_pr__cap_mim_m3_1 w=7.06 l=7.06 $ 104 fF, 52 fF across
XC0N sn b0 sky130_fd_pr__cap_mim_m3_1 w=7.06 l=7.06
XW0 a0 c0 b0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Ron about a tenth of the cap reactance at 1 GHz
XC1P sp a1 sky130_fd_pr__cap_mim_m3_1 w=10.05 l=10.05 $ 208 fF
XC1N sn b1 sky130_fd_pr__cap_mim_m3_1 w=10.05 l=10.05
XW1 a1 c1 b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ scaled with its cap
XC2P sp a2 sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73 $ 570 fF, holds the code 7 peaking against the output load
XC2N sn b2 sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
XW2 a2 c2 b2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with its cap

* Switch nodes sit at vss through 50 kohm so that a switch sees the full gate drive.
XRA0 a0 vss vss sky130_fd_pr__res_high_po w=0.35 l=53 $ 50 kohm, far above the cap reactance
XRB0 b0 vss vss sky130_fd_pr__res_high_po w=0.35 l=53
XRA1 a1 vss vss sky130_fd_pr__res_high_po w=0.35 l=53
XRB1 b1 vss vss sky130_fd_pr__res_high_po w=0.35 l=53
XRA2 a2 vss vss sky130_fd_pr__res_high_po w=0.35 l=53
XRB2 b2 vss vss sky130_fd_pr__res_high_po w=0.35 l=53

* OUTPUT COMMON MODE LOOP
* The loads alone would let the output common mode move by about 0.2 V over corners (poly sheet
* and supply), so bleeders from vdd hold it near 2/3 vdd. The top resistor is 1 um short of a unit,
* which lifts ref by about 0.5 % of vdd and keeps the slicer-input common mode above 1.12 V through
* a long run at ss.
XRR1 vdd ref vss sky130_fd_pr__res_high_po w=0.5 l=44 $ 30 kohm, 2 % under a unit
XRR2 ref mid vss sky130_fd_pr__res_high_po w=0.5 l=45 $ 30 kohm unit
XRR3 mid vss vss sky130_fd_pr__res_high_po w=0.5 l=45
XCR ref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ quiet dummy gates
XRC1 outp cm vss sky130_fd_pr__res_high_po w=0.5 l=61 $ 41 kohm sense, 3 % of the load
XRC2 outn cm vss sky130_fd_pr__res_high_po w=0.5 l=61
XMO0 tail ibias vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one unit, 20 uA
XMO1 sense cm tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for gain
XMO2 control ref tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for gain
XMO3 sense sense vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so sense sits high enough for XMO1
XMO4 control sense vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMO3
XCC control vdd sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF dominant pole, to vdd like the bleeder sources
XML1 outp control vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=32 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ bleeder, 0.1 to 0.4 mA over corners, wide for vdsat at ss
XML2 outn control vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=32 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ bleeder
.ends
