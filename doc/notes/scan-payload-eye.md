# Scan on payload against an eye of other words

## What failed

The logic bench case scan_payload, which scans on payload after a training on PRBS7, missed its
tolerance of 2 codes against the model's eye at the monitor. The scan itself ended without an error,
with the CDR's phase error at most 0.128 UI and no data code moved. In the bench at commits 82fa8a7
and 0dfdae3, at 256 words a point, the largest difference was 4 codes (the late edge after a 1 at 34
against an eye of 30). A scratch run at 1024 words a point gave 3 codes, with the scan now inside
the eye (the late edge after a 0 at 30 against 33).

## Cause

The payload is random bytes, so every scan point counts other words than the 1024 words over which
the bench measures the eye, and a pattern that closes the eye by a code or more can be missing from
either. A scratch copy of the bench at 82fa8a7 measured the eye four times in a row over 1024 words
each, with no scan. On payload the edges of a class spread by up to 2 codes between the four (trim
high after a 1: 30, 29, 28, 29, and the late edge after a 0: 32, 31, 32, 33), and on PRBS7
(scan_eye) by at most 1. The tolerance of 2 codes holds one step for the slicer noise and one for
the scan's windows, so it leaves nothing for the eye's own spread on payload. No eye was measured on
the very words that each point counts, which would show whether the scan differs from its own words.

## Fix

None yet. The case stays in the bench as a listed miss at 256 words a point.
