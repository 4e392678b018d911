.subckt delay in out d0 d1 d2 d3 d4 d5 d6 vdd vss

* INPUT INVERTER
XI1N r0 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sized as a restoring inverter, so node 1 is driven like the rest
XI1P r0 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sized as a restoring inverter

* CODE COMPLEMENTS
XB0N db0 d0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, drives the clears of one bit
XB0P db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XB1N db1 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XB1P db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XB2N db2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XB2P db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XB3N db3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XB3P db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XB4N db4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XB4P db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XB5N db5 d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XB5P db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XB6N db6 d6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XB6P db6 d6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0

* LOADED NODES
* Every load is the same unit, one 1 um MIM square from its middle (p) to vss, with its switch from
* the node to the middle. The lower bits put one unit on each of distinct nodes (d0 on node 1, d1 on
* nodes 2 and 3, d2 on nodes 4 to 7), and each upper bit puts the same number of units on every node.
* Every code step, the carries included, then adds one unit to one node, so the middle code needs no
* thermometer decoder.
* The middle of an on unit follows its node through the switch, and an off unit's middle is held at vss
* by its clear, so no node depends on the state the cell started in. The nfet switch passes the rise
* only to about vdd less a threshold, so a unit adds more to the rising delay than to the falling one.

* NODE 1
XD1N n1 r0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ fall kept close to the rise at code 64, for duty
XD1P n1 r0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ sets ps per unit, ff reach against ss swing
XR1N r1 n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trip below mid rail, evens a unit's share of rise and fall
XR1P r1 n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak, for the low trip, drives the next driver
XS1D0 n1 d0 p1d0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch on the node side, least junction on an off unit
XZ1D0 p1d0 db0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear, holds an off unit's middle at vss
XC1D0 p1d0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit, 1 um is the smallest square (capm.1)
XS1D3 n1 d3 p1d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ1D3 p1d3 db3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC1D3 p1d3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS1D4 n1 d4 p1d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XZ1D4 p1d4 db4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two clears
XC1D4 p1d4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2 $ two units
XS1D5 n1 d5 p1d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XZ1D5 p1d5 db5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four clears
XC1D5 p1d5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4 $ four units
XS1D6 n1 d6 p1d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XZ1D6 p1d6 db6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight clears
XC1D6 p1d6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8 $ eight units
cw_n1 n1 vss 3f $ strap over the node's MIM array

* NODE 2
XD2N n2 r1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ same as node 1
XD2P n2 r1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ same as node 1
XR2N r2 n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as node 1
XR2P r2 n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as node 1
XS2D1 n2 d1 p2d1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ2D1 p2d1 db1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC2D1 p2d1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS2D3 n2 d3 p2d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ2D3 p2d3 db3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC2D3 p2d3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS2D4 n2 d4 p2d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XZ2D4 p2d4 db4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two clears
XC2D4 p2d4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2 $ two units
XS2D5 n2 d5 p2d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XZ2D5 p2d5 db5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four clears
XC2D5 p2d5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4 $ four units
XS2D6 n2 d6 p2d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XZ2D6 p2d6 db6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight clears
XC2D6 p2d6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8 $ eight units
cw_n2 n2 vss 3f $ strap over the node's MIM array

* NODE 3
XD3N n3 r2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ same as node 1
XD3P n3 r2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ same as node 1
XR3N r3 n3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as node 1
XR3P r3 n3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as node 1
XS3D1 n3 d1 p3d1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ3D1 p3d1 db1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC3D1 p3d1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS3D3 n3 d3 p3d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ3D3 p3d3 db3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC3D3 p3d3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS3D4 n3 d4 p3d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XZ3D4 p3d4 db4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two clears
XC3D4 p3d4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2 $ two units
XS3D5 n3 d5 p3d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XZ3D5 p3d5 db5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four clears
XC3D5 p3d5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4 $ four units
XS3D6 n3 d6 p3d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XZ3D6 p3d6 db6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight clears
XC3D6 p3d6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8 $ eight units
cw_n3 n3 vss 3f $ strap over the node's MIM array

* NODE 4
XD4N n4 r3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ same as node 1
XD4P n4 r3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ same as node 1
XR4N r4 n4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as node 1
XR4P r4 n4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as node 1
XS4D2 n4 d2 p4d2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ4D2 p4d2 db2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC4D2 p4d2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS4D3 n4 d3 p4d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ4D3 p4d3 db3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC4D3 p4d3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS4D4 n4 d4 p4d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XZ4D4 p4d4 db4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two clears
XC4D4 p4d4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2 $ two units
XS4D5 n4 d5 p4d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XZ4D5 p4d5 db5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four clears
XC4D5 p4d5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4 $ four units
XS4D6 n4 d6 p4d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XZ4D6 p4d6 db6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight clears
XC4D6 p4d6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8 $ eight units
cw_n4 n4 vss 3f $ strap over the node's MIM array

* NODE 5
XD5N n5 r4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ same as node 1
XD5P n5 r4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ same as node 1
XR5N r5 n5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as node 1
XR5P r5 n5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as node 1
XS5D2 n5 d2 p5d2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ5D2 p5d2 db2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC5D2 p5d2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS5D3 n5 d3 p5d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ5D3 p5d3 db3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC5D3 p5d3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS5D4 n5 d4 p5d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XZ5D4 p5d4 db4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two clears
XC5D4 p5d4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2 $ two units
XS5D5 n5 d5 p5d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XZ5D5 p5d5 db5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four clears
XC5D5 p5d5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4 $ four units
XS5D6 n5 d6 p5d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XZ5D6 p5d6 db6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight clears
XC5D6 p5d6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8 $ eight units
cw_n5 n5 vss 3f $ strap over the node's MIM array

* NODE 6
XD6N n6 r5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ same as node 1
XD6P n6 r5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ same as node 1
XR6N r6 n6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as node 1
XR6P r6 n6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as node 1
XS6D2 n6 d2 p6d2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ6D2 p6d2 db2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC6D2 p6d2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS6D3 n6 d3 p6d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ6D3 p6d3 db3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC6D3 p6d3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS6D4 n6 d4 p6d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XZ6D4 p6d4 db4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two clears
XC6D4 p6d4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2 $ two units
XS6D5 n6 d5 p6d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XZ6D5 p6d5 db5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four clears
XC6D5 p6d5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4 $ four units
XS6D6 n6 d6 p6d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XZ6D6 p6d6 db6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight clears
XC6D6 p6d6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8 $ eight units
cw_n6 n6 vss 3f $ strap over the node's MIM array

* NODE 7
XD7N n7 r6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ same as node 1
XD7P n7 r6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ same as node 1
XR7N r7 n7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as node 1
XR7P r7 n7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as node 1
XS7D2 n7 d2 p7d2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ7D2 p7d2 db2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC7D2 p7d2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS7D3 n7 d3 p7d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ7D3 p7d3 db3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC7D3 p7d3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS7D4 n7 d4 p7d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XZ7D4 p7d4 db4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two clears
XC7D4 p7d4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2 $ two units
XS7D5 n7 d5 p7d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XZ7D5 p7d5 db5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four clears
XC7D5 p7d5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4 $ four units
XS7D6 n7 d6 p7d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XZ7D6 p7d6 db6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight clears
XC7D6 p7d6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8 $ eight units
cw_n7 n7 vss 3f $ strap over the node's MIM array

* NODE 8
XD8N n8 r7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ same as node 1
XD8P n8 r7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ same as node 1
XR8N r8 n8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output inverter, as in the 0.6 mA cell
XR8P r8 n8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output inverter, as in the 0.6 mA cell
XS8Z n8 vss p8z vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy switch, held off
XZ8Z p8z vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the dummy's middle at vss
XC8Z p8z vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy unit, gives node 8 the off load of the others
XS8D3 n8 d3 p8d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XZ8D3 p8d3 db3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear
XC8D3 p8d3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XS8D4 n8 d4 p8d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two unit switches
XZ8D4 p8d4 db4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ two clears
XC8D4 p8d4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2 $ two units
XS8D5 n8 d5 p8d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four unit switches
XZ8D5 p8d5 db5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ four clears
XC8D5 p8d5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4 $ four units
XS8D6 n8 d6 p8d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight unit switches
XZ8D6 p8d6 db6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ eight clears
XC8D6 p8d6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8 $ eight units
cw_n8 n8 vss 3f $ strap over the node's MIM array

* OUTPUT INVERTER
XO1N out r8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as in the 0.6 mA cell, so the slicer clk edge is unchanged
XO1P out r8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ as in the 0.6 mA cell, 47 fF of slicer clk, demux ck and wire
.ends delay
