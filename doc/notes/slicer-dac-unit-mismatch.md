# Slicer trim DAC: unit mismatch at eight bits

## What failed

The first eight-bit trim used the 1 µm² DAC units of the seven-bit cell (L = 2 µm, W = 0.5 µm, 100 nA). With mismatch at tt, the offset deck trimmed sample 1 from 0.6 mV to 5.9 mV, and sample 2 needed code +30 for 24 mV of offset, about 0.8 mV a code against 1.8 mV without mismatch.

## Cause

An operating-point sweep of the DAC in ten mismatch samples at tt showed two effects.

- The step at the sign carry (code -1 to 0) swaps 128 units for the other 128 and was off by up to 2.3 steps. Its error grows with the square root of the units swapped, so the eighth bit made it 1.4 times worse than in the seven-bit cell.
- The fixed pfet returns and the nfet sinks come from different mirrors, and their totals differed by a few per cent. The difference flows out of the sensed common mode through the 100 kΩ sense resistors and moved both trim gates by 14 to 150 mV below the input common mode. The trim pair is close to weak inversion, so a sample with its gates 150 mV low lost more than half its trim gain.

## Fix

Every DAC unit is now 4 µm² (nfet L = 8 µm, W = 0.5 µm, pfet L = 4 µm, W = 1 µm), the reference is 200 such units and the pfet mirror reference 64. In the same ten samples the sign-carry step was off by at most 0.8 steps and the trim gates sat 3 to 50 mV below the common mode. The stronger trim gain that followed was taken back by shortening the trim resistors from 12 kΩ to about 10 kΩ.
