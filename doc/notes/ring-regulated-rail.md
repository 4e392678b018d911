# Ring fine range against supply and temperature drift

## What failed

A locked lane never changes band, so the fine range left around its code must hold whatever the ring
drifts by while it stays locked. The blocks bench now measures this as `fine_margin_drift_pct`
(`rxbench.ring.drift`). It builds the ring's table on its clock buffers at nine points, vdd 1.71,
1.80 and 1.89 V by −40, 27 and 125 °C, at the corner's process. At each point the code that the band
search would pick for 500 MHz ±300 ppm is taken as a lock, and the figure is the least distance from
500 MHz to the ends of that band's fine range at every other point, in per cent of the frequency.

Run on the cells of b22ce71, with the ring on vdd, the figure was −5.14 % at tt. The code nearest
500 MHz moved from −4.1 % to +5.0 % over the grid, 3.55 % of it with supply and 2.39 % with
temperature. These and the figures below come from scratch drivers around the bench's own code, run
on the cells named in each step, with the corner headers of a `signoff sim` run and one thread an
ngspice run.

## Cause and attempts

1. **Supply through the bias cell.** With the ring alone on an ideal 1.8 V rail and the bias cell
   still on vdd, the figure was −2.29 % and the supply share still 1.43 %. The ring's 20 µA came from
   a pfet of the bias cell on vdd into an nfet diode on the ring, so the output conductance of that
   pfet and of the nfet below the bias cell's root moved the reference with vdd. The bias cell's
   ring output is now an nfet sink (`XMR`, 1:1 of the input diode) that pulls its current from a pfet
   diode on the ring's own rail (`XP0`, copied 1:1 by `XP1` into `XM0`). On an ideal rail the supply
   share fell to 0.23 %.
2. **Temperature on a lower rail.** On ideal rails of 1.6 and 1.5 V, with the compensation tuned on
   1.8 V, the figure was −3.57 % and −12.9 % at tt and the temperature share 5.0 % and 7.8 %. At a
   fixed control current the stages run faster hot, and more so on a lower rail, where they are
   nearer their threshold. Fits of frequency against control current at four temperatures on an
   ideal 1.6 V rail gave the control current that would hold 500 MHz:

   | Process | −40 °C | 65 °C | 125 °C |
   |---|---|---|---|
   | tt | +1.98 % | −1.13 % | −3.38 % |
   | ss | +3.62 % | −1.64 % | −4.01 % |
   | ff | +0.57 % | +0.54 % | −0.79 % |

   DC sweeps of temperature over about 20 pairs of `XR0` length and `XM0` width put the lift at
   `XR0` l = 10.5 µm (about 72 mV) on an `XM0` of 48 µm, which gives +2.65 / −1.14 / −2.57 % at tt.
   The ss and ff processes need more and less than tt, so no single lift cancels all three, and the
   rest must come from the fine range.
3. **Fine range.** With 500 MHz anywhere in a band, the nearest-middle pick leaves at worst about
   half the overlap of two bands as room, 1.6 % with a fine range of 9.5 % and band steps of 6.2 %.
   The fine reference diode `XC4` now has 84 units instead of 118, which widens the fine range to
   about 13 % and the fine LSB to 500 to 540 ppm, inside the 215 to 610 ppm that the frequency
   search's slope clamp allows. `XC0` and `XC1` carry 1.2 times as much to put 500 MHz in band 10 at
   tt again. On an ideal 1.6 V rail the figure was 3.29 / 3.79 / 3.43 % at tt / ss / ff, with the code
   nearest 500 MHz moving by −0.2 to +1.3 %, ±0.44 % and −2.4 to +0.4 %.
4. **Level.** The regulator was first built at 1.50 V, where its pass device keeps 210 mV at 1.71 V.
   The same ring on it gave −4.53 / −9.22 / +0.44 %, because at the ss process and −40 °C the stages
   are short of headroom there (band 9, fine 128 ran at 409 MHz at 1.5 V against 453 MHz at 1.6 V and
   502 MHz at 1.8 V). The level is therefore 1.60 V, the ring's headroom at ss, and the regulator has
   110 mV at 1.71 V (note "Ring supply regulator").

With the fine range at 13 % the table's bit weights no longer held the ring. Taken one bit at a
time they missed by 0.2 to 0.3 % and the table folded back by 230 to 570 ppm where the fine code
passes from 127 to 128, while the ring itself steps up there by 250 ppm, because the ring follows
its control current with an exponent that falls from 0.86 to 0.76 over the lock bands. A least-squares
fit of the weights over all 256 codes still folded by 430 to 850 ppm. Each measured band now carries
a curve term (Hz per fine code squared) beside its weights, fitted with them over every code, and the
table then misses the fitted ring by about 2 ppm and steps as the ring does (`ring_table_miss_ppm`,
`ring_table_min_step_ppm`). The model and its parameter files carry the term as a tenth value of
`ring_weight_hz`.

The wider fine range also means that a fine MSB at half weight no longer opens a gap between bands,
so the planted fault `ring_fine_msb_halved` is now aimed at the new rows `ring_fine_step` and
`ring_bench_fine_step`: the least step between adjacent fine codes, from the summed DAC currents on
the fitted frequency, which a short MSB turns negative.

## Fix

In the `.ci/run` of 622d80f, the first with all of this, the figure was 3.32 / 4.08 / 4.04 % at
tt / ss / ff (project row `fine_range_drift`), the code nearest 500 MHz moved by at most 0.21 /
0.37 / 0.30 % with supply (project row `ring_drift_supply`) and 0.58 / 0.39 / 2.12 % with
temperature, and every row of `signoff/lane.toml` that was met before stayed met. The changes:

- `cells/bias.spice`: the ring's output is an nfet sink.
- `cells/ring.spice`: `XP0` and `XP1` take the sink on the ring's rail, `XR0` 10.5 µm, `XM0` 48 µm,
  `XC0` 19.2 µm, `XC1` 1.2 µm, `XC4` 84 units.
- `cells/vreg.spice` at 1.60 V, `cells/rx_lane.spice` with the ring on `vring`.
- `rxbench.ring`: the drift grid, the curve term, and the rows above.
