# Searching the slicer trim during offset calibration

## Trim code

The trim code t[6:0] is two's complement, from -64 to +63, with t6 the sign bit. The slicer decides qp = 1 when v(inp) - v(inn) > Vos + code × step, where Vos is the slicer's own offset. A positive code raises the threshold, so more positive input is needed for qp = 1. Code 0 adds no trim.

| Figure (schematic, input common mode 1.2 V) | tt | ss | ff |
|---|---|---|---|
| Step near code 0 (mV) | 2.22 | 2.37 | 2.32 |
| Threshold at code +63 (mV) | 131.0 | 141.5 | 136.2 |
| Threshold at code -64 (mV) | -133.3 | -143.3 | -138.6 |

The trim gates are referenced to the input common mode, so the gain changes little over the CTLE output range. At ss and ff with the common mode at 1.1 and 1.35 V, the step was 1.93 to 2.56 mV and the range stayed beyond ±128 mV.

## Search

We search the code by successive approximation with the inputs muted, so that the differential input is close to zero. It is simplest on the offset-binary form u = code + 64 (0 to 127), which is t[6:0] with t6 inverted.

1. Start with u = 0 and take the bits of u from bit 6 down to bit 0.
2. Set the bit under test and apply the code.
3. Wait for the trim gates to settle, then take 32 decisions and vote.
4. A majority of qp = 1 means that the threshold is still below the input, so the code is too low and the bit is kept. Otherwise the bit is cleared.
5. After bit 0, apply u with t6 = not u6.

The search leaves the threshold within one step of the input. It fails when the result is u = 0 or u = 127, since then the offset lies outside the trim range.

## Settling

The trim gates settle through 30 kΩ into 200 fF (about 6 ns), behind the common-mode node at about 50 kΩ and 200 fF (10 ns), so a change of the sign bit (about 0.4 V between the gates) needs about 60 ns to come within a quarter step (an estimate from these values, not simulated). Three word clocks (48 ns) after each code change are enough for the lower bits, and we wait four after the first step. The eight slicers have their own DACs and can be searched in parallel.

## Vote and noise

The input-referred noise is estimated at 0.6 to 0.8 mV rms (a hand estimate, not simulated), well under one step, so a 32-sample majority decides reliably except within a fraction of a step of the threshold, where either choice leaves the final code within one step. The estimate takes the thermal noise of the input pair integrated over the time that dp and dn take to fall by a threshold voltage (about 35 ps at tt, gm about 1.3 mS), plus the trim pair at 0.4 of that gain.

## Residual data

Any data that leaks through the mute adds to the vote. A residual of 2 mV is below one step, but a larger one decides the vote whenever the true offset lies inside it.
