# Ring supply regulator

The regulator `vreg` (`cells/vreg.spice`) makes the ring's 1.60 V rail from vdd. A bandgap on the kit's PNP and an error amplifier set the level, and a flipped voltage follower drives the pass device's gate, so the rail answers a load step of 0.1 to 1.0 mA in 1 ns within 27.5 mV and settles within 3.2 mV in 14.3 ns at the three corners. The cell draws at most 0.23 mA of its own at the corners' conditions, holds its level within 0.21 % and rejects vdd by at least 31.0 dB from 1 kHz to 10 MHz (scratch runs of the regulator bench of 7d5a910 on its own cell, section "Attempt on the load step at 1.60 V").

Its start-up lets go of the bandgap's drive on the core's current, and a 43 fF MIM feeds the supply onto vbg (note "Regulator start-up on a slow supply ramp"). The `blocks` bench of the `.ci/run` of 8c60182 gave level 1.600 / 1.596 / 1.594 V, drift 0.204 / 0.202 / 0.207 %, rejection at least 34.3 / 32.8 / 34.0 dB, own current 0.211 / 0.233 / 0.198 mA, start-up 1.11 / 1.59 / 0.83 µs after a 100 ns ramp and the rail within 0.19 % of its level 2 µs after ramps of 100 ns, 50 µs and 1 ms at tt / ss / ff. Before that start-up, the `blocks` bench of the `.ci/run` of 622d80f gave: level 1.600 / 1.596 / 1.594 V, drift 0.204 / 0.202 / 0.207 %, rejection at least 36.0 / 31.1 / 35.7 dB, own current 0.211 / 0.233 / 0.197 mA, step 24.8 / 27.4 / 22.2 mV and start-up 1.17 / 1.46 / 0.90 µs at tt / ss / ff, with the bias-node MOS capacitor already a MIM.

The sections from "Design of the first output stage" to "Supply rejection of the first output stage" describe the first cell at 1.50 V, whose pass device was driven as a mirror. The bandgap described there is the present one with a resistor added in its tail copy, and the divider keeps its ratio.

## Design of the first output stage

The reference is a bandgap on the kit's PNP (`sky130_fd_pr__pnp_05v5_W3p40L3p40`, one unit against eight). An amplifier holds two taps of the core equal, so both branches carry the same current and the level is set by resistor ratios alone. The taps sit about 0.9 V up the branch resistors, which leaves room for an nfet input pair at 1.71 V. The amplifier's tail copies the core current, so its input pair runs at the same current density as the device that feeds the core. A bias resistor alone starts the rest of the cell, and a weak inverter on vbg pulls the bandgap's drive gate down until vbg rises. An RC of 250 kohm and 1 pF filters vbg into vref.

The error amplifier is a symmetrical OTA with a degenerated nfet pair and a cascoded output branch. Its output drives an nfet that sinks a current from the gate of the pass device. A pfet diode of one twentieth of the pass width carries that current, so the pass gate follows vdd and the supply reaches the pass current only through the drain. A cascode on the diode (XMX, gate on the divider) holds the diode's drain near out, so the diode and the pass device see the same drain voltage and the same supply step. This took the pass device's own output conductance out of the rejection at 2.5 mA (see below).

The stage from the amplifier output to out does not invert, so the Miller cap goes from out into the amplifier's own nfet mirror, which inverts it. A 2 pF cap on the amplifier output keeps that inner loop below the mirror pole.

| Item | Value |
| --- | --- |
| Ports | out, vdd, vss |
| Pass device | pfet, L = 0.25 um, 800 um, mirror ratio 20 |
| Decoupling | 24.2 pF out to vss, 29.2 pF of MIM in all |
| Reference | vbg 1.220 to 1.225 V at the three processes |
| Level | vbg * (1 + R(XRT) / 122.4 kohm) |

The level is moved by the length of XRT alone (l = 25.81, 41.48 and 64.23 um for 1.40, 1.50 and 1.65 V). The cell states the mapping.

## Figures at 1.50 V

Scratch runs of `benches/rxbench/vreg.py` of 6953250 on the cell of b86cee9, one run per corner, with the headers of a signoff run (tt 1.80 V, 27 C; ss 1.71 V, 125 C, res and cap high; ff 1.89 V, -40 C, res and cap low). Each run took 5.1 to 6.7 CPU seconds.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| `vreg_level_v` | 1.5015 | 1.4974 | 1.4958 |
| `vreg_level_min_v` / `max_v` | 1.4953 / 1.5019 | 1.4970 / 1.5036 | 1.4935 / 1.5002 |
| `vreg_level_drift_pct` (max 0.3) | 0.222 | 0.221 | 0.222 |
| `vreg_current_ma` (max 0.3) | 0.224 | 0.218 | 0.239 |
| `vreg_psrr_1mhz_db` | 33.7 | 26.9 | 35.3 |
| `vreg_psrr_10mhz_db` | 19.0 | 14.5 | 22.8 |
| `vreg_psrr_min_db` (min 30) | 19.0 | 14.5 | 22.8 |
| `vreg_step_overshoots` | 1 | 1 | 1 |
| `vreg_step_peak_mv` | 601 | 805 | 457 |
| `vreg_step_settle_ns` | 125 | 237 | 112 |
| `vreg_start_us` | 1.16 | 1.62 | 0.67 |
| `vreg_start_worst_us` (-40, 27, 125 C) | 1.28 | 1.62 | 0.94 |

Every rejection minimum lies at 10 MHz, at 0.3 mA except at ss, where 2.5 mA is the worse. The reference bows by about 4.3 mV over -40 to 125 C at every process, 5.3 mV at the rail, which is most of the 6.6 mV spread. Load and supply take the rest. At the dropout point (1.71 V, ss, -40 C, 2.5 mA) the level is 1.4977 V.

The step is 0.5 to 2 mA in 1 ns and back. The first excursion is large because the loop answers in tens of ns while 1.5 mA moves 24 pF by 62 mV/ns. One overshoot follows on each edge. The loop gain was read on a scratch copy of the same sizes with the loop broken at the gate of the feedback input: 61 to 83 degrees of phase margin at 5.0 to 6.3 MHz at tt, 62 to 84 at 3.0 to 4.7 MHz at ss and 58 to 82 at 7.1 to 8.9 MHz at ff, over 0.3 and 2.5 mA as sinks and as resistors.

Each start-up run also checks its end level against the DC deck at the same condition, to within 1 mV. The DC deck sets the temperature between operating points, and the start-up runs use headers at each temperature, so the check also covers that.

## Other levels of the first output stage

The same runs with XRT at 25.81 and 64.23 um (scratch copies of the cell):

| Level | Process | Level, V | Drift, % | Own current, mA | Rejection min, dB |
| --- | --- | --- | --- | --- | --- |
| 1.40 V | tt / ss / ff | 1.3995 / 1.3957 / 1.3943 | 0.223 / 0.222 / 0.224 | 0.220 / 0.211 / 0.234 | 19.4 / 15.6 / 23.3 |
| 1.65 V | tt / ss / ff | 1.6494 / 1.6449 / 1.6431 | 0.236 / 0.236 / 0.235 | 0.238 / 0.338 / 0.248 | 8.7 / 1.7 / 21.6 |

At 1.65 V and ss the pass device has 60 mV across it and works in triode. The mirror loses its ratio, so the own current passes 0.3 mA, and the rejection falls to 1.7 dB. At 1.40 and 1.50 V the drift and current rows hold, with the same rejection miss. No level between 1.50 and 1.65 V was run.

## Failures met on the first output stage

- **Miller cap of the wrong sign.** The first loop had its Miller cap from out to the amplifier output. Through the nfet sink and the pfet mirror the stage to out does not invert, so the cap closed a positive loop and the rail fell through zero in the first transient, although the AC response looked plausible. The cap now lands on the amplifier's nfet mirror, which inverts it.
- **Bandgap compensation on vbg.** A cap from the bandgap's drive gate to vbg carried the supply onto vbg above 1 MHz (-2 dB at 3 MHz), and the output's rejection peaked at 10.5 dB near 450 kHz at every load. The cap now goes from that gate to vdd, which the gate follows anyway.
- **Offset that moved with temperature.** With the bandgap amplifier's tail on the bias resistor, its systematic offset grew from 0.07 to 0.5 mV over -40 to 125 C, and the core multiplies it by about ten. The tail copies the core current now, and the offset is 0.05 to 0.09 mV.
- **Offset that moved with vdd.** A five-transistor error amplifier left about 5 mV of line regulation at 0.3 mA, because its output is set by the nfet sink's gate while its mirror follows vdd. The symmetrical OTA with both branches cascoded removed it.
- **Small PNP at ff.** With `sky130_fd_pr__pnp_05v5_W0p68L0p68` the reference rose 5.5 mV from 81 to 125 C at ff, and the drift came to 0.37 %. The larger PNP bows by about 4.3 mV with the same shape at all three processes.
- **Ringing.** With 1 pF on the amplifier output the load step rang at about 40 MHz for more than four overshoots, because the inner compensation loop was too fast for the nfet mirror's pole. Doubling that cap ended it.

## Supply rejection of the first output stage

Row `vreg_psrr` asks for 30 dB from DC to 10 MHz. The cell gives 14.5 to 22.8 dB, with its minimum at 10 MHz.

The cause is the loop bandwidth. Above the loop's 3 to 9 MHz crossover, the rail is held only by the 24 pF and by the inner Miller loop. That inner loop must stay below the mirror poles, so it cannot hold the rail much better. At 2.5 mA the pass device's output conductance dominated. Before the drain cascode on the diode, 2.5 mA as a sink gave 12.2 / 6.1 / 14.4 dB at 10 MHz at tt / ss / ff, and with it 23.1 / 14.5 / 43.8 dB. At 0.3 mA the cascode changed little (18.8 against 19.0 dB at tt), and what is left is the loop's gain at 10 MHz. Moving XMX's gate from 0.32 to 0.45 of out moved the 2.5 mA rejection at tt from 27 dB to -2 dB at 10 MHz, so the tap is set at 0.36 of out as a compromise between tt and ss.

Not tried yet: a faster inner loop with a smaller pass gate (shorter L, which raises the output conductance again), a larger share of the 30 pF on out, and a feed-forward of the supply into the mirror. The present stage has a fast loop and a smaller pass device, and a feed-forward of the supply was tried on it and not kept (section "Attempt on the load step at 1.60 V").

## Attempt on the load step at 1.60 V

With the ring on the rail, the ring bench's frequency did not settle in its measuring windows, because the ring's start and every band or fine-code step dip the rail for hundreds of ns. On the cell of eb17188 (the first output stage at 1.60 V), the regulator bench of 7d5a910 gives the figures in the last column below, and the ring bench's fit runs gave `ring_settle_ppm` of 4386 ppm at tt against 112 ppm on an ideal 1.60 V source (scratch runs described below).

The first stage cannot answer faster, because its loop crossed at 3 to 9 MHz in the figures at 1.50 V and the 24 pF alone carry the rail for the first tens of ns. The targets call for a response within about 1 ns, since 0.9 mA moves 25 pF by 36 mV/ns.

### Design

The pass device is now 320 um at L = 0.15 um. At 1.71 V, ss, -40 C and 2.0 mA its gate still sits near 0.54 V, and at ss with 2.0 mA it stays out of deep triode, which the supply rejection needs. Its gate is driven by a flipped voltage follower. XMF, a pfet with its well on out, has its source on out, its gate on amp and its drain on the pass gate, and XMC pulls a fixed current from that gate through XMK. XMF holds out one source-gate drop above amp. When out dips, XMF passes less current, XMC pulls the gate down, and the pass device opens. No mirror diode sits on the gate.

At ss the gate must swing about 280 mV for the 0.9 mA step, and XMF alone charges it only in proportion to the dip. XCK (2 pF from out into kick) adds the rail's slope. Kick is the source of XMK, a common-gate nfet, so the slope reaches the gate as a current and the gate does not carry XCK. A Miller capacitor straight onto the gate would have to swing with it, about ten times as far as out. XMK's gate vk sits 0.37 to 0.5 V above the bandgap's tail reference, from XRV in the tail copy's branch, and a 0.76 pF MIM (XCV) holds it against XMK's drain swing. XCV does not touch the rail. It replaced a MOS capacitor of the same 0.76 pF at tt (XMV, an nfet of 10 by 10 um), because every capacitor of the cells is a cap_mim_m3_1.

The error amplifier is the slow loop. It integrates on XCA (1 pF) at amp, which is also what holds XMF's gate steady within a step. Its output mirrors are twice its input diodes, and its tail and XMC copy the bandgap core current, so they carry more when hot, where the pass device and XMF are slowest. XCFB (0.13 pF across XRT) keeps the divider flat against the amplifier's input, which took the settling at ss from 16.0 to 13.0 ns in the scratch step deck on the cell before it.

| Item | Value |
| --- | --- |
| Ports | out, vdd, vss |
| Pass device | pfet, L = 0.15 um, 16 x 20 um |
| Follower | XMF 120 um at L = 0.3 um, 0.11 to 0.14 mA at the three corners |
| Slope path | XCK 2 pF into XMK, 40 um at L = 0.15 um |
| Slow loop | symmetrical OTA, 1:2 output mirrors, XCA 1 pF |
| Decoupling | 24.8 pF out to vss |
| Decoupling on out | 26.9 pF over XCO, XCK and XCFB, from the kit's nominal model |
| MIM in all | 30.7 pF, with XCA, XCB, XCF and XCV on bias nodes |
| Level | vbg * (1 + R(XRT) / R(XRBOT)), XRBOT one resistor of 122.4 kohm |

### Figures at 1.60 V

Scratch runs of `benches/rxbench/vreg.py` of 7d5a910, one run per corner with the headers of a signoff run (tt 1.80 V, 27 C; ss 1.71 V, 125 C, res and cap high; ff 1.89 V, -40 C, res and cap low), on the cell of 7d5a910 and on that of eb17188. Each run of the new cell took 8.0 to 8.8 CPU seconds.

| Figure | tt | ss | ff | eb17188 tt / ss / ff |
| --- | --- | --- | --- | --- |
| `vreg_level_v` | 1.6001 | 1.5957 | 1.5941 | 1.5998 / 1.5955 / 1.5936 |
| `vreg_level_drift_pct` (max 0.3) | 0.204 | 0.202 | 0.207 | 0.226 / 0.226 / 0.226 |
| `vreg_current_ma` (max 0.3) | 0.211 | 0.233 | 0.197 | 0.207 / 0.221 / 0.222 |
| `vreg_psrr_1mhz_db` | 36.1 | 34.5 | 36.3 | 31.6 / 6.9 / 34.9 |
| `vreg_psrr_10mhz_db` | 44.4 | 31.0 | 41.6 | 17.0 / 2.1 / 8.5 |
| `vreg_psrr_min_db` (min 30) | 36.0 | 31.0 | 35.7 | 11.2 / 2.1 / 8.5 |
| `vreg_step_overshoots` | 1 | 1 | 1 | 4 / 1 / 5 |
| `vreg_step_peak_mv` (target 30) | 24.8 | 27.5 | 22.2 | 511 / 663 / 403 |
| `vreg_step_settle_ns` (target 20) | 11.5 | 14.3 | 9.5 | 588 / 484 / 688 |
| `vreg_small_step_mv` (target 3) | 2.28 | 2.46 | 2.06 | 44.5 / 51.3 / 38.4 |
| `vreg_start_us` | 1.18 | 1.50 | 0.91 | 1.16 / 1.64 / 0.67 |
| `vreg_start_worst_us` (-40, 27, 125 C) | 1.20 | 1.53 | 0.91 | 1.28 / 1.64 / 0.95 |

The step deck holds each load for 1 us. It steps 60 uA up and down on 0.1 mA, then 0.1 to 1.0 mA, then 60 uA up and down on 1.0 mA, then 1.0 to 0.1 mA, every edge in 1 ns. The large steps give the peak, settling and overshoots, and the four small ones give `vreg_small_step_mv`. The settling band is 3.2 mV, 0.2 % of the level. The first excursion peaks about 2 ns after the edge. The slow loop then overshoots, at ss by 4 mV after the step up and by 11 mV after the step down, and is back within the band by 14 ns. That is the one overshoot counted.

At 1.71 V, ss, -40 C and 2.0 mA the level is 1.5967 V. The lowest rejection lies at 10 MHz with 2.0 mA at ss, where the pass device works in triode with 110 mV across it and its gate must swing about 2.6 times the ripple. At tt and ff the lowest lies at 1.3 to 1.6 MHz and is alike at both loads, which points at the reference rather than the output stage.

The own current is checked at the corner's condition. Over the whole drift grid of the same runs it peaks at 125 C, 1.89 V and 0.1 mA, at 0.258 / 0.235 / 0.291 mA at tt / ss / ff, because XMC and the amplifier's tail rise with the core current. The cell of eb17188 peaked at 0.232 / 0.221 / 0.247 mA.

Off the corners' conditions, scratch step decks on the same cell (0.5 ns largest step, reltol 1e-4, the same 1 ns edges and 3.2 mV band, holds of 0.5 to 1 us) gave these peaks, settling times and small steps:

| Process, temperature | Peak, mV | Settling, ns | Small step, mV |
| --- | --- | --- | --- |
| ss, -40 C / 27 C | 22.4 / 24.6 | 11.3 / 12.8 | 2.07 / 2.22 |
| tt, -40 C / 125 C | 21.6 / 27.8 | 10.3 / 12.7 | 2.09 / 2.50 |
| ff, 27 C / 125 C | 24.9 / 30.5 | 10.4 / 15.7 | 2.28 / 3.03 |

At ff and 125 C the step misses both targets slightly. At light load there the pass gate sits at 1.43 V, so XMF keeps only 0.16 V across it, at the edge of saturation, and its output conductance is about seven times that at ss and 125 C. The runs of tt at -40 and 125 C and of ff at 27 C count two overshoots on one edge.

The ring bench's fit runs on the ring, bias and clock-buffer cells of eb17188 with this regulator (a scratch driver around `rxbench.ring`'s own code, seven codes a corner) gave `ring_settle_ppm` of 38.6 / 69.8 / 98.0 ppm at tt / ss / ff. At tt the same runs gave 4386 ppm with the cell of eb17188 and 112 ppm with an ideal 1.60 V source in its place, where the code of band 15 drifted by 112 ppm and the others by at most 31 ppm. At tt and at this resolution the regulated rail is no worse than the ideal one. The fit frequencies at tt on this regulator lie within 0.02 % of those on the ideal source and 0.4 to 0.9 % below those on the cell of eb17188, whose rail had not settled in the same windows.

The power-up deck of the blocks bench releases reset 32 ns after its 100 ns supply ramp and reads the rail there. At tt the rail of this cell stands at 1.14 V at the release and 1.18 V at the end of the run, and that of eb17188 at 0.03 V, so the power-up step stops with "no period after 1.32e-07 s swings" on both (scratch runs of `rxbench.powerup`'s own code). The reference filter alone (250 kohm, 1 pF) takes about 1.2 us to settle within 1 %. The power-up deck now holds reset for 2 us after the ramp and reads the rail's level before the release, which the datasheet states as a requirement on the lane's reset (section "Operating conditions"), and in the `.ci/run` of 622d80f the rail was up 0.74 to 1.23 us before the release at the three corners.

Not run: the blocks, ring and lane benches through `signoff sim`, the ring's fit runs on an ideal source at ss and ff, mismatch samples, the levels of 1.40 and 1.65 V on the new stage, and an open-loop gain with phase margins. Stability rests on the overshoot counts of the steps.

### Failures met on the way

These come from scratch cells between eb17188 and 7d5a910 at tt or ss, run with the scratch step deck above, with AC and operating-point decks like the bench's, or with the bench itself.

- **Mirror diode on the gate.** The first follower drove a 1:20 mirror as on the first stage, with XMF at 40 um and L = 0.15 um. At 0.27 mA of own current the step at tt peaked at -46 mV. The diode takes a share of every load change, and its conductance leaves a static dip until the slow loop catches up. Raising the ratio helped at every step up to a nominal 1:80 (-32 mV), and the diode is now gone.
- **Follower at L = 0.15 um.** The gate swings about 140 mV at tt for the step, and XMF's own output conductance needed the rail to stay 25 mV low to hold that swing until the slow loop moved amp. At L = 0.3 um the settling fell from 22 to 14 ns and the dip from -32 to -30 mV.
- **Follower alone at ss.** Without the slope path the step at ss peaked at -32 mV with 0.26 mA of own current, because the gate swings 280 mV there. XCK through XMK took it to -24 mV at the same current.
- **XMK on the bias line.** With XMK's gate on the bias line (0.79 V at ss), kick sat at 0.12 V and XMC left saturation, so its current fell by about a quarter. XMK's gate now has a node of its own about 0.4 V higher.
- **vk with no capacitor.** XMK's drain-gate capacitance coupled the gate swing into vk, and the step at ss peaked at -32 mV with one overshoot, against -24 mV with XMV (now XCV).
- **Pass device of 160 um.** The rejection at ss with 2.0 mA was 6.6 dB at 10 MHz, because the pass device worked deep in triode and its gate had to move 4.5 times the ripple. At 320 um it was 20 dB, and the faster slow loop below took it to 31 dB. The larger device raised the step at ss by under 1 mV.
- **Slow loop too fast.** With XCA at 0.4 to 0.65 pF the rejection at ss rose by 2 to 5 dB, but the slow loop overshot by up to 5 mV about 12 ns after the step up, and the settling reached 15 to 25 ns, with two overshoots on some edges. XCA is 1 pF and the output mirrors are 1:2 instead.
- **Own current when hot.** With XMC at 33 um and vk from a branch of its own, the own current reached 0.338 mA at ff, 125 C, 1.89 V and 0.1 mA, while the corner's condition showed 0.226 mA. vk now comes from XRV in the existing tail copy, XMC is 28 um and the amplifier's tail 5.9 um, which brings that point to 0.291 mA, the step at ss from 25.3 to 27.5 mV and the rejection at ss from 30.5 to 31.0 dB.
- **Divider at twice the resistance.** It saved 5 uA and raised the rejection at ss by 0.9 dB, but the pole at fb slowed the slow loop and the settling at ss reached 19.5 ns with two overshoots. The divider keeps 160 kohm, with XCFB across XRT.

A capacitor from vdd into kick, meant to make the gate follow the supply, was tried at 0.1 to 0.8 pF. It moved the rejection by under 1.3 dB either way, lowering it at 2.0 mA with the 160 um pass device, and it raised the step at ss by 1 to 2 mV, so it was not kept.
