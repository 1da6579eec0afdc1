# Sustaining amplifier: input resistance at 940 MHz

## What failed

Rin at 940 MHz is 0.95 to 2.0 kOhm over the corners and crossings, against the 1 kOhm of the plan's budget, and below 1 kOhm only at ss_cold_fast_passives. Each 10 fF more at res_sense moves the trimmed phase by -3.3 to -6.9 degrees, and each 10 fF more at res_drive by -2.7 to -3.3 degrees (tia_ac, phase_per_10ff_sense_deg and phase_per_10ff_drive_deg, schematic).

## Cause

The input is a flipped voltage follower whose loop has its dominant pole at fvf_gate. That node carries the gates of MIN and of the 6.4 times wider MMIR, so the loop's unity-gain frequency is roughly gm(MIN) over C(fvf_gate), about 0.25 mS over 30 fF or 1.3 GHz at tt. At 940 MHz the loop gain is therefore near 1.4 and lags by almost 90 degrees, and the follower passes 52 to 66 degrees of lag on to the MMIR current. At 85 C the loop is slower, so Rin is highest at ss_hot (2.0 kOhm) and at the hot crossings.

## Fix

Not fixed. A lower mirror ratio makes the loop faster but moves gain into later stages that already lag, and a higher current density in MIN and MMIR adds more than the 1 mW left in the power budget for the same ratio. Rin below 1 kOhm comes with the new signal path (see the note on the phase spread), where the input loop must have a unity-gain frequency of 5 GHz or more.
