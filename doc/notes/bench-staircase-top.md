# Equilibrium bench: steps at the top of the staircase

## What failed

The staircase was cut from fifteen steps to ten to save run time (note "Closed-loop benches: run
time with the extracted amplifier"), keeping 0.60, 0.68 and 0.80 Vpp at its top. In the whole CI
run that followed, the planted fault that raises the detector's threshold reference was not
caught: at ss_cold the patched equilibrium bench stopped with "no step above the amplitude carries
load current at both ends", so the amplitude row gave no value there instead of failing.

## Cause

With the raised threshold the crossing lies near 0.7 Vpp. The steepness is taken over the step
that holds the crossing, or the next one up when the lower end of that step draws no load
current. Between 0.68 and 0.80 Vpp the lower end drew none, and there was no step above.

## Fix

The staircase keeps 0.64 and 0.74 Vpp again (twelve steps). On a copy with the fault applied,
`signoff sim signoff/apuro.toml equilibrium --corner ss_cold --samples 0` then gave 0.696 Vpp, and
the whole CI run caught the fault. The clean design's figures come from that run: 0.489, 0.486,
0.477 and 0.502 Vpp at tt, ss_cold, ss_hot and ff_hot, with the extracted amplifier.
