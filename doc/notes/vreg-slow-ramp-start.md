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
