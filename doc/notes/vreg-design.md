# Ring supply regulator

The regulator `vreg` (`cells/vreg.spice`) makes the ring's rail from vdd. It holds a design centre of 1.50 V within the drift row at every process, draws under 0.25 mA of its own and starts from a supply ramp with no initial condition. Its supply rejection is 27 to 35 dB at 1 MHz but only 15 to 23 dB at 10 MHz, so row `vreg_psrr` (30 dB from DC to 10 MHz) is not met. The ring is not moved onto the rail yet.

## Design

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

## Other levels

The same runs with XRT at 25.81 and 64.23 um (scratch copies of the cell):

| Level | Process | Level, V | Drift, % | Own current, mA | Rejection min, dB |
| --- | --- | --- | --- | --- | --- |
| 1.40 V | tt / ss / ff | 1.3995 / 1.3957 / 1.3943 | 0.223 / 0.222 / 0.224 | 0.220 / 0.211 / 0.234 | 19.4 / 15.6 / 23.3 |
| 1.65 V | tt / ss / ff | 1.6494 / 1.6449 / 1.6431 | 0.236 / 0.236 / 0.235 | 0.238 / 0.338 / 0.248 | 8.7 / 1.7 / 21.6 |

At 1.65 V and ss the pass device has 60 mV across it and works in triode. The mirror loses its ratio, so the own current passes 0.3 mA, and the rejection falls to 1.7 dB. At 1.40 and 1.50 V the drift and current rows hold, with the same rejection miss. No level between 1.50 and 1.65 V was run.

## Failures met on the way

- **Miller cap of the wrong sign.** The first loop had its Miller cap from out to the amplifier output. Through the nfet sink and the pfet mirror the stage to out does not invert, so the cap closed a positive loop and the rail fell through zero in the first transient, although the AC response looked plausible. The cap now lands on the amplifier's nfet mirror, which inverts it.
- **Bandgap compensation on vbg.** A cap from the bandgap's drive gate to vbg carried the supply onto vbg above 1 MHz (-2 dB at 3 MHz), and the output's rejection peaked at 10.5 dB near 450 kHz at every load. The cap now goes from that gate to vdd, which the gate follows anyway.
- **Offset that moved with temperature.** With the bandgap amplifier's tail on the bias resistor, its systematic offset grew from 0.07 to 0.5 mV over -40 to 125 C, and the core multiplies it by about ten. The tail copies the core current now, and the offset is 0.05 to 0.09 mV.
- **Offset that moved with vdd.** A five-transistor error amplifier left about 5 mV of line regulation at 0.3 mA, because its output is set by the nfet sink's gate while its mirror follows vdd. The symmetrical OTA with both branches cascoded removed it.
- **Small PNP at ff.** With `sky130_fd_pr__pnp_05v5_W0p68L0p68` the reference rose 5.5 mV from 81 to 125 C at ff, and the drift came to 0.37 %. The larger PNP bows by about 4.3 mV with the same shape at all three processes.
- **Ringing.** With 1 pF on the amplifier output the load step rang at about 40 MHz for more than four overshoots, because the inner compensation loop was too fast for the nfet mirror's pole. Doubling that cap ended it.

## Supply rejection, not met

Row `vreg_psrr` asks for 30 dB from DC to 10 MHz. The cell gives 14.5 to 22.8 dB, with its minimum at 10 MHz.

The cause is the loop bandwidth. Above the loop's 3 to 9 MHz crossover, the rail is held only by the 24 pF and by the inner Miller loop. That inner loop must stay below the mirror poles, so it cannot hold the rail much better. At 2.5 mA the pass device's output conductance dominated. Before the drain cascode on the diode, 2.5 mA as a sink gave 12.2 / 6.1 / 14.4 dB at 10 MHz at tt / ss / ff, and with it 23.1 / 14.5 / 43.8 dB. At 0.3 mA the cascode changed little (18.8 against 19.0 dB at tt), and what is left is the loop's gain at 10 MHz. Moving XMX's gate from 0.32 to 0.45 of out moved the 2.5 mA rejection at tt from 27 dB to -2 dB at 10 MHz, so the tap is set at 0.36 of out as a compromise between tt and ss.

Not tried yet: a faster inner loop with a smaller pass gate (shorter L, which raises the output conductance again), a larger share of the 30 pF on out, and a feed-forward of the supply into the mirror. These are the next steps.
