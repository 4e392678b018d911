.subckt delay in out d0 d1 d2 d3 d4 d5 d6 vdd vss

* INPUT INVERTER
XI1N r0 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sized as a restoring inverter, so node 1 is driven like the rest
XI1P r0 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sized as a restoring inverter

* LOADED NODES
* Every load is the same unit, two 1.25 um MIM squares in series with the unit's switch between them.
* The lower bits put one unit on each of distinct nodes (d0 on node 1, d1 on nodes 2 and 3, d2 on
* nodes 4 to 7), and each upper bit puts the same number of units on every node. Every code step, the
* carries included, then adds one unit to one node, so the middle code needs no thermometer decoder.
* The middle of a unit (p to q) has no DC path but the switch junctions, so its level is set by their
* leakage. The bench starts it at ground.

* NODE 1
XD1N n1 r0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ fall as slow as the rise at ss, keeps the output duty near 50 %
XD1P n1 r0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.55 nf=1 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 $ sets ps per unit, ff reach against ss swing
XR1N r1 n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the node
XR1P r1 n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trip near mid rail, drives the next driver
XS1D0 p1d0 d0 q1d0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, least junction on an off unit
XC1D0 n1 p1d0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit, 1.96 fF in series, spread 1.64 against 1.75 for one 1 um square
XG1D0 q1d0 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit, ground half
XS1D3 p1d3 d3 q1d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XC1D3 n1 p1d3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG1D3 q1d3 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS1D4 p1d4 d4 q1d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XC1D4 n1 p1d4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XG1D4 q1d4 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XS1D5 p1d5 d5 q1d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XC1D5 n1 p1d5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XG1D5 q1d5 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XS1D6 p1d6 d6 q1d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XC1D6 n1 p1d6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
XG1D6 q1d6 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
cw_n1 n1 vss 3f $ strap over the node's MIM array

* NODE 2
XD2N n2 r1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ same as node 1
XD2P n2 r1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.55 nf=1 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 $ same as node 1
XR2N r2 n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as node 1
XR2P r2 n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as node 1
XS2D1 p2d1 d1 q2d1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, least junction on an off unit
XC2D1 n2 p2d1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG2D1 q2d1 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS2D3 p2d3 d3 q2d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XC2D3 n2 p2d3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG2D3 q2d3 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS2D4 p2d4 d4 q2d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XC2D4 n2 p2d4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XG2D4 q2d4 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XS2D5 p2d5 d5 q2d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XC2D5 n2 p2d5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XG2D5 q2d5 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XS2D6 p2d6 d6 q2d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XC2D6 n2 p2d6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
XG2D6 q2d6 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
cw_n2 n2 vss 3f $ strap over the node's MIM array

* NODE 3
XD3N n3 r2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ same as node 1
XD3P n3 r2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.55 nf=1 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 $ same as node 1
XR3N r3 n3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as node 1
XR3P r3 n3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as node 1
XS3D1 p3d1 d1 q3d1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, least junction on an off unit
XC3D1 n3 p3d1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG3D1 q3d1 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS3D3 p3d3 d3 q3d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XC3D3 n3 p3d3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG3D3 q3d3 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS3D4 p3d4 d4 q3d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XC3D4 n3 p3d4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XG3D4 q3d4 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XS3D5 p3d5 d5 q3d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XC3D5 n3 p3d5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XG3D5 q3d5 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XS3D6 p3d6 d6 q3d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XC3D6 n3 p3d6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
XG3D6 q3d6 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
cw_n3 n3 vss 3f $ strap over the node's MIM array

* NODE 4
XD4N n4 r3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ same as node 1
XD4P n4 r3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.55 nf=1 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 $ same as node 1
XR4N r4 n4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as node 1
XR4P r4 n4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as node 1
XS4D2 p4d2 d2 q4d2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, least junction on an off unit
XC4D2 n4 p4d2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG4D2 q4d2 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS4D3 p4d3 d3 q4d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XC4D3 n4 p4d3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG4D3 q4d3 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS4D4 p4d4 d4 q4d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XC4D4 n4 p4d4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XG4D4 q4d4 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XS4D5 p4d5 d5 q4d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XC4D5 n4 p4d5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XG4D5 q4d5 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XS4D6 p4d6 d6 q4d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XC4D6 n4 p4d6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
XG4D6 q4d6 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
cw_n4 n4 vss 3f $ strap over the node's MIM array

* NODE 5
XD5N n5 r4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ same as node 1
XD5P n5 r4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.55 nf=1 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 $ same as node 1
XR5N r5 n5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as node 1
XR5P r5 n5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as node 1
XS5D2 p5d2 d2 q5d2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, least junction on an off unit
XC5D2 n5 p5d2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG5D2 q5d2 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS5D3 p5d3 d3 q5d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XC5D3 n5 p5d3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG5D3 q5d3 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS5D4 p5d4 d4 q5d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XC5D4 n5 p5d4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XG5D4 q5d4 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XS5D5 p5d5 d5 q5d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XC5D5 n5 p5d5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XG5D5 q5d5 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XS5D6 p5d6 d6 q5d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XC5D6 n5 p5d6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
XG5D6 q5d6 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
cw_n5 n5 vss 3f $ strap over the node's MIM array

* NODE 6
XD6N n6 r5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ same as node 1
XD6P n6 r5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.55 nf=1 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 $ same as node 1
XR6N r6 n6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as node 1
XR6P r6 n6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as node 1
XS6D2 p6d2 d2 q6d2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, least junction on an off unit
XC6D2 n6 p6d2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG6D2 q6d2 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS6D3 p6d3 d3 q6d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XC6D3 n6 p6d3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG6D3 q6d3 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS6D4 p6d4 d4 q6d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XC6D4 n6 p6d4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XG6D4 q6d4 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XS6D5 p6d5 d5 q6d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XC6D5 n6 p6d5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XG6D5 q6d5 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XS6D6 p6d6 d6 q6d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XC6D6 n6 p6d6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
XG6D6 q6d6 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
cw_n6 n6 vss 3f $ strap over the node's MIM array

* NODE 7
XD7N n7 r6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ same as node 1
XD7P n7 r6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.55 nf=1 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 $ same as node 1
XR7N r7 n7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as node 1
XR7P r7 n7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as node 1
XS7D2 p7d2 d2 q7d2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, least junction on an off unit
XC7D2 n7 p7d2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG7D2 q7d2 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS7D3 p7d3 d3 q7d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XC7D3 n7 p7d3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG7D3 q7d3 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS7D4 p7d4 d4 q7d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XC7D4 n7 p7d4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XG7D4 q7d4 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XS7D5 p7d5 d5 q7d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XC7D5 n7 p7d5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XG7D5 q7d5 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XS7D6 p7d6 d6 q7d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XC7D6 n7 p7d6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
XG7D6 q7d6 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
cw_n7 n7 vss 3f $ strap over the node's MIM array

* NODE 8
XD8N n8 r7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ same as node 1
XD8P n8 r7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.55 nf=1 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 $ same as node 1
XR8N r8 n8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output inverter, as in the 0.6 mA cell
XR8P r8 n8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output inverter, as in the 0.6 mA cell
XS8Z p8z vss q8z vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy switch, held off
XC8Z n8 p8z sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ dummy unit, gives node 8 the off load of the others
XG8Z q8z vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ dummy unit
XS8D3 p8d3 d3 q8d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XC8D3 n8 p8d3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XG8D3 q8d3 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
XS8D4 p8d4 d4 q8d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XC8D4 n8 p8d4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XG8D4 q8d4 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=2 m=2 $ two units
XS8D5 p8d5 d5 q8d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XC8D5 n8 p8d5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XG8D5 q8d5 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=4 m=4 $ four units
XS8D6 p8d6 d6 q8d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XC8D6 n8 p8d6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
XG8D6 q8d6 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 mult=8 m=8 $ eight units
cw_n8 n8 vss 3f $ strap over the node's MIM array

* OUTPUT INVERTER
XO1N out r8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as in the 0.6 mA cell, so the slicer clk edge is unchanged
XO1P out r8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ as in the 0.6 mA cell, 47 fF of slicer clk, demux ck and wire
.ends delay
