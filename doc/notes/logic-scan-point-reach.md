# Scan point case and the reach above the trims

## What failed

The logic bench case `scan_point` failed once the typical model parameters were refitted on the ring
with its temperature-compensated reference. Offset calibration then left all four data trims
negative (−1 to −3), and the point one step beyond the reach (offset 128) was not refused. The scan
measured it, and `refused_code` read 0 instead of 2.

## Cause

The testbench took the reach above the trims as the least of 127 − trim, starting from 127. With every
trim negative the true reach is 128 (the highest trim, −1, can move up to +127), so the bench asked for
a point that was in reach. The scan logic was right.

## Fix

The bench starts the search from 255, the largest offset the SCAN_POINT field holds, so the reach
follows the highest trim whatever its sign. With the refitted parameters the case passes, with the
point above the eye at offset 128 and the refused point at 129.
