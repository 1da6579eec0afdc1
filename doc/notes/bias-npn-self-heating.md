# Bias: operating point stalls in the npn at ss_cold

## What failed

Some amplifier size sets, and the bias block with the planted threshold fault, stopped the
operating point of the whole macro at ss_cold with 'timestep too small' in
xapuro.xbias.xq1. The bench then had no figure at that corner.

## Cause

The kit's npn13G2 model carries a thermal node (selft=1). At the 5 uA bias of Q1 the
temperature rise is below 0.02 K, but the extra node makes the Newton iteration stall at
-40 C, where the device is far into its exponential region.

## Fix

Q1 is instantiated with selft=0. The fault copy and the corners then converged. When the bias
block is drawn and extracted, the extracted netlist must carry the same parameter.
