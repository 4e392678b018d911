# Ring fine range against temperature

## What failed

A second reading of the plan asked whether the fine range left after band selection covers the ring's
drift while the lane stays locked. It did not. We ran the ring with its lane clock load at the tt
process, band 8 and fine 49 (499.8 MHz at 27 °C and 1.8 V), at three temperatures and three supplies,
with a scratch driver around the ring bench that rebuilt the whole band table for each condition
(1644 CPU s, not committed).

| Temperature | 1.71 V | 1.80 V | 1.89 V |
|---|---|---|---|
| −40 °C | −9.67 % | −6.08 % | −2.85 % |
| 27 °C | −2.80 % | 0 | +2.57 % |
| 125 °C | +6.43 % | +8.48 % | +10.42 % |

From −40 to 125 °C at 1.8 V the fixed code moved by 15.5 %, about 940 ppm/°C, and ±5 % of supply moved
it by about ±2.7 %. At the lock point the fine range left −1.83 % below and +7.61 % above, and the
whole band spans 9.6 %. A lane locked at −40 °C (band 9, fine 72) had about 2.7 % of room against a
15.5 % rise, and one locked at 125 °C (band 6, fine 140) about 4.3 % against a 13.4 % fall. The room
figures assume that bands 6 and 9 drift as band 8 does.

## Cause

The band is chosen once, during training, and the fine DAC spans only about 1.5 band steps. The ring's
frequency at a fixed code rose with temperature by several times that span.

A DC sweep of temperature at band 8, fine 49 shows that most of the rise was in the control current,
not in the stages. With the bias cell fed from an ideal 20 µA, the current in the vp diode rose by
7.4 % from 27 to 125 °C and fell by 6.0 % at −40 °C. Every mirror on the path added about 1 % of that
rise, and the fine reference current (`XC4`) rose by 19.5 %, because `XC1` is a 1 µm copy of the 8 µm
band diode `XD3`. Over temperature the ring follows its control current with an exponent of 0.84 to
0.89, so at a fixed control current the stages alone run about 2.2 % faster at 125 °C and 0.7 % slower
at −40 °C. To hold the frequency, the control current must fall by about 2.5 % from 27 to 125 °C and
rise by about 0.8 % at −40 °C.

## Attempts

Each attempt ran on scratch copies of the cell outside the committed tree. A driver called the ring
bench's own table code (`rxbench.ring`, with the bias cell and the lane's clock load) under a tt header
equal to the one that `signoff sim` writes except for `.temp`. Every ngspice ran with one thread, and
at most two ran at a time. In the tables a "fixed code" figure is the table's frequency of one code
against its value at 27 °C. A lock row takes the code that the table picks for 500 MHz at one
temperature (the band whose middle code lies nearest, then the nearest fine code) and checks that
500 MHz stays inside that band's fine range at the other temperatures. Its margin is the distance
from 500 MHz to the nearer end of that range, at the worst temperature, in per cent of the frequency.

### 1. Falling temperature coefficient in the ring's reference

The ring's reference diode `XM0` now has a res_high_po (`XR0`, 1 µm by 6.5 µm, 2.49 kΩ with heads)
under its source, and it is 2.5 times as wide as the first band copy `XB0a`. The resistor lifts the
gate line by 49 mV at 27 °C, which the copies take as extra overdrive. Their own overdrive grows with
temperature as the mobility falls, so the same lift adds less current when hot. The gain of the first
copy is 0.99 at 27 °C, 1.07 at −40 °C and 0.92 at 125 °C. The bias cell, the band and fine DACs and
the stages are unchanged.

We swept 40 pairs of width and length with DC sweeps of temperature (about 1 CPU s each) and ran
eight of them on transients at −40, 27 and 125 °C (about 85 CPU s each). A res_xhigh_po, whose own
coefficient is −2470 ppm/°C, needed a smaller lift and left only 1.0 % from −40 to 125 °C, but the
design uses res_high_po only. With res_high_po (+514 ppm/°C) the lift must be larger, and the
correction then bends the wrong way (it is steeper at the cold end), so about 1.7 % is left. The
whole table was then rebuilt at four temperatures for the chosen pair (785 CPU s).

| Temperature | Band 8, fine 49, before | After | Fine range of band 8 around it, after |
|---|---|---|---|
| −40 °C | −6.08 % | +1.28 % | −1.62 % to +6.74 % |
| 27 °C | 0 (499.8 MHz) | 0 (498.5 MHz) | −1.84 % to +7.61 % |
| 65 °C | | +0.20 % | −1.94 % to +8.01 % |
| 125 °C | +8.48 % | +1.71 % | −2.05 % to +8.47 % |

High fine codes still drift more than low ones, because the fine reference keeps its own rise. The
lock rows therefore use the code that each temperature picks.

| Locked at | Code | Room at the lock | Fixed code at −40, 27, 65, 125 °C | Margin |
|---|---|---|---|---|
| −40 °C | band 7, fine 231 | −7.21 %, +0.70 % | 0, +0.32, +1.18, +3.31 % | 0.67 % |
| 27 °C | band 8, fine 57 | −2.13 %, +7.29 % | +1.24, 0, +0.22, +1.74 % | 0.66 % |
| 65 °C | band 7, fine 200 | −7.47 %, +1.99 % | −0.99, −0.80, 0, +2.04 % | 0.67 % |
| 125 °C | band 7, fine 152 | −6.11 %, +4.06 % | −2.59, −2.59, −1.90, 0 % | 0.68 % |

A lane locked anywhere in the range now keeps its band from −40 to 125 °C at 1.8 V, with at least
0.66 % (about 17 fine LSBs) to spare, where before it ran out by 6.7 to 12.8 %. The change stays in
`cells/ring.spice`. The CPU time of this attempt was about 1800 s for the search and the tables and
936 s for the tt run of `blocks`.

### 2. Wider fine DAC at the same LSB

We added two fine bits to the ring as it was before attempt 1, of 256 and 512 units of the same
device, with switches 2 and 4 µm wide, and left `XC4` alone so that the LSB stays. The table was built
with the bench's code set to ten fine bits, and the DC control current of all 1024 codes of band 8
was mapped through the fitted frequency. The runs at −40 and 125 °C left out the whole-lane load,
which moves the table by about 150 ppm (1092 CPU s in all).

| Figure | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| Band 8, fine 0 to 1023 (MHz) | 461.9 to 615.2 | 490.7 to 672.8 | 531.2 to 746.2 |
| Fine range of band 8 | 33.2 % | 37.1 % | 40.5 % |
| Step of one code, least and largest (ppm of fine 0) | 288, 338 | 305, 382 | 296, 423 |
| Control current of band 8, fine 0 to 1023 (µA) | 62.1 to 85.9 | 65.9 to 95.2 | 70.5 to 106.7 |
| `ring_low`, `ring_high` (MHz) | 278.8, 918.8 | 300.6, 986.2 | 332.5, 1061.7 |

Every code step is positive, so the DAC is monotonic, and the step stays inside 250 to 500 ppm. The
vp diode carries 44 % more at the top code than at fine 0, against 11 % with eight bits. The steps
shrink towards the top because the ring follows its current with an exponent below one, and the band
search still picks bands by their middle code.

| Locked at | Code | Margin at −40, 27, 125 °C |
|---|---|---|
| −40 °C | band 7, fine 469 | +13.6, +7.6, −0.4 % |
| 27 °C | band 5, fine 596 | +1.0, +12.6, +10.7 % |
| 125 °C | band 4, fine 447 | −4.5, +6.1, +16.2 % |

Ten bits at the same LSB cover the drift from a lock at 27 °C, but a lock at either end runs out at the
other by 0.4 % and 4.5 %. Band 5 would hold at every temperature, so ten bits would close the gap only
together with a band choice that leaves room on the side that the drift will need (below the lock when
trained cold, above it when trained hot), or with an eleventh bit. Using the wider DAC would take a
ten-bit fine code through `cdr`, `freq_acq`, `registers`, `rx_logic` and the rail checks on the fine
code, ten `ring_weight_hz` weights a band in the model and its fit, the two extra nets in
`cells/rx_lane.spice`, and a check of vp headroom at ss with the larger current. None of that was
changed.

### 3. Band change while locked

We ran the ring as it was before attempt 1, with its clock buffers at 27 °C, from band 8, fine 0
(490.64 MHz in `model/params_tt.txt`) to band 7, fine 163, the code that the same table puts nearest
to it (490.70 MHz). Every band and fine bit switched together with 50 ps edges at 60 ns, and back at
160 ns (51 CPU s).

| Figure | Band 8 to band 7 | Band 7 to band 8 |
|---|---|---|
| Frequency error once settled (ppm) | +77 | +0.6 |
| Largest period error in the first 20 ns | 12.8 % short | |
| Phase step, ring ahead of its old phase (UI) | 1.54 | 2.71 |

The new code settles 77 ppm from the old frequency, where the table expected 122 ppm, which is well
inside what the tracking gear absorbs. The hop itself is the problem. When all four band bits change
at once, vp dips by 28 mV and recovers within about 5 ns, and the mirror chain then settles with a
time constant of about 15 ns. The ring runs ahead by 1.5 to 2.7 UI over the next 40 ns, about three
word clocks. The tracking gear moves the phase by about
0.0125 UI a word (one LSB of about 390 ppm held for 32 UI), so the CDR would lose the bit and the
word alignment. A hitless band change would need the band current to move slowly, for example a
band DAC that steps by one unit with a filtered control node, and the logic to walk the fine code
against it. That is a change of the ring and the sequencer together and was not built.

## Fix

Attempt 1 is in `cells/ring.spice`. With it every row that `signoff sim signoff/lane.toml blocks`
measures is met at tt, ss and ff (one corner at a time, `-j 1`). Only `jitter_tolerance`, which is not
built yet, gives no value. The ring rows are listed below, with the "before" figures of the note "Ring
bench against the ring in the lane".

| Figure | tt | ss | ff |
|---|---|---|---|
| `ring_low_mhz` (at most 450), before and after | 300.6, 299.7 | 301.2, 298.3 | 318.2, 313.3 |
| `ring_high_mhz` (at least 550), before and after | 808.8, 806.8 | 778.4, 772.3 | 893.2, 880.6 |
| `ring_overlap_mhz` (at least 0), before and after | 11.85, 11.80 | 10.42, 10.49 | 10.90, 10.55 |
| Code nearest 500 MHz, after | band 8, fine 57 | band 8, fine 78 | band 6, fine 209 |
| `ring_fine_lsb_ppm`, after | 385.9 | 401.4 | 391.9 |
| `lock_time_us`, after | 37.6 | 37.7 | 37.0 |

The tt run took 936 CPU s and the ss and ff runs 1986 CPU s together.

After the corner runs we ran band 8, fine 49 again on short transients with the clock buffers alone
(about 65 CPU s each), at the ss and ff processes at 1.8 V and at the tt process at 1.71 and 1.89 V.
Figures are against 498.5 MHz at tt, 27 °C and 1.8 V, except the ss and ff rows, which are against
their own 27 °C value.

| Condition | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt, 1.71 V | −3.35 % | −3.36 % | −0.81 % |
| tt, 1.80 V | +1.28 % | 0 | +1.61 % |
| tt, 1.89 V | +5.39 % | +3.09 % | +3.94 % |
| ss, 1.80 V | +1.26 % | 0 | +0.83 % |
| ff, 1.80 V | +0.74 % | 0 | +0.79 % |

The correction holds at the ss and ff processes. It is tuned at 1.8 V, however, and the supply
coefficient grew from about ±2.7 % to +3.1 % and −3.4 % for ±5 %. That is several times the 0.66 %
margin, so a supply that moves by more than about 1 % after lock still runs the fine code out.

The following are still open:

- The lock rows were rebuilt at tt only. At ss and ff only the code above was run over temperature.
- The supply coefficient needs a supply-independent bias for the stages, or a band change while
  locked, which attempt 3 shows to need a slow band current.
- Matching `XC1` to `XD3` (both made of 1 µm units) brings the fine path's temperature coefficient
  within 0.5 % of the band path's in a DC sweep, but it widens the fine range by 22 %, so `XC4` would
  need a retrim. It was not taken in this round.
