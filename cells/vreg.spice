.subckt vreg out vdd vss

* LEVEL
* The level is vbg * (1 + R(XRT) / R(XRBOT)), with vbg near 1.225 V at every process.
* A w=0.5 res_high_po here is about 527 ohm of head plus 650 ohm per um of length (l + 0.247 um).
* XRBOT stays as drawn (122.4 kohm), so a level from 1.40 to 1.65 V is set by XRT alone
* at 122.4 kohm * (level / 1.225 V - 1): l=25.81 for 1.40 V, l=41.48 for 1.50 V, l=56.59 for 1.60 V.

* BIAS
XRB vdd bias vss sky130_fd_pr__res_high_po w=0.5 l=183 $ 120 kohm, about 8 uA, starts by itself
XMB0 bias bias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L, cascode bias of the error amplifier

* BANDGAP AMPLIFIER
* The tail copies the core current through XMBC, so the input pair and XMBP run at one current
* density at every temperature. A tail from the bias resistor left 0.5 mV of systematic offset at
* 125 C, which the core multiplies by about ten.
XMBC vk bggate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ half of XMBP, one branch current, through XRV
XRV vk bgcopy vss sky130_fd_pr__res_high_po w=0.5 l=110 $ 72 kohm, puts vk about 0.4 V above bgcopy for XMK
XMBN bgcopy bgcopy vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail reference
XMBT bgtail bgcopy vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, 5 uA tail
XMB1 bgload tapb bgtail vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taps sit near 0.9 V, so an nfet pair fits
XMB2 bggate tapa bgtail vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMB1
XMBL1 bgload bgload vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same current per um as XMBP
XMBL2 bggate bgload vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
XMBP vbg bggate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ sources both core branches, 10 uA
* The compensation goes from the gate to vdd, not across XMBP, because a Miller cap to vbg carried
* the supply onto the reference above 1 MHz.
XCB bggate vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, dominant pole of the bandgap loop

* BANDGAP CORE
* The amplifier holds tapa and tapb equal, so both branches carry the same current and the 1:8 PNP
* ratio sets dVbe across XR1. The output depends on resistor ratios only.
XRA1 vbg tapa vss sky130_fd_pr__res_high_po w=0.5 l=77.68 $ tilt trimmed in simulation, flat over -40 to 125 C
XRA2 tapa ema vss sky130_fd_pr__res_high_po w=0.5 l=73.24 $ lifts the taps to about 0.9 V
XRB1 vbg tapb vss sky130_fd_pr__res_high_po w=0.5 l=77.68 $ as XRA1
XRB2 tapb ptat vss sky130_fd_pr__res_high_po w=0.5 l=73.24 $ as XRA2
XR1 ptat emb vss sky130_fd_pr__res_high_po w=0.5 l=15.5 $ 10.8 kohm, 5 uA a branch
XQ1 vss vss ema sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter
XQ2 vss vss emb sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=8 m=8 $ eight units

* START-UP
* The start-up lets go of bggate on the core's current, not on vbg's level. At -40 C the zero-current
* core sits with vbg near 0.64 V, above an nfet threshold, so an inverter on vbg released it there.
XMS4 sense bggate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/8 of XMBP, 1.2 to 2.1 uA at work
XMS5 sense bias vss vss sky130_fd_pr__nfet_01v8 L=12 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.2 to 0.4 uA, a quarter to an eighth of XMS4 at work
XMS1 start sense vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter on sense, no current at rest
XMS2 start sense vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMS1
XMS3 bggate start vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls bggate down while the core is starved

* The start-up's old inverter had its gates on vbg, about 20 fF to vdd, which took the rejection at
* 10 MHz at ss from 30.2 to 31.1 dB. The supply fed onto vbg cancels part of the pass path's own at
* 10 MHz, so XCS keeps that feed on purpose, sized for the least rejection over the three corners.
XCS vbg vdd sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 43 fF, 32.8 dB at 10 MHz at ss

* REFERENCE FILTER
XRF vbg vref vss sky130_fd_pr__res_high_po w=0.5 l=383.6 $ 250 kohm
XCF vref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, pole near 640 kHz

* ERROR AMPLIFIER
* The amplifier integrates on XCA and sets the level through the gate of XMF. Both mirror branches
* are cascoded alike, so the amplifier has no offset that moves with vdd. Its tail copies the core
* current, so the pair's gm and the slow loop's speed hold from -40 to 125 C.
XMET tail bgcopy vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.9 nf=1 ad=1.711 as=1.711 pd=12.38 ps=12.38 $ 17 uA at tt
XME1 loada fb tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feedback side
XME2 loadb vref tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference side
XMEP1 loada loada vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short L for a fast mirror pole
XMEP2 loadb loadb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMEP1
XMQ1 casp casp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode bias about 1.3 V below vdd
XMQ2 casp bias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA into XMQ1
XMEP3 upper3 loada vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice XMEP1, doubles the output gm
XMEP4 upper4 loadb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice XMEP2
XMEK3 mirror casp upper3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, matches XMEK4
XMEK4 amp casp upper4 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
XMEJ3 mirror bias lower3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode on the bias line, matches XMEJ4
XMEJ4 amp bias lower4 vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode
XMEN3 lower3 mirror vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror of the feedback side
XMEN4 lower4 mirror vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMEN3
XCA amp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, integrator of the slow loop, also holds amp against XMF's gate

* FAST STAGE
* XMF is a flipped voltage follower. It holds out one source-gate drop above amp and feeds its own
* current into the pass gate, so a dip of out takes current off that gate while XMC keeps pulling.
* XCK adds the rail's slope through XMK, a common-gate stage, so the pass gate gets the slope as a
* current and does not carry XCK. A Miller capacitor straight onto the gate would have to swing with
* the gate, which moves about ten times as far as out.
XMF gate amp out out sky130_fd_pr__pfet_01v8 L=0.3 W=120 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ own well on out, L=0.3 for gain at the gate, 0.11 to 0.14 mA at the three corners
XMK gate vk kick vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low input impedance at kick
XMC kick bgcopy vss vss sky130_fd_pr__nfet_01v8 L=1 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ core current copied up, more when hot where the pass is slowest
XCK out kick sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, slope of out into the gate
XCV vk vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4 $ 0.76 pF, holds vk against XMK's drain swing
XMP out gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=16 m=16 $ 320 um, 2 mA at 1.71 V, ss, -40 C with the gate near 0.54 V

* DECOUPLING
* The caps on out (XCO, XCK, XCFB) decouple the rail with 26.9 pF, and every MIM of the cell adds up to
* 30.7 pF.
XCO out vss sky130_fd_pr__cap_mim_m3_1 w=111.1 l=111.1 $ 24.8 pF

* DIVIDER
XRT out fb vss sky130_fd_pr__res_high_po w=0.5 l=56.59 $ sets the level, 37.5 kohm for 1.60 V, the ring's headroom at ss
XRBOT fb vss vss sky130_fd_pr__res_high_po w=0.5 l=187.17 $ 122.4 kohm
XCFB out fb sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, keeps the divider flat against the amplifier's input
.ends vreg
