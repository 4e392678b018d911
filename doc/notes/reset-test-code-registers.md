# Reset test with the code registers

## What failed

Once every code to the lane had a register of its own, the Icarus reset test counted 90 unknown
bits, exactly the bits of those registers.

## Cause

The code registers are the only flops that `rst_n` clears directly. The test held `rst_n` at 0
from time zero, which gives Icarus no edge, so their asynchronous clear never ran. Every other flop
is cleared by a reset made on `ref_clk`, which goes from unknown to 0 at the first ref edge. In
silicon the clear is level-sensitive and the registers would hold their reset values.

## Fix

The reset test drops `rst_n` 1 ps after time zero, as the Verilator benches already do. The test
then found 0 unknown bits of 2363.
