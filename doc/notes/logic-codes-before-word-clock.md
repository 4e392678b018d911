# Lane codes before the first word clock

## What failed

The first training run of `rx_logic` on the lane model stopped 21 ns after `demux_rst` fell. The
model saw CTLE codes 0 and 0 with the front end unmuted, against the fitted 4 and 4, and a later run
stopped in the demux model when the ring jumped from band 0 to band 8.

## Cause

Every code that the lane gets comes from a flop in the word domain, and the word clock only starts
a few clk250 cycles after the demux is released. Verilator is a two-state simulator, and the reset of
the word domain never changed from its initial 0, so those flops kept 0 instead of their reset values
until the first word-clock edge. The lane then ran with band 0, fine 0, mute off and CTLE 0 for that
time. In silicon the asynchronous reset would hold them, but nothing in the design said so.

## Fix

While the word domain is held in reset, `rx_logic` drives the reset codes itself (band 8, fine 128,
mute on, CTLE 0, delay 64, trims 0), whatever its flops hold. The offset calibration also keeps the
front end muted from reset until it finishes, so the host has written its CTLE codes before any data
decision depends on them. The benches drop `rst_n` just after time zero, so every asynchronous reset
sees an edge.
