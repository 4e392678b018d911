# Searching the slicer trim during offset calibration

## Trim code

The trim code t[7:0] is two's complement, from -128 to +127, with t7 the sign bit. The slicer decides qp = 1 when v(inp) - v(inn) > Vos + T(code), where Vos is the slicer's own offset and T rises with the code, close to code × step. A positive code raises the threshold, so more positive input is needed for qp = 1. Code 0 adds no trim.

| Corner, input common mode | Offset | Step near code 0 | End step | Threshold at +127 | Threshold at -128 | 10 mV resolved in |
|---|---|---|---|---|---|---|
| tt, 1.03 V | 0.05 mV | 1.81 mV | 2.05 mV | 228.6 mV | -230.8 mV | 214 ps |
| tt, 1.2 V | 0.21 mV | 2.21 mV | 1.88 mV | 251.8 mV | -253.8 mV | 203 ps |
| tt, 1.4 V | 0.27 mV | 2.40 mV | 1.84 mV | 267.7 mV | -269.6 mV | 204 ps |
| ss, 1.03 V | 0.13 mV | 2.22 mV | 2.86 mV | 297.0 mV | -300.0 mV | 289 ps |
| ss, 1.2 V | 0.16 mV | 2.57 mV | 2.61 mV | 311.2 mV | -314.0 mV | 272 ps |
| ss, 1.4 V | 0.21 mV | 2.79 mV | 1.75 mV | 303.1 mV | -305.1 mV | 275 ps |
| ff, 1.03 V | -0.05 mV | 1.91 mV | 1.75 mV | 224.3 mV | -226.1 mV | 162 ps |
| ff, 1.2 V | 0.23 mV | 2.24 mV | 1.62 mV | 248.7 mV | -250.5 mV | 155 ps |
| ff, 1.4 V | 0.26 mV | 2.28 mV | 1.58 mV | 253.2 mV | -254.9 mV | 155 ps |

These are schematic figures without mismatch, made by the slicer measurements of the `blocks` bench run on their own at each corner.

The step near code 0 is the mean over codes -4 to +4, and the end step is the larger of the last step at either end of the range. Because the trim gates are referenced to the input common mode, the step moves by about a third between 1.03 and 1.4 V instead of by a factor of two. At 1.03 V the threshold grows a little faster than the code at tt and ss, so the largest step sits at the ends of the range there. Elsewhere it grows a little slower.

## Search

We search the code by successive approximation with the inputs muted, so that the differential input is close to zero. It is simplest on the offset-binary form u = code + 128 (0 to 255), which is t[7:0] with t7 inverted.

1. Start with u = 0 and take the bits of u from bit 7 down to bit 0.
2. Set the bit under test and apply the code.
3. Wait for the trim gates to settle, then take 32 decisions and vote.
4. A majority of qp = 1 means that the threshold is still below the input, so the code is too low and the bit is kept. Otherwise the bit is cleared.
5. After bit 0, apply u with t7 = not u7.

The search leaves the threshold within one step of the input. It fails when the result is u = 0 or u = 255, since then the offset lies outside the trim range.

## Settling

The trim gates settle through about 10 kΩ into 200 fF (about 2 ns). The largest change in a search, the sign bit with the lower bits unchanged, moves 128 units from one gate to the other, about 0.26 V between the gates, and leaves the sensed common mode where it was, because the total sink current does not change. Coming within a quarter step then takes about 6 time constants, some 13 ns (an estimate from these values, not simulated), so a wait of three word clocks (48 ns) after each code change is enough for every bit.

## Vote and noise

The input-referred noise of the seven-bit slicer was computed at 0.6 to 0.8 mV rms from the thermal noise of the input pair integrated over the time that dp and dn take to fall by a threshold voltage (about 35 ps at tt), plus the trim pair at 0.4 of that gain. The trim pair now has about the gain of the input pair and takes a larger share of the tail current, which scales that estimate to roughly 0.9 to 1.4 mV rms. This is a calculation, not a simulation, and it may exceed the 1 mV target. A 32-sample majority still decides reliably except within a fraction of a step of the threshold, where either choice leaves the final code within one step.

## Residual data

Any data that leaks through the mute adds to the vote. A residual of 2 mV is below one step, but a larger one decides the vote whenever the true offset lies inside it.
