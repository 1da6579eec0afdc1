# Sustaining amplifier: trim step law

## What failed

The trim steps grow from 1.6 to 16.4 degrees toward code 7, and the larger steps fall where the corners that need the trim most (ss_hot, ss_cold) pick their code.

## Cause

The trim segments sit in series, in a branch that is DC-blocked by CTOP and CBOT and lies across RFBDC. At tt the phase follows, within a degree over the eight codes,

    phase = 117.6 deg + 640.7 deg / (n + 5.26)

where n is the number of unit segments (9.48 um by 0.5 um rppd) left in the branch, from 1 at code 7 to 8 at code 0. The constant 5.26 units comes from the stage itself and from RFBDC. With a law of this form and equal units, the largest step is K/(x(x + 1)) and the range is 7K/(x(x + 7)), where x is n + 5.26 at code 7 and K is 640.7 degrees times a unit. Steps of 10 degrees or less then give a range of at most 70 (x + 1)/(x + 7) degrees, which is 41 degrees for this stage, against the 68 degrees of corner spread.

## Fix

The segments are now built from one unit, 9.48 um by 0.5 um, repeated in series: four for bit 2, two for bit 1, one for bit 0 and one fixed. They match when drawn. The split adds the contact resistance of the extra instances, and the largest step at ss_hot is 18.3 degrees (signoff sim signoff/apuro.toml tia_ac --corner ss_hot, trim_step_max_deg). The unit is now 5.2 um, which moves the extracted amplifier's picked code away from code 7 at tt, ss_cold and ff_hot. The largest step on the extracted amplifier is 15.9 to 19.1 degrees over tt, ss_cold, ss_hot and ff_hot (see the note "Sustaining amplifier: sizing against the extracted loads").

The step law is not fixed. Uniform steps need a trim whose phase is linear in the switched conductance, which needs the constant of the law to be small against the trimmed resistance. That comes with the signal path described in the note on the phase spread.

## Sized segments

Segments of other sizes than 4, 2 and 1 units do not rescue this law. With the law of the circuit before the resize,
a search over every unit length from 1 to 30 um, segments of up to 9, 19 and 59 units (bit 0 smallest, each larger
than the ones below it together, so that the codes stay in order) and a fixed part of up to 7 units found no set
whose eight codes are all 7 degrees or more apart. Steps within a ratio of 1.43 (7 to 10 degrees) need the
resistance at the last code to be within 1.2 times that at the first, so a 60 degree range needs
K/(base + c) of 360 degrees or more. This stage gives K/c = 121.7 degrees whatever the unit, so the first stage
must be about three times as sensitive to its trimmed resistance before any segment sizing can meet the steps.
A single pole fares worse (note "Sustaining amplifier: a signal path by lag budget, first attempt"). Note that in a
shunt-feedback stage the feedback resistance and the device's gm set the poles together, as gm/R_F, so a stage that
is three times as sensitive to R_F is also three times as sensitive to gm. The present first stage already moves by
24.7 degrees between ss_hot and ff_cold (note "Sustaining amplifier: a signal path by lag budget, first attempt"),
which puts steps of 7 to 10 degrees and a trimmed stage that spreads 25 degrees at most in conflict unless its gm is
held far steadier over the corners than by the present bias.
