.subckt tia inp inn outp outn ibias vdd vss

* BIAS
XM4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA diode, mirror unit
XM5 pb ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA into the PMOS diode
XM6 pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wider than a finger of XM7P, for XM7P vdsat at ss

* INPUT PAIR
* The gates sit at the pad common mode (about 0.59 V), so the pair is pseudo-differential
* with its sources on vss. Its common mode is held by the loop through RF.
XM1P drn inp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=150 nf=30 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 0.63 mA, narrower for less pad and drain load
XM1N drp inn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=150 nf=30 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 0.63 mA, narrower for less pad and drain load

* LOADS
* The PMOS sources feed the follower gates, and their current reaches the drains through Rc1.
* Rc1 then holds the gates 0.06 to 0.13 V above the drains, which keeps the drain common mode
* at 1.28 to 1.32 V although the follower gate must sit at VGS1 + VGS2.
XM7P gp pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=70 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 0.26 mA at tt, short and narrow for less gate load
XM7N gn pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=70 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 0.26 mA at tt
* CTLE1 takes the drain signal from a tap on the loads, 0.1 to 0.18 V above the drains, so that its
* tails stay saturated on the low side of a long run at ss. The tap carries 0.8 of the drain swing.
XRDP vdd outn vss sky130_fd_pr__res_high_po w=1 l=2.2 $ 1.09 kohm with head, rest of the pair current
XRTP outn drn vss sky130_fd_pr__res_high_po w=2 l=0.61 $ 300 ohm with head, tap for CTLE1
XRDN vdd outp vss sky130_fd_pr__res_high_po w=1 l=2.2 $ 1.09 kohm with head
XRTN outp drp vss sky130_fd_pr__res_high_po w=2 l=0.61 $ 300 ohm with head
XRSH drn drp vss sky130_fd_pr__res_high_po w=2 l=2.88 $ 660 ohm across the drains, sets A0 near 1.65

* RC1-CC1 NETWORK
* Multi-stage RC compensation after "Techniques for Simultaneous Optimization of Transimpedance
* Gain and Bandwidth for the Development of High-Speed, Low-Noise and Area-Efficient Transimpedance
* Amplifier Designs" (M. B. Babar, McGill University, 2023), section 4.2. Cc1 feeds the follower
* output back to the drain through the delay of Rc1 and the gate load, which makes the slowest
* open-loop poles complex (eta 0.19 to 0.37 on the extracted layout). The fitted zero lands at 7.6
* to 14 GHz, not near 1/(Cin RF) = 4.8 GHz as in the thesis, because this network bridges the
* follower and not the pair, so RF still shapes the closed loop.
XRC1P drn gp vss sky130_fd_pr__res_high_po w=2 l=1.2 $ 390 ohm with head, shortest that keeps the extracted poles complex at tt and ff
XRC1N drp gn vss sky130_fd_pr__res_high_po w=2 l=1.2 $ 390 ohm with head
XCC1P drn fop sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF, keeps the poles complex at ff
XCC1N drp fon sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF

* FOLLOWERS
XM2P vdd gp fop fop sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ own p-well, VGS 0.83 V at 4.5 mA
XM2N vdd gn fon fon sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ own p-well, VGS 0.83 V at 4.5 mA
XM3P fop ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=410 nf=82 ad=118.9 as=118.9 pd=820.58 ps=820.58 $ 205 units, 4.5 mA, vdsat under 0.2 V
XM3N fon ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=410 nf=82 ad=118.9 as=118.9 pd=820.58 ps=820.58 $ 205 units, 4.5 mA

* FEEDBACK
XRFP fop inp vss sky130_fd_pr__res_high_po w=5.3 l=0.65 $ 118 ohm with head, trimmed below 50 ohm x (1 + A0) for Zin at ss
XRFN fon inn vss sky130_fd_pr__res_high_po w=5.3 l=0.65 $ 118 ohm with head

.ends tia
