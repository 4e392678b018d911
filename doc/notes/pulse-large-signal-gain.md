# Large-signal gain of the pulse responses

## What failed

The model's pulse responses come from one AC deck of the channel and front end at the balanced
operating point. Checked against a transient of one isolated bit through the real transmitter model
(code 3 3, tt, scratch decks on the combined model library), the AC pulse overestimated the bit by
22 % of its main cursor. The same held at other codes: 14 % at code 0 0 and 20 % at code 2 2.

## Cause

The front end compresses over a long run of one bit. With the transmitter idling on zeros, the
settled levels against the AC prediction at DC were:

| Node | Transient (mV) | AC at DC (mV) |
|---|---|---|
| Pad | −214 | −188 |
| TIA output | −405 | −506 |
| CTLE1 output | −330 | −358 |
| Slicer input | −233 | −251 |

The TIA gain falls by a fifth in a long run, so its input impedance rises and the pad swing grows.
The isolated bit swings across the whole range, so its peak compresses further (0.84 of the AC
pulse) than the settled level does (0.93).

## Fix

The pulse deck keeps its isolated-bit transient, and the least-squares gain of that bit onto the AC
pulse (`pulse_tran_gain`) scales every pulse written to the model's parameter file and used in the
budget. At tt the gain is 0.84 and the error left is 9 % of the main cursor. A gain with a time shift
of 10 ps leaves 7 %, so most of what remains is the shape of the compressed peak and its larger first
post-cursor (−42 mV against −31 mV), which a linear pulse cannot follow. The bench prints the error
before and after the scaling, and the model's agreement with the transistor eye is judged by its own
rows.

## Still open at ss

At ss (scratch decks on the ss models with high R and C, 1.71 V, 125 °C) the gain is 0.997 but the
error left is 25 % of the main cursor. The rising half of the bit matches the AC pulse within 2 %,
while its falling half lags, at 111 mV against 47 mV 1 ns after the bit starts at the transmitter
(bulk delay taken out). The long-run level grows instead of shrinking:

| Node | Transient (mV) | AC at DC (mV) |
|---|---|---|
| Pad | −226 | −208 |
| TIA output | −443 | −529 |
| CTLE1 output | −473 | −386 |
| Slicer input | −379 | −287 |

So at ss CTLE1 has more gain for a large signal than at its balanced point, and a linear pulse
cannot hold both halves of the bit. The model's agreement rows at ss will show what this costs.
