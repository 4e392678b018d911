.subckt delay in out d0 d1 d2 d3 d4 d5 d6 vdd vss

* INPUT INVERTER
XI1N r0 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sized as a restoring inverter, so node 1 is driven like the rest
XI1P r0 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized as a restoring inverter

* LOADED NODES
* Every load is the same 1.5 um MIM unit with its own switch. The lower bits put one unit on each of
* distinct nodes (d0 on node 1, d1 on nodes 2 and 3, d2 on nodes 4 to 7), and each upper bit puts the
* same number of units on every node. Every code step, the carries included, then adds one unit to
* one node, so the middle code needs no thermometer decoder.

* NODE 1
XD1N n1 r0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ fall as fast as the rise, keeps the output duty
XD1P n1 r0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sets ps per unit, ff reach against ss swing
XR1N r1 n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the node
XR1P r1 n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trip near mid rail, drives the next driver
XS1D0 p1d0 d0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch, on resistance well below the edge
XC1D0 n1 p1d0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit, ss to ff spread 1.58 against 1.75 for 1 um
XS1D3 p1d3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch
XC1D3 n1 p1d3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS1D4 p1d4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=2 m=2 $ two unit switches
XC1D4 n1 p1d4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=2 m=2 $ two units
XS1D5 p1d5 d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=4 m=4 $ four unit switches
XC1D5 n1 p1d5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=4 m=4 $ four units
XS1D6 p1d6 d6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=8 m=8 $ eight unit switches
XC1D6 n1 p1d6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=8 m=8 $ eight units
cw_n1 n1 vss 3f $ strap over the node's MIM array

* NODE 2
XD2N n2 r1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ same as node 1
XD2P n2 r1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ same as node 1
XR2N r2 n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as node 1
XR2P r2 n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as node 1
XS2D1 p2d1 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch, on resistance well below the edge
XC2D1 n2 p2d1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS2D3 p2d3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch
XC2D3 n2 p2d3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS2D4 p2d4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=2 m=2 $ two unit switches
XC2D4 n2 p2d4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=2 m=2 $ two units
XS2D5 p2d5 d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=4 m=4 $ four unit switches
XC2D5 n2 p2d5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=4 m=4 $ four units
XS2D6 p2d6 d6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=8 m=8 $ eight unit switches
XC2D6 n2 p2d6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=8 m=8 $ eight units
cw_n2 n2 vss 3f $ strap over the node's MIM array

* NODE 3
XD3N n3 r2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ same as node 1
XD3P n3 r2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ same as node 1
XR3N r3 n3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as node 1
XR3P r3 n3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as node 1
XS3D1 p3d1 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch, on resistance well below the edge
XC3D1 n3 p3d1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS3D3 p3d3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch
XC3D3 n3 p3d3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS3D4 p3d4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=2 m=2 $ two unit switches
XC3D4 n3 p3d4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=2 m=2 $ two units
XS3D5 p3d5 d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=4 m=4 $ four unit switches
XC3D5 n3 p3d5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=4 m=4 $ four units
XS3D6 p3d6 d6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=8 m=8 $ eight unit switches
XC3D6 n3 p3d6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=8 m=8 $ eight units
cw_n3 n3 vss 3f $ strap over the node's MIM array

* NODE 4
XD4N n4 r3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ same as node 1
XD4P n4 r3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ same as node 1
XR4N r4 n4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as node 1
XR4P r4 n4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as node 1
XS4D2 p4d2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch, on resistance well below the edge
XC4D2 n4 p4d2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS4D3 p4d3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch
XC4D3 n4 p4d3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS4D4 p4d4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=2 m=2 $ two unit switches
XC4D4 n4 p4d4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=2 m=2 $ two units
XS4D5 p4d5 d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=4 m=4 $ four unit switches
XC4D5 n4 p4d5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=4 m=4 $ four units
XS4D6 p4d6 d6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=8 m=8 $ eight unit switches
XC4D6 n4 p4d6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=8 m=8 $ eight units
cw_n4 n4 vss 3f $ strap over the node's MIM array

* NODE 5
XD5N n5 r4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ same as node 1
XD5P n5 r4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ same as node 1
XR5N r5 n5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as node 1
XR5P r5 n5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as node 1
XS5D2 p5d2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch, on resistance well below the edge
XC5D2 n5 p5d2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS5D3 p5d3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch
XC5D3 n5 p5d3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS5D4 p5d4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=2 m=2 $ two unit switches
XC5D4 n5 p5d4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=2 m=2 $ two units
XS5D5 p5d5 d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=4 m=4 $ four unit switches
XC5D5 n5 p5d5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=4 m=4 $ four units
XS5D6 p5d6 d6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=8 m=8 $ eight unit switches
XC5D6 n5 p5d6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=8 m=8 $ eight units
cw_n5 n5 vss 3f $ strap over the node's MIM array

* NODE 6
XD6N n6 r5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ same as node 1
XD6P n6 r5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ same as node 1
XR6N r6 n6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as node 1
XR6P r6 n6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as node 1
XS6D2 p6d2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch, on resistance well below the edge
XC6D2 n6 p6d2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS6D3 p6d3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch
XC6D3 n6 p6d3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS6D4 p6d4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=2 m=2 $ two unit switches
XC6D4 n6 p6d4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=2 m=2 $ two units
XS6D5 p6d5 d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=4 m=4 $ four unit switches
XC6D5 n6 p6d5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=4 m=4 $ four units
XS6D6 p6d6 d6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=8 m=8 $ eight unit switches
XC6D6 n6 p6d6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=8 m=8 $ eight units
cw_n6 n6 vss 3f $ strap over the node's MIM array

* NODE 7
XD7N n7 r6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ same as node 1
XD7P n7 r6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ same as node 1
XR7N r7 n7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as node 1
XR7P r7 n7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as node 1
XS7D2 p7d2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch, on resistance well below the edge
XC7D2 n7 p7d2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS7D3 p7d3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch
XC7D3 n7 p7d3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS7D4 p7d4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=2 m=2 $ two unit switches
XC7D4 n7 p7d4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=2 m=2 $ two units
XS7D5 p7d5 d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=4 m=4 $ four unit switches
XC7D5 n7 p7d5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=4 m=4 $ four units
XS7D6 p7d6 d6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=8 m=8 $ eight unit switches
XC7D6 n7 p7d6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=8 m=8 $ eight units
cw_n7 n7 vss 3f $ strap over the node's MIM array

* NODE 8
XD8N n8 r7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ same as node 1
XD8P n8 r7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ same as node 1
XR8N r8 n8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as node 1
XR8P r8 n8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as node 1
XS8Z p8z vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ dummy switch, held off
XC8Z n8 p8z sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ dummy unit, gives node 8 the off load of the others
XS8D3 p8d3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ unit switch
XC8D3 n8 p8d3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XS8D4 p8d4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=2 m=2 $ two unit switches
XC8D4 n8 p8d4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=2 m=2 $ two units
XS8D5 p8d5 d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=4 m=4 $ four unit switches
XC8D5 n8 p8d5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=4 m=4 $ four units
XS8D6 p8d6 d6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=8 m=8 $ eight unit switches
XC8D6 n8 p8d6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=8 m=8 $ eight units
cw_n8 n8 vss 3f $ strap over the node's MIM array

* OUTPUT INVERTER
XO1N out r8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ sized as a driver, so node 8's restoring inverter is loaded like the rest
XO1P out r8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sized as a driver, 35 fF in about 40 ps
.ends delay
