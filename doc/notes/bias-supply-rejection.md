# Bias: supply rejection and start-up release

## What failed

The first beta multiplier moved its output current by ±6% and vref by ±3% between 1.08 and 1.32 V. In that version the start-up node su also stayed at 0.23 V (tt) and 0.36 V (ss_cold) after start-up, so the kick device M11 kept adding current.

## Cause

The core runs in weak inversion, where drain-induced barrier lowering of M2 adds directly to the 36 mV across R1. The drain of M2 follows vdda while the drain of M1 stays at one Vgs. The start-up sense device was too weak against the pull-up at low core current.

## Fix

Cascodes M3 and M4, biased from the diode M8, hold both core drains at the same voltage. The core devices are 2 um long and the pMOS mirrors 4 um long. The pull-up M9 was made 40 um long against a sense device M10 that mirrored a quarter of the core current, which held su at 25 mV at tt. At the fast cold crossing su still rose to 0.2 V, which the note "Bias: start-up kick left on" covers. vref now moves by 0.5 to 0.7% over the supply range, and the output current by less than 2%.

## Bench note

A `dc` sweep of the reference supply placed after the transient gave vref values at 1.08 V that disagreed with a plain operating point by up to 2.5%. The bench takes the supply figure from two operating points with `alter` instead, and these agree with a separate sweep.
