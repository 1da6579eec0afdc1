# Sustaining amplifier: phase with a user's bond pads

## What failed

A user's bond pad adds capacitance on both resonator pins. tia_ac now adds 50 fF to each pin, picks
the trim code again and prints the phase at that code. The project row holds that phase to 170 to 190
degrees at every corner. On the extracted amplifier in the two-row layout, in the CI run of commit
b7b0e34, the phase is 178.9 degrees at tt (code 7), 172.0 at ss_cold (code 7), 174.6 at ff_hot
(code 6) and 131.5 at ss_hot (code 7). ss_hot misses by 38.5 degrees. Three crossings miss as well,
at 148.3 to 168.1 degrees (note "Crossings of the specification's ranges").

## Cause

At 940 MHz Rin is 1.15 to 1.95 kOhm and Ro 0.92 to 1.18 kOhm. Each 10 fF on a pin then moves the
phase by 3.5 to 6.7 degrees, about twice the 1.5 degrees that pins of about 0.5 kOhm would give. The
two pads together lag 49 degrees at ss_hot, where code 7 gives 180.6 degrees without them and 131.5
with them. ss_hot already needs the last code without the pads, so the trim has nothing left for them
there, and the other corners need code 6 or 7 with the pads. The input follower's slow loop sets Rin (note "Sustaining amplifier: input
resistance at 940 MHz"), and the output stage's resistive feedback, behind a low-impedance follower,
leaves Ro near its open-loop value.

## Fix

Not fixed. The row stays open with input_resistance and the trim rows until a signal path with Rin
and Ro of about 0.5 kOhm and a spare code at ss_hot is built (note "Sustaining amplifier: a signal
path by lag budget, first attempt").
