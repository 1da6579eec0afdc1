# Equilibrium: steepness across the detector's dead zone

## What failed

The first equilibrium runs at tt, and all 16 mismatch samples, stopped with "load current must
be positive to take its logarithm" after the amplitude had been found.

## Cause

The detector's dead zone holds Iload at zero until just below the threshold, so the amplitude
step below the zero crossing often carries no load current, and ln(Iload) has no slope there.

## Fix

S is taken over the step that holds the crossing when both of its ends carry current, and
otherwise over the next step up. S falls as the current rises, so this reads S low, never
high. The equilibrium bench then gave S of 37 to 64 over the corners.
