# Detector: gain stage headroom and Iload at zero amplitude

## What failed

With an nMOS transconductor, the gain stage had to sit at a 0.5 to 0.6 V output common mode, which left its pMOS pair 0.03 to 0.15 V of Vsd. The gain fell to 2.3 to 5, S at 30 uA was 7.6 at ff_hot, and 9 to 15 uA of Iload flowed at ff_hot with no input signal.

## Cause

The held peaks sit near 0.3 V, so the pMOS gain stage has its source near 0.7 to 0.9 V. A resistor-loaded stage whose output must also bias an nMOS pair cannot fit under that at 1.08 V. A soft transconductor also leaves a few microamps on at zero amplitude.

## Fix

The transconductor is now a pMOS pair (M16, M17) at a 0.3 V input common mode, so the gain stage loads (R2, R3) are 60 kOhm. The gain and transconductor pairs are wide (40 um) and run in weak inversion, and the gain-stage bodies are tied to their sources. A 0.5 uA pull-up (M22) on the output mirror diode makes a dead zone, so Iload is below 20 nA at zero amplitude at every corner. The ramp sweep then gave S of 19 or more at 60 uA at tt, ss_cold and ff_hot.
