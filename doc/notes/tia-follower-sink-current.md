# TIA follower sinks in a long run

The followers XM2P and XM2N are biased by the sinks XM3P and XM3N, 205 units of the 20 µA mirror
each. At rest at tt a sink carries 4.49 mA and its follower 4.37 mA, and the 0.12 mA between them
comes in from the pad through RF. In a long run the pad that the transmitter releases is pulled
towards VTT, and its termination current flows through RF into that side's follower output. The sink
must take it as well as the follower's own current, so the follower runs at the sink current less
the current from RF. We tried to cut the sinks to the worst of that current plus about 1 mA for gm
(design review F9). The cut is not safe, and the cell is unchanged.

## Current from RF in the 31-bit run

The run is `frontend.headroom`'s 31-bit run through the channel at the chosen CTLE codes, with 0 V
sources in the TIA's pad ports and every finger of XM2P, XM2N, XM3P and XM3N probed. The table takes
the whole run, whose operating point is the transmitter's idle long run. The headroom table's window
(from 2 ns after the pattern starts) gives about 0.1 mA less current from RF. The worse side is the
one whose pad is high in the long runs.

The F9 case was set up in two ways, because VTT is fixed and only the difference between VTT and the
pad counts:

- VTT 50 mV higher, which is the TIA's own common mode 50 mV low. The pad then moves 33 to 36 mV
  against VTT and draws about 0.7 mA more a side.
- VTT 75 mV higher, which puts the pad's mean common mode through the run 50 to 54 mV further below
  VTT than in the nominal run and draws the 1 mA a side that F9 describes.

| Figure (205 units, as drawn) | tt | ss | ff |
|---|---|---|---|
| Sink, follower at rest (mA) | 4.49, 4.37 | 4.45, 4.32 | 4.52, 4.33 |
| Worst current from RF, nominal (mA) | 2.82 | 2.66 | 3.01 |
| Worst current from RF, VTT + 50 mV (mA) | 3.48 | 3.28 | 3.68 |
| Worst current from RF, VTT + 75 mV (mA) | 3.76 | 3.52 | 3.96 |
| Sink current at that instant, nominal (mA) | 4.13 | 4.12 | 4.19 |
| Least follower current, nominal (mA) | 1.31 | 1.46 | 1.18 |
| Least follower current, VTT + 50 mV (mA) | 0.64 | 0.64 | 0.48 |
| Least follower current, VTT + 75 mV (mA) | 0.27 | 0.29 | 0.17 |

The sink gives 7 to 14 % less than its rest current at the worst instant, because the low follower
output leaves it little vds. With 1 mA left for gm the sinks would need 196 units for the nominal run
at ff, 230 units with VTT 50 mV up and 246 units with VTT 75 mV up. The drawn 205 units therefore
already leave less than 1 mA in the F9 case at every corner.

## Cuts tried

Two cuts were drawn in `layout/tia.py` with the cell to match, extracted with `signoff extract
signoff/tia.toml tia` and run in place of the TIA of the CI netlist. These are 195 units (78 fingers
of 5 µm, the nominal run's worst plus 1 mA at ff) and 185 units (74 fingers, close to the 4 mA of the
plan). Each cell reads 205 / 195 / 185 units.

| Figure | tt | ss | ff |
|---|---|---|---|
| TIA supply at rest (mA) | 10.05 / 9.64 / 9.23 | 9.88 / 9.47 / 9.07 | 10.26 / 9.84 / 9.43 |
| `return_loss_db` (dB) | 15.84 / 15.82 / 15.80 | 12.23 / 12.19 / 12.14 | 15.22 / 15.26 / 15.31 |
| `tia_return_loss`, tia_ac deck (dB) | 15.38 / 15.36 / 15.34 | 11.67 / 11.64 / 11.60 | 15.40 / 15.42 / 15.44 |
| `tia_transimpedance_ohm` | 94.8 / 95.3 / 95.7 | 97.4 / 97.9 / 98.4 | 92.6 / 93.0 / 93.4 |
| `tia_bandwidth_ghz` | 4.58 / 4.57 / 4.57 | 3.58 / 3.57 / 3.57 | 6.20 / 6.20 / 6.19 |
| `tia_peaking_db` | −0.55 / −0.55 / −0.56 | −0.79 / −0.80 / −0.81 | −0.31 / −0.32 / −0.32 |
| Slowest pole η | 0.26 / 0.24 / 0.22 | 0.37 / 0.36 / 0.35 | 0.22 / 0.21 / 0.19 |
| `headroom_min_mv` | 166.4 / 169.6 / 172.6 | 15.8 / 16.7 / 21.1 | 183.7 / 184.2 / 183.4 |
| `open_pad_ring_db` | 86.5 / 86.6 / 86.7 | 81.9 / 81.9 / 81.9 | 92.0 / 92.1 / 92.2 |
| `open_pad_ringdown_dm_ns` | 0.478 / 0.478 / 0.479 | 0.561 / 0.562 / 0.563 | 0.385 / 0.385 / 0.386 |
| `open_pad_ringdown_cm_ns` | 0.729 / 0.730 / 0.730 | 0.871 / 0.872 / 0.874 | 0.565 / 0.566 / 0.567 |
| `tia_zin_cm_peak_ohm` | 262 / 262 / 263 | 294 / 296 / 298 | 210 / 209 / 209 |
| `peaking_low_db` | 0.69 / 0.68 / 0.68 | 1.13 / 1.12 / 1.11 | 0.29 / 0.29 / 0.29 |
| `peaking_high_db` | 20.29 / 20.28 / 20.27 | 21.28 / 21.27 / 21.25 | 18.83 / 18.82 / 18.82 |
| Least follower current, nominal (mA) | 1.31 / 1.18 / 0.98 | 1.46 / 1.25 / 1.10 | 1.18 / 1.05 / 0.84 |
| Least follower current, VTT + 50 mV (mA) | 0.64 / 0.47 / 0.32 | 0.64 / 0.51 / 0.39 | 0.48 / 0.32 / 0.19 |
| Least follower current, VTT + 75 mV (mA) | 0.27 / 0.16 / 0.08 | 0.29 / 0.19 / 0.12 | 0.17 / 0.07 / 0.02 |
| Return loss in a settled long run, nominal (dB) | 10.05 / 9.73 / 9.34 | 9.27 / 8.99 / 8.65 | 12.62 / 12.14 / 11.56 |
| Return loss in a settled long run, VTT + 75 mV (dB) | 6.06 / 4.64 / 2.68 | 3.91 / 3.05 / 1.96 | 7.52 / 5.01 / 1.52 |

The figures at rest hardly move. The follower's gm falls by 6 % at 185 units, and the return loss,
the open-pad ring and the common-mode impedance stay within 0.1 dB, 1 % and 4 ohm of the drawn cell.
The common mode is as damped as before, so the centre-tapped XRSH was not needed. The cost lies in
the long run. At 185 units the follower keeps 20 to 40 µA at ff with the pad 50 mV low, which is the
cut-off of F9, and the differential input impedance at 10 MHz in the settled long run rises from
224 Ω to 710 Ω. At 195 units it keeps 70 µA. XM2 was left as drawn, and its gate sits 5 to 7 mV
lower at rest at 185 units. The long-run return loss is taken from an AC run at
the operating point of `tia.headroom_deck`'s long run (transmitter's 50 Ω, no channel) and is not a
row. The least margin of the headroom table is within 0.3 mV of the drawn cell's or better at every
corner.

## Result

The sinks stay at 205 units and no current is saved. The nominal run alone would allow 196 units
(0.2 mA a side), which leaves 70 µA at ff with the pad 50 mV low. Keeping 1 mA for gm in the F9 case needs 230 to 246
units, about 0.55 to 0.9 mA more a side than today. Below that, either the pad common mode must be
servoed to typical, or the sink on the high side must grow in a long run.

## Runs

These are scratch runs of 87aad8b (this note's parent, whose benches the note leaves unchanged) on
the CI netlist of 072afc4. Its `tia` subcircuit was replaced by the extraction of each cell, and the
headers of the same CI run were used. A driver built `rxbench.spice.Context` from them and called
`rxbench.tia.run`, `rxbench.openpad.run` and `rxbench.frontend.run`. With the benches of 072afc4 it
gave every TIA figure of that run's blocks log at tt, ss and ff to 0.1 %, and its headroom tables
and peaking figures came out the same with today's benches. With today's benches it
gave the open-pad figures recorded in `signoff/lane.toml`. The `tia_return_loss` column comes from
`benches/tia_ac.sp` on each extraction with the same headers, and it gave 15.38, 11.67 and 15.40 dB
on the drawn cell as `signoff run signoff/tia.toml` does. The CTLE is today's. The lane bench was not
run, so the eye rows were not measured.
