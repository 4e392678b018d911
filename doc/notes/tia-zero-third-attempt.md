# TIA zero, third attempt

## What failed

The open loop of "Techniques for Simultaneous Optimization of Transimpedance Gain and Bandwidth ..."
(Babar, McGill, 2023, section 4.2) has a complex pole pair and a zero at 1/(Cin·RF), which is about
4.8 GHz for our pad. Our Rc1–Cc1 network gives the pair, but the zero that the TIA bench fits lies at
9 to 23 GHz, and the slowest pole at ss was 2.33 GHz against the 2.5 GHz target. This third attempt
tried values first and then the bridge of the thesis across the input pair. The zero still cannot be
placed usefully, and the cell keeps its topology with a shorter Rc1.

## Cause

In the thesis the zero of A(s) is at −1/α with

    α = Cc1·(Rc1 − 1/Gm1)                                   (eq. 4.16)

The 1/Gm1 term shows that the bridge spans the gain stage. The zero is where the bridge current from
the stage's input to its output cancels the stage's own current, so it falls with Rc1 and with Cc1.

Our network spans the follower instead. Rc1 runs from the drain into the follower gate and Cc1 from the
drain to the follower output, and nothing bypasses the pair, so

    A(s) = −gm1·Zd(s)·H2(s)

where Zd is the drain impedance and H2 the drain-to-output transfer. Summing currents at the follower
output, with the gate node loaded by Cg to ground and the follower's Cgs neglected, gives the zeros of
H2 from

    Rc1·Cg·Cc1·s² + Cc1·s + gm2 = 0,   |s| = sqrt(gm2 / (Rc1·Cg·Cc1)),   Re(s) = −1 / (2·Rc1·Cg)

At the tt operating point gm2 is 46 mS and the follower's Cgg is 120 fF (ngspice `show` at the
operating point of the bench deck). With only that Cgg as Cg, Rc1 = 327 Ω and Cc1 = 98 fF, the pair
sits near 17 GHz with little damping, and the rest of the gate load brings it somewhat lower. The
fitted real zero at 9 to 23 GHz is most likely this pair, seen through a fit that stops at 10 GHz. To
bring it to 4.8 GHz, Rc1·Cc1 must grow about 13 times, and both a longer Rc1 and a larger Cc1 pull the
slowest pole down (tables below). Neither Rc1 nor Cc1 can therefore set the zero, and Zd has
no zero of its own without a feedforward path around the pair.

## What was tried

The sweeps ran `rxbench.tia.run` (the `blocks` bench's TIA part) on copies of the cell with the listed
values, at the corner headers that `signoff sim signoff/tia.toml tia_ac --corner X` writes, through a
driver in an uncommitted scratch folder. Rc1 is res_high_po 2 µm wide and Cc1 a square cap_mim_m3_1.

Rc1 and Cc1 were swept over 42 pairs at each corner (Rc1 length 0.8 to 5.5 µm, Cc1 side 4 to 12 µm)
and 9 more near the chosen values. At ss:

| Rc1 (Ω), Cc1 (fF) | Return loss (dB) | Slowest pole (GHz), η | Fitted LHP zero (GHz) | A(1 GHz) − A0 (dB) |
|---|---|---|---|---|
| 450, 98 (cell before) | 12.29 | 2.33, 0.54 | 23 | −0.80 |
| 450, 200 | 11.32 | 1.98, 0.73 | 16 | −0.77 |
| 834, 98 | 10.00 | 1.87, 0.54 | 34 | −1.59 |
| 834, 144 | 9.53 | 1.74, 0.64 | 15 | −1.61 |
| 327, 98 (cell now) | 13.36 | 2.60, 0.48 | 23 | −0.72 |
| 294, 98 | 13.67 | 2.69, 0.46 | 25 | −0.70 |

Over the whole grid the fitted zero never came below 9 GHz at any corner, and with Cc1 under 100 fF
the fit often found no real left-half-plane zero at all. At Rc1 = 294 Ω the poles turn real at ff,
so 327 Ω is the shortest length tried that keeps them complex at every corner.

The bridge of the thesis was then tried across the pair, from each pad through a series Rb–Cb to the
same-side drain, 18 values at each corner (Rb 0.36 to 2.9 kΩ, Cb 18 to 128 fF). It does move the
zero. With Rb = 2.28 kΩ and Cb = 32 fF on the cell before:

| Figure | tt | ss | ff |
|---|---|---|---|
| Fitted LHP zero (GHz) | 4.8 | 5.7 | 4.8 |
| Slowest pole (GHz), η | 2.12, 0 | 1.83, 0 | 2.68, 0 |
| A(1 GHz) − A0 (dB) | −0.85 | −1.24 | −0.51 |
| Return loss (dB) | 16.30 | 12.31 | 16.14 |
| Closed-loop bandwidth shift for RF ± 20 %, worse step (%) | 6.6 | 6.3 | 7.1 |

The bridge loads the drain, which is the dominant node, so its zero comes with a new real pole at 1.8
to 2.7 GHz. The complex pair is lost, A(1 GHz) falls outside 1 dB of A0 at ss and the return loss does
not move. The closed-loop bandwidth is as sensitive to RF as without the bridge (6.2 to 7.0 %), so the
decoupling of the thesis is not obtained either. Larger Cb pulled the zero to 2 GHz and the pole below
1 GHz. The bridge was left out.

## Result

The zero stays where the follower network puts it. Rc1 went from 450 Ω (l = 1.58 µm) to 327 Ω
(l = 0.8 µm), which changes the length of XRC1P and XRC1N and nothing else in the device list. The slowest pole at ss now
meets the 2.5 GHz target, A0 at ss reaches 1.50 and the return loss at ss gains 1.1 dB for the layout.
The gate now sits 0.06 to 0.13 V above the drain at rest over the corners (0.17 V on one side in a
long run at ss, from an `op` of the bench decks), so the drain common mode rises by 29 mV at tt and
44 mV at ss (to 1.32 and 1.30 V) and the tap common mode by 35 mV at ss.

The tt and ff columns come from `signoff sim signoff/lane.toml blocks --corner tt` and `--corner ff`.
The ss column comes from `signoff sim signoff/lane.toml lane --corner ss`, which runs the same block
benches first.

| Figure | tt | ss | ff |
|---|---|---|---|
| Return loss (dB) | 17.28 | 13.36 | 15.68 |
| Slowest pole (GHz), η | 3.43, 0.37 | 2.60, 0.48 | 5.31, 0.22 |
| Fitted LHP zero (GHz) | 10.8 | 22.6 | 9.7 |
| A0 (dB) | 4.24 | 3.53 | 5.18 |
| A(1 GHz) − A0 (dB) | −0.50 | −0.71 | −0.31 |
| Closed-loop transimpedance at DC (Ω, differential) | 174.8 | 198.8 | 152.8 |
| Closed-loop bandwidth (GHz) | 5.25 | 4.24 | 6.86 |
| Transimpedance shift for RF + 20 % / − 20 % (%) | +17.0 / −17.0 | +16.9 / −16.9 | +17.4 / −17.4 |
| Bandwidth shift for RF + 20 % / − 20 % (%) | −5.3 / +6.3 | −5.1 / +6.0 | −5.7 / +6.8 |
| Front-end peaking at the least and greatest code (dB) | 1.27, 20.85 | 1.82, 21.92 | 0.76, 19.31 |
| Front-end DC gain (dB) | −0.43 | 0.21 | 0.88 |
| Least vds − vdsat, TIA and CTLE1, 31-bit run (mV) | 161 | 25 | 184 |

The lane at ss (same command) decided all 128 compared bits correctly, with an eye of 229 mVppd and
0.90 UI at the slicer input, 226 mVppd where the data clocks sample, and 9.5 % and 0.3 % between model
and transistors on eye height and width. The run of 9ee681e that the README recorded then gave 246 mVppd,
0.90 UI and 239 mVppd there. The lane was not run at tt or ff after the change. The typical model
parameters were refitted from the tt blocks run (the CTLE codes on the model moved from 6, 0 to 5, 1),
and `signoff sim signoff/lane.toml logic` then passed 18 of 18 cases with no failed check.

Before the change the TIA bench gave 16.13, 12.29 and 15.89 dB of return loss and a slowest pole of
3.04, 2.33 and 4.43 GHz at tt, ss and ff. The least margin at ss was 14 mV on XM7P in the run of
9ee681e that the README recorded then, and it is now 25 mV.

The planted fault `tia_rf_doubled` now gives 10.15, 7.32 and 14.99 dB of return loss at tt, ss and ff
on the TIA bench (9.69 and 6.95 dB at tt and ss before), so `return_loss` still fails under it, at ss
alone.

The transimpedance moves by 17 % rather than 20 % for a 20 % step of RF, most likely because the follower's output
resistance adds to RF in the input impedance. The RF step scales the body length of each resistor that
joins fop to inp and fon to inn, chosen from the kit's resistance at 49 lengths in one operating point,
because the poly heads carry about half of RF.

## On the extracted layout

With the TIA drawn, the follower gates carry about 28 fF of wiring and strip capacitance each, which
the schematic did not have. The blocks bench at tt on the extraction with Rc1 = 327 Ω then fitted two
real poles (η = 0), so the complex pair was lost at tt and ff. Rc1 was swept again on the extraction,
each length drawn, extracted with `signoff extract signoff/tia.toml tia` and measured by the blocks
bench's TIA code at the three corner headers, through a driver in an uncommitted scratch folder:

| Rc1 length (µm) | Return loss tt / ss / ff (dB) | Slowest pole (GHz), η at tt | at ss | at ff |
|---|---|---|---|---|
| 0.8 | 16.5 / 12.8 / 15.4 | 3.47, 0 | 3.21, 0.30 | 4.43, 0 |
| 1.0 | 16.2 / 12.5 / 15.4 | 4.02, 0 | 2.93, 0.34 | 4.78, 0.12 |
| 1.2 | 15.9 / 12.2 / 15.5 | 3.62, 0.25 | 2.76, 0.37 | 4.56, 0.19 |
| 1.4 | 15.6 / 11.9 / 15.5 | 3.41, 0.28 | 2.63, 0.39 | 4.38, 0.23 |
| 1.58 | 15.3 / 11.7 / 15.5 | 3.27, 0.30 | 2.53, 0.41 | 4.24, 0.25 |
| 2.0 | 14.8 / 11.2 / 15.6 | 3.03, 0.33 | 2.35, 0.43 | 3.98, 0.28 |

Rc1 is now 1.2 µm long (about 390 Ω with its heads), the shortest length that keeps the pair complex
at every corner on the extraction. The slowest pole at ss stays above 2.5 GHz, and the return loss at
ss keeps 2.2 dB of margin. The fitted zero on the extraction lies at 9.2, 7.6 and 13.9 GHz, and the
RF ± 20 % steps move the closed-loop bandwidth by 6.4, 6.2 and 6.9 % and the transimpedance by 17.0,
16.9 and 17.4 % at tt, ss and ff. The tables above, taken on the schematic, are kept as the record of
the attempt.
