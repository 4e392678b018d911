# Channel fit on another host

## What failed

On a clean clone, signoff's rebuilt check failed on `channel/channel.spice`: the fresh fit differed
from the committed netlist in the eighth or ninth significant digit of almost every element (for
example 8.81699064 against 8.81699068 ohm). The generator and its packages were unchanged.

## Cause

The committed netlist had been fitted on a host with AVX2 only, and this host also has AVX-512. NumPy
and OpenBLAS pick their kernels at run time, and their AVX-512 kernels round differently, which the
least-squares fit carries into the last printed digits. Fits on this host with OpenBLAS held to each of
seven other core types still differed. With NumPy's AVX-512 features disabled and OpenBLAS held to its
Haswell kernels, the fit equals the committed netlist exactly.

## Fix

`channel/make_channel.py` sets `OPENBLAS_CORETYPE=Haswell` and disables NumPy's AVX-512 features for its
own process, before NumPy is imported. The committed netlist is unchanged.
