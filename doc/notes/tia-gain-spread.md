# TIA gain spread and bandwidth

## What failed

The first TIA was a pseudo-differential lvt pair with resistor loads only. Its input common mode
settled at 0.53 to 0.57 V, which is about the threshold of nfet_01v8_lvt at L = 0.15 µm (0.55 to 0.6 V
at tt in these models). The pair therefore runs near weak inversion, where gm follows the pair current
over kT/q. The pair current came from vdd less the drain level over RD, so at ss (1.71 V, 125 °C) it
fell 27 % while gm/Id fell another 25 %. A0 ran from 2.6 dB at ss to 8.5 dB at ff, and Zin from 67 Ω to
31 Ω, which left 13.5 dB and 12.8 dB of return loss.

## Cause

Source degeneration would fix the gain, but every 10 mV on a source resistor has to come out of a gate
drive that is already at threshold. With gm·Rs = 2 the pair would need about 1.5 mm of width for the
bandwidth, so degeneration was not usable at this common mode.

## Fix

Most of the pair current (about 0.4 mA a side) is now injected by PMOS sources mirrored from ibias, and
the 3 kΩ loads carry the rest. The drains are shunted by 490 Ω, which sets the differential gain. A0
then spans 3.5 to 5.4 dB across ss, tt and ff, and the resistor corner moves RF with it.

The PMOS drains add capacitance at the drains, which is the dominant pole. A(s) has real poles with
its −3 dB point at 2.7 GHz at tt and 2.2 GHz at ss. An Rc1–Cc1 bridge was tried from each drain to the
same-side follower, from each drain to the opposite follower and from each pad to the opposite
follower (ideal R and C, 200 to 500 Ω, 30 to 150 fF). None of them raised the bandwidth or the return
loss at ss, because with the pair ahead of the follower the bridge only loads the drain node. The cell
was committed without it.

## Rc1–Cc1 network, second attempt

The open loop of "Techniques for Simultaneous Optimization of Transimpedance Gain and Bandwidth ..."
(Babar, McGill, 2023, sections 4.1 and 4.2) has a complex pole pair and a zero near 1/(Cin·RF). A
half-circuit nodal model of the pair, the follower (with its Cgs) and RF was searched over every
placement of one capacitor with an optional series gate resistor, and of one series Rc–Cc branch,
same side and cross-coupled, between pad, drain, follower gate and follower output. Only one placement
makes the dominant poles complex: Rc1 in series into the follower gate with Cc1 from the drain to the
same-side follower output. Cc1 then feeds a delayed copy of the drain back through the follower, which
acts as a negative conductance at the drain.

In ngspice the network did not help. The follower gate carries far more capacitance than the model
assumed, so Rc1 alone adds a real pole, and A(s) fell from 2.7 GHz to 2.1 GHz at Rc1 = 700 Ω. Cc1
(72 to 290 fF) does split the pair (η from 0.2 to 0.75), but η is set by Cc1 rather than by Rc1, and
the extra phase lag of A at 1 GHz makes Zin inductive. The best variant (Rc1 = 360 Ω, Cc1 = 72 fF, PMOS sources feeding the
gate so that Rc1 also lifts the gate 0.15 V above the drain) gave a drain common mode of 1.19 to 1.22 V
but 14.4 / 10.6 / 15.5 dB of return loss at tt / ss / ff and A(1 GHz) 1.2 dB under A0 at ss. The cell
was left without the network.

The zero is the missing part. A zero near 1/(Cin·RF) needs a feedforward current comparable to gm1
(a capacitor of about gm1/ωz = 0.5 pF around the pair) or an inductive drain load. RF itself feeds the
pad forward into the follower output with the opposite sign, which adds a right-half-plane zero
near 10 GHz. The bench now fits a rational function (two zeros, three poles) to the pad-to-follower
response up to 10 GHz and prints the slowest pole, its η, the lowest real left-half-plane zero and
the lowest right-half-plane zero.

## Rc1–Cc1 network in the cell

The cell now carries the network of the second attempt (Rc1 from each drain into its follower gate,
Cc1 from the drain to the same-side follower output, PMOS sources on the gate). Its loss of bandwidth
came from the gate node, where Rc1 drives the PMOS drains and the follower Cgd. A half-circuit model with
device capacitances per µm from the tt operating point matched the ngspice |A| of that variant within
2 % up to 3 GHz, and it was used to pick the sizes below. The model underestimates η, so Cc1 was set in
ngspice.

- The input pair went from 200 µm to 150 µm and from 0.6 mA to 0.68 mA a side, so gm1 rose to 12.8 mS
  while the pad and drain load fell. The pad common mode rose from 0.57 V to 0.59 V.
- The PMOS sources went from 100/0.25 µm to 70/0.15 µm (0.32 mA). At L = 0.15 µm they give less current
  than the mirror ratio, because their vds is 0.4 V against about 0.9 V in the diode.
- RD went from 3 kΩ to 1.5 kΩ to carry the rest of the pair current, RSH is 660 Ω and Rc1 is 450 Ω,
  which lifts the gate 0.15 V above the drain.
- The follower went from 220 µm to 160 µm at the same 4.5 mA.
- Cc1 is 98 fF. RF was trimmed from 125 Ω to 118 Ω to bring Zin at ss down to 54 Ω at DC.

Thirteen bench runs (two decks each) and one resistor deck were run in all. The figures below are
those of the cell at that point. The drain tap and the narrower XM7P current of the design note
"TIA drain level in a long run" came later and moved them.

| Figure | tt | ss | ff |
|---|---|---|---|
| Return loss (dB) | 15.7 | 12.3 | 15.6 |
| Zin at DC (Ω, each side) | 44.3 | 54.2 | 36.6 |
| A0 (dB) | 4.45 | 3.71 | 4.94 |
| A(1 GHz) − A0 (dB) | −0.54 | −0.76 | −0.31 |
| A(s) −3 dB (GHz) | 2.52 | 2.12 | 3.36 |
| Slowest pole (GHz), η | 3.04, 0.48 | 2.32, 0.56 | 4.50, 0.45 |
| Fitted LHP zero (GHz) | 9.9 | 21 | 8.5 |
| Fitted RHP zero (GHz) | 6.5 | 4.9 | 9.6 |
| TIA peaking at 1 GHz (dB) | −0.47 | −0.71 | −0.26 |
| Drain common mode (V) | 1.27 | 1.23 | 1.24 |
| Input common mode (V) | 0.589 | 0.589 | 0.584 |
| Supply current (mA) | 10.4 | 10.4 | 10.6 |
| Follower sink vds − vdsat, long run (mV) | 187 | 108 | 242 |

The poles are complex at every corner, but the zero does not land near 1/(Cin·RF), which is 4.8 GHz
with Cin = 200 fF plus the pair (about 0.28 pF). The fitted zero lies at 8.5 to 21 GHz, and at ss it is
beyond the 10 GHz fit band, so it is not a reliable figure there. RF therefore still shapes the closed
loop, and the return loss at ss comes from the rise of Zin to 69 Ω at 1 GHz as A(s) rolls off.

## Still open

- The slowest pole at ss has a natural frequency of 2.32 GHz, short of the 2.5 GHz target.
- A0 at ss is 1.49, just under the 1.5 floor (1.53 before the drain tap), and the return loss at ss
  has 0.3 dB of margin on 12 dB.
- In a long run at ss the PMOS source on the high gate had only 22 mV of vds − vdsat (67 mV since
  the design note "TIA drain level in a long run").
- The pseudo-differential pair compresses in a long run, so the pad swing is 0.39 to 0.45 Vppd.
- The tt input common mode is now 0.59 V, so VTT becomes 0.79 V. The TIA bench uses that value, but the
  shared bench levels still hold 0.76 V.
