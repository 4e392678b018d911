.subckt delay in out d0 d1 d2 d3 d4 d5 vdd vss

* INPUT INVERTER
XI1N a in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the clock buffer
XI1P a in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trip near mid rail

* FIRST LOADED NODE
XD1N n1 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.96 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ settles the node before the next rise at ss
XD1P n1 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ sets ps per fF, ff reach against ss step
XR1N b n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, slow input
XR1P b n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip near mid rail

* SECOND LOADED NODE
XD2N n2 b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.96 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as first driver
XD2P n2 b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ same as first driver
XR2N c n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, slow input
XR2P c n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip near mid rail

* OUTPUT INVERTER
XO1N out c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 35 fF in about 60 ps
XO1P out c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the pull-down

* BINARY LOADS
* Every binary unit is the same 1 um MIM square with its own switch, so the weights hold at every
* corner. The LSB sits on the first node only, the other bits are split evenly over both nodes.
XS0A s0a d0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XC0A n1 s0a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit load, smallest MIM
XS1A s1a d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XC1A n1 s1a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one unit
XS1B s1b d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XC1B n2 s1b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one unit
XS2A s2a d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ two unit switches
XC2A n1 s2a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 $ two units
XS2B s2b d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ two unit switches
XC2B n2 s2b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 $ two units

* THERMOMETER LOADS
* A segment is one 2.2 um MIM square on each node. The MIM edge bias makes a 1 um unit relatively
* larger at ss, so a half segment is worth 3.9 units at ss, 4.2 at tt and 4.6 at ff. The carries stay
* below the LSB step at ss, where the steps are largest, and grow to about 2.5 LSB at ff, where they are small.
XS3A s3a t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC3A n1 s3a sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment
XS3B s3b t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC3B n2 s3b sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment
XS4A s4a t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC4A n1 s4a sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment
XS4B s4b t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC4B n2 s4b sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment
XS5A s5a t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC5A n1 s5a sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment
XS5B s5b t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC5B n2 s5b sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment
XS6A s6a d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC6A n1 s6a sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment
XS6B s6b d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC6B n2 s6b sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment
XS7A s7a t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC7A n1 s7a sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment
XS7B s7b t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC7B n2 s7b sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment
XS8A s8a t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC8A n1 s8a sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment
XS8B s8b t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC8B n2 s8b sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment
XS9A s9a t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC9A n1 s9a sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment
XS9B s9b t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four unit switches
XC9B n2 s9b sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half segment

* THERMOMETER DECODER
* Seven lines t1..t7, tk high when the upper code d5 d4 d3 is at least k. t4 is d5 itself.
XT1A t1b d3 p1a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR3, static code
XT1B p1a d4 p1b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR3, static code
XT1C p1b d5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR3, static code
XT1D t1b d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR3, static code
XT1E t1b d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR3, static code
XT1F t1b d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR3, static code
XT1G t1 t1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter, static code
XT1H t1 t1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, static code

XT2A t2b d4 p2a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2, static code
XT2B p2a d5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2, static code
XT2C t2b d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2, static code
XT2D t2b d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2, static code
XT2E t2 t2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter, static code
XT2F t2 t2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, static code

XT3A t3b d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ AOI21, static code
XT3B t3b d4 n3a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ AOI21, static code
XT3C n3a d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ AOI21, static code
XT3D t3b d5 p3a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI21, static code
XT3E p3a d4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI21, static code
XT3F p3a d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI21, static code
XT3G t3 t3b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter, static code
XT3H t3 t3b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, static code

XT5A t5b d5 n5a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OAI21, static code
XT5B n5a d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OAI21, static code
XT5C n5a d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OAI21, static code
XT5D t5b d5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI21, static code
XT5E t5b d4 p5a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI21, static code
XT5F p5a d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI21, static code
XT5G t5 t5b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter, static code
XT5H t5 t5b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, static code

XT6A t6b d5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, static code
XT6B t6b d4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, static code
XT6C t6b d5 n6a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2, static code
XT6D n6a d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2, static code
XT6E t6 t6b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter, static code
XT6F t6 t6b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, static code

XT7A t7b d5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3, static code
XT7B t7b d4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3, static code
XT7C t7b d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3, static code
XT7D t7b d5 n7a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3, static code
XT7E n7a d4 n7b vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3, static code
XT7F n7b d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3, static code
XT7G t7 t7b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter, static code
XT7H t7 t7b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, static code

* WIRE
cw_n1 n1 vss 2f
cw_n2 n2 vss 2f
.ends
