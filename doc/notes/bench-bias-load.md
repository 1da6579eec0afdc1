# Benches: the amplifier cell as the bias load

## What failed

With the whole amplifier cell on ibias_tia, its own ports loaded by C0, the equilibrium bench at
tt stopped 100 ps into the run with "timestep too small" at the branch of the source that holds
vp. The detector bench at ff, 1.32 V, -40 C with slow passives failed its operating point at the
reference npn, after warnings from the amplifier's feedback resistors.

## Cause

The amplifier cell adds its whole open-loop circuit to a bench that needs only the current it
takes from ibias_tia, and the operating point of the pair became fragile. The exact cause was not
isolated.

## Fix

The benches load ibias_tia with the amplifier's input diode, the exact device of its cell (XMBIAS,
2/0.5 um). The bias output is a pMOS source 4 um long, so its current hardly depends on the
diode's voltage. The equilibrium at tt gave the same amplitude and S to five digits with this
diode as with the 2/1 um diode it replaces, and both benches then ran at every corner and
crossing.
