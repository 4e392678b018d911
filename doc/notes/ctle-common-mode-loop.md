# CTLE common-mode loop headroom and common-mode rejection

## What failed

The headroom table of the `blocks` bench (vds − vdsat through a 31-bit run from the channel, aggressors on) showed XMO1, the sensing input of CTLE1's output common-mode loop, out of saturation at tt (−23 mV) and ss (−49 mV). At ff the bleeders carried no current and the loop's mirror output XMO4 fell into triode (−54 mV). At ss the bleeder XML2 was worst of all (−112 mV). In the same run the slicer-input common mode spanned 1.09 to 1.43 V at tt, 0.95 to 1.49 V at ss and 1.19 to 1.47 V at ff, and the common-mode rejection from pad to slicer input at 1 GHz was only 2 to 5 dB.

The table also called a device a switch whenever its vds stayed under 50 mV, so an amplifier pushed into triode could have dropped out of the worst figure.

## Cause

- XMO1's drain sits one PMOS diode below vdd. At 2/0.5 µm that diode needed 1.19 V at 9 µA (tt), which left XMO1 only 0.1 V above vdsat at rest. Any rise of the output common mode took the rest.
- The tail gate line (about 1 pF) was held only through the 1 µm pass switch XMS1. The tails' drain-gate overlap coupled about 14 % of the source common mode onto the line above 40 MHz, and with 19 mS of tail gm the tails then stopped rejecting common mode. Each stage had a common-mode gain of about +1 dB from 50 to 500 MHz, where the loop has no gain left.
- The pseudo-differential TIA has 17.6 dB of common-mode gain from the pad to its drains, and its drain common mode falls by about 0.2 V in a long run. Both stages passed that step on, and the slow loop rang for about 10 ns after it.
- At ff the 520 Ω loads alone put the outputs above 2/3 vdd, so the loop turned the bleeders off and ran into its rail.

## Fix

- XMO3 and XMO4 are 8 µm wide, which lifts the sense node from 0.61 to 0.73 V at tt.
- The tail gate line has a 4 pF MIM to vss and XMS1 is 4 µm wide. The line now carries −32 dB of the source common mode, and CTLE1's common-mode gain at ss is −24 dB at 10 MHz, −8 dB at 100 MHz and −4 dB at 1 GHz.
- The loads are 580 Ω, so the bleeders still carry about 0.25 mA a side at ff. The bleeders are 64 µm wide to keep their vdsat under their vds at ss, where they carry 0.75 mA.
- The heavier output cost code 7 peaking, so the largest degeneration cap went from 720 fF to 1 pF (XW2 scaled with it).
- CTLE1 takes its input from a tap on the TIA loads (design note "TIA drain level in a long run").

The headroom table now assigns roles from the netlist. A switch is a device whose gate is a code or mute line, or the output of an inverter driven from one (an NMOS to vss and a PMOS to vdd on the same gate). Every other device is an amplifier, or off when it carries less than 1 µA through the run (the dummy pair when live). Only amplifiers enter `headroom_min_mv`, and switches are listed apart.

## Results

`benches/rxbench/frontend.py` and `tia.py`, called on headers written like signoff's, at the code chosen for the channel. Before is the cells as they were.

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| Worst amplifier vds − vdsat (mV) | −23 (XMO1) | 172 (TIA XM3N) | −112 (XML2) | 14 (TIA XM7P) | −54 (XMO4) | 183 (XMO1) |
| Slicer-input common mode (V) | 1.09 to 1.43 | 1.18 to 1.24 | 0.95 to 1.49 | 1.11 to 1.19 | 1.19 to 1.47 | 1.25 to 1.29 |
| CMRR at 1 GHz, pad to slicer (dB) | 3.6 | 12.4 | 5.4 | 12.3 | 2.1 | 13.0 |
| Peaking at code 0 (dB) | 1.50 | 1.28 | 2.24 | 1.83 | 0.79 | 0.76 |
| Peaking at code 7 (dB) | 19.22 | 20.84 | 20.60 | 21.90 | 17.16 | 19.31 |
| Return loss (dB) | 15.55 | 16.13 | 12.15 | 12.29 | 15.63 | 15.89 |

The slicer-input common mode now stays within 0.05 V of 2/3 vdd at every corner (1.20, 1.14 and 1.26 V). The CMRR is still limited at 1 GHz by the TIA, whose common-mode gain there is about 5 dB above its differential gain, and by the capacitance at the CTLE sources.

The bypass slows the release of mute, because 5 pF must be recharged from the 100 µA local diode. At tt the slicer-input common mode now settles within 20 mV 92 ns after mute is released, against 46 ns before, and 36 ns after it is set (42 ns before).
