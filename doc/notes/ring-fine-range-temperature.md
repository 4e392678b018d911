# Ring fine range against temperature

## What failed

A second reading of the plan asked whether the fine range left after band selection covers the ring's
drift while the lane stays locked. It does not. We ran the ring with its lane clock load at the tt
process, band 8 and fine 49 (499.8 MHz at 27 °C and 1.8 V), at three temperatures and three supplies,
with a scratch driver around the ring bench that rebuilt the whole band table for each condition
(1644 CPU s, not committed).

| Temperature | 1.71 V | 1.80 V | 1.89 V |
|---|---|---|---|
| −40 °C | −9.67 % | −6.08 % | −2.85 % |
| 27 °C | −2.80 % | 0 | +2.57 % |
| 125 °C | +6.43 % | +8.48 % | +10.42 % |

From −40 to 125 °C at 1.8 V the fixed code moves by 15.5 %, about 940 ppm/°C, and ±5 % of supply moves
it by about ±2.7 %. At the lock point the fine range leaves −1.83 % below and +7.61 % above, and the
whole band spans 9.6 %. A lane locked at −40 °C (band 9, fine 72) has about 2.7 % of room against a
15.5 % rise, and one locked at 125 °C (band 6, fine 140) about 4.3 % against a 13.4 % fall. The room
figures assume that bands 6 and 9 drift as band 8 does.

## Cause

The band is chosen once, during training, and the fine DAC spans only about 1.5 band steps. The ring's
frequency at a fixed code rises with temperature by several times that span.

## Fix

Not fixed in this round. Either the fine DAC needs several times its range at the same LSB (two or
three more bits), or the logic must change band while locked without a phase step. The case stands in
`signoff/pending` as `fine_range_drift`.
