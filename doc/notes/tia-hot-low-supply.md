# Sustaining amplifier: gain and headroom at low supply and high temperature

## What failed

At ss_hot (ss, 1.08 V, 85 C, slow passives) the trim picks code 7, abs(Zt) was 156 kOhm at 180.9 degrees, the headroom is -29 mV in MCGS and the compression 1.06 dB. The crossings at 1.08 V and 85 C fail the same way: 256 kOhm at ff_low_hot and 212 kOhm at tt_low_hot, with -8 and -15 mV of headroom in MCGS. The figures are from signoff sim signoff/apuro.toml tia_ac --corner ss_hot and signoff sim bench/crossings.toml tia_ac --corner ff_low_hot (then tt_low_hot), schematic.

## Cause

The signal currents come from flat bias lines, so at 85 C the gm of the short devices falls with mobility. At ss_hot, code 4, the CS1 gain at 940 MHz is 4.7 against 6.1 at tt and the output stage gain 9.5 against 11.3, and the lag grows by 37 degrees. The trim must then go to code 7, where the feedback resistance and the gain are lowest.

MCGS feeds the CS1 cascode gate cs1_cg, which sits at 0.953 V at ss_hot (MCGD plus 9 uA in RCG) and leaves MCGS 0.127 V of Vsd at 1.08 V. A pMOS source in weak inversion needs about 4kT/q plus the 50 mV margin.

## What was tried

| change | result at ss_hot |
|---|---|
| MCS1C 24 um, RCG 54 um | MCGS headroom 45 mV, code 4 phase 133.2 deg (was 138.7), ss_cold picks code 6 at 271 kOhm |
| the same with RCG 50 um | MCGS no longer the least, the operating point at ss_cold stops in the bias block's npn |
| CS1 current 1.5 times (MPREFH 6 um, MCS1 15 um), MCS1C 24 um, larger ibias share | 200 kOhm at code 6, MCGS headroom -7 mV, ff_hot and ff_cold pick code 0 |
| MCS1L and MPBIASH at L = 0.3 um (widths scaled to keep the current) | abs(Zt) at code 4 up by about 30% at every corner (tt 526 kOhm), but code 4 falls to 125.8 deg, 187 kOhm at code 7, and MCS1 keeps 39 mV at ss_cold |
| MMIR 1.75 times wider, with a larger ibias share | 290 kOhm at code 4 and 181 kOhm at code 7, MCAS headroom -64 mV |

These come from design sweeps of the macro (operating point and AC at 940 MHz, schematic), not from a project bench. Each fix of the cascode gate adds capacitance at cs1_mid or current at cold, and moves the phase of ss_hot further from 180 degrees, so none was kept.

## Fix

The headroom is fixed. MCGS is replaced by RCGT, an rppd of 42 um by 0.5 um from vdda to cs1_cg, which has no Vdsat to lose at 1.08 V. cs1_cg then follows vdda by about a third, which MCS1C tolerates at 1.32 V. The follower sink MSFS became the least device at 85 C, so MSHIFT was widened from 0.8 to 0.85 um to lift cs1_out and sf_out by about 10 mV. At 0.9 um abs(Zt) at ss_cold fell below 300 kOhm, and at 0.8 um MSFS kept 48 mV at ss_hot.

The gain and the compression at ss_hot are not fixed. The gain needs signal currents that rise with temperature, and the phase spread that this adds at ff_cold has to be taken out of the signal path first (see the note on the phase spread).
