# Regulator start-up on a slow supply ramp

## What failed

The power-up bench ramped vdd in 100 ns, and every other deck started the regulator from an
operating point, where the bandgap solves to its working state. With a board-like ramp the cell of
59a9521 did not start at cold. `vreg` alone, loaded by 1 mA and 2 pF, vdd ramped from 0 V with no
initial condition (`uic`), gave in scratch runs of the regulator bench of the next commit on
signoff's headers:

| Corner | Ramp | Rail 2 µs after the ramp |
|---|---|---|
| ff (1.89 V, −40 °C) | 1 ms | 1.067 V against 1.594 V |
| ff | 50 µs | 1.068 V |
| ss at −40 °C (1.71 V) | 1 ms | 0.847 V against 1.597 V |
| ss at −40 °C | 50 µs | 0.964 V |
| tt (1.8 V, 27 °C) | 1 ms | 1.034 V against 1.600 V |
| every corner | 100 ns | within 0.14 % |

The worst distance from the DC level 2 µs after the ramp (`vreg_ramp_error_pct`) was 43.5 / 47.0 /
33.4 % at tt / ss / ff. A sweep of the same deck over the three processes, −40 / 27 / 125 °C and
1.71 / 1.80 / 1.89 V found 16 of 27 conditions stalled after a 1 ms ramp, 4 µs after its end, every
one at −40 or 27 °C. On an ideal rail at the stalled level (1.067 V at ff, 0.845 V at ss −40 °C)
the ring with its bias and clock buffers does not oscillate, so the lane gets no clock.

## Cause

In the stalled state vbg, tapa, tapb, ema and emb sit together at about 0.64 V and the core carries
almost no current (0.00 µA at −40 °C, at most 0.18 µA at 27 °C, against 7 to 14 µA at work). The
bandgap amplifier's tail, the error amplifier's tail and XMC all copy the core current, so nothing
in the cell can leave that state, and `amp` sits at 0 V with the rail one XMF source-gate drop above
it. The start-up was an inverter on vbg (XMS1, XMS2), which let go of bggate as soon as vbg passed
an nfet threshold. At −40 °C that threshold lies below the 0.64 V at which the zero-current core
sits, so the start-up was off (`start` at 13 mV at ff) before the core had any current. A fast ramp
kicks the core out of that state before the start-up lets go, and a slow one follows it
quasi-statically.

## Fix

The start-up now lets go of bggate on the core's current. XMS4, one eighth of XMBP, copies the core
current into `sense`, and XMS5, a long nfet on the bias line of XRB, pulls 0.2 to 0.4 µA out of it.
While the core carries less than a quarter to an eighth of its working current, `sense` stays low,
the inverter XMS1 and XMS2 holds `start` high, and XMS3 pulls bggate down. At work XMS4 could pass
3.6 to 8.3 times XMS5's current (operating points of a copy with both devices repeated at a fixed
0.9 V drain, three processes, −40 / 27 / 125 °C, 1.71 / 1.80 / 1.89 V), so `sense` sits within
50 mV of vdd and the inverter draws nothing. The zero-current state is no longer a solution,
because a starved core keeps the start-up on. The bandgap, error amplifier and fast stage are as
they were.

The old inverter's gates on vbg had put about 20 fF from vbg to vdd, and removing them lowered the
least supply rejection at ss from 31.1 to 30.2 dB at 10 MHz. The supply fed onto vbg partly cancels
the pass path's own at 10 MHz, so a 43 fF MIM (XCS) now keeps that feed on purpose. Swept from 15
to 50 fF it traded ss against tt and ff, and 43 fF gives the largest least rejection over the three
corners.

## Runs

Scratch runs of the regulator bench of 5ed752d on signoff's headers, on this cell against that of
59a9521:

| Figure | tt | ss | ff | 59a9521 tt / ss / ff |
|---|---|---|---|---|
| `vreg_ramp_error_pct` (row `vreg_ramp_start`, max 1) | 0.021 | 0.194 | 0.001 | 43.5 / 47.0 / 33.4 |
| `vreg_psrr_min_db` (min 30) | 34.3 | 32.8 | 34.0 | 36.0 / 31.1 / 35.7 |
| `vreg_current_ma` (max 0.3) | 0.211 | 0.233 | 0.198 | 0.211 / 0.233 / 0.197 |
| `vreg_level_drift_pct` (max 0.3) | 0.204 | 0.202 | 0.207 | unchanged |
| `vreg_start_us` | 1.11 | 1.59 | 0.83 | 1.16 / 1.44 / 0.90 |

The worst 100 ns case is ss at 125 °C, 0.19 % from the DC level 2 µs after the ramp. The step
response is unchanged. A sweep of the bench's ramp deck over the three processes, −40 / 27 / 125 °C,
1.71 / 1.80 / 1.89 V and ramps of 100 ns, 1 µs, 10 µs, 50 µs, 200 µs, 1 ms and 5 ms (189 runs) left
every rail at its working level 2 µs after the ramp, the core at 7.1 to 14.2 µA.

With the ring, its bias and clock buffers as the load (the power-up deck of the blocks bench with its
ramp set to 1 ms or 50 µs and its largest step to 20 ns, a scratch copy), the ring swung fully
3.05 / 2.96 / 2.92 ns after the release at ff −40 °C, ss −40 °C and tt 27 °C after a 1 ms ramp, and
2.96 ns at ss −40 °C after a 50 µs ramp, with the rail up 144 / 63 / 117 µs and 4.6 µs before the
release. Each 1 ms run took about 42 CPU seconds. These runs are not part of CI, whose power-up deck
keeps its 100 ns ramp.

In the `.ci/run` of 8c60182 the `blocks` bench gave the same at every corner: `vreg_ramp_error_pct`
0.021 / 0.194 / 0.001 %, `vreg_psrr_min_db` 34.3 / 32.8 / 34.0 dB and `vreg_current_ma` 0.211 /
0.233 / 0.198 mA at tt / ss / ff.
