# Sustaining amplifier: a signal path by lag budget, first attempt

## What failed

The plan's lag budget puts the regulated cascode's output node at 80 to 90 degrees, loads it only
with the follower's gate, and places the trimmed first stage after the follower, with the follower
and the output stage at 25 degrees together. A first signal path in that order was sized in design
sweeps of the macro and reached at most 210 kOhm after trim at tt on the schematic, against the
specification's 300 kOhm on the extracted amplifier. Its trim spanned 2 to 25 degrees instead of
about 60. The present amplifier is unchanged.

## Lag by stage of the present amplifier

The design bench `tia_lags` splits the lag at 940 MHz with 0 V probes in series with the MMIR, MMO
and MCAS drains and with CRGC, and with the voltages of cs1_out, sf_out and res_drive. Each stage's
lag is what it adds beyond its own inversion. The figures below are from the schematic at code 4,
the untrimmed middle code, from

    signoff sim bench/design.toml tia_lags --corner CORNER --samples 0 --schematic -j 1

The bench refuses an extracted netlist, whose devices carry other names.

The bench gives each stage its sign from a table instead of reading it at a low frequency. A first
version took the sign at 1 MHz and then at 100 MHz, and both times it read the split stage as -174
degrees at tt, because CRGC and the cascode load's filter still lead by about 120 degrees at 100 MHz.

| stage (lag, deg) | tt | ss_hot | ff_cold |
|---|---|---|---|
| input follower, res_sense to the MMIR current | 54.5 | 52.9 | 56.8 |
| nMOS mirror MMD/MMO | 16.8 | 20.8 | 12.8 |
| regulated cascode MCAS | 7.2 | 10.7 | 4.9 |
| current split at rgc_out into CRGC | 6.2 | 7.8 | 0.1 |
| first stage, CRGC current to cs1_out | 18.1 | 37.3 | 12.6 |
| follower MSF | 14.0 | 15.0 | 13.0 |
| output stage | 20.5 | 23.5 | 16.2 |
| total | 137.4 | 167.9 | 116.3 |
| abs(Zt) at code 4 (kOhm) | 482.0 | 344.0 | 544.3 |
| after trim, code and abs(Zt) (kOhm) | 0, 588.8 | 3, 343.5 | 0, 683.2 |

The untrimmed phase spreads 51.6 degrees between ss_hot and ff_cold. The first stage alone moves by
24.7 degrees, and every other stage by 8 degrees or less. The input follower spends 53 to 57
degrees without any gain, because its loop drives the 6.4 times wider MMIR gate.

## The path that was tried

The figures of this section come from design sweeps of the macro with the bias, detector and pump
schematics, C0 on both pins and the corner's models (operating point and AC at 940 MHz), not from a
project bench, and the candidate netlists were not kept.

| stage | candidate |
|---|---|
| input | MIN and MMIR equal (unity pMOS mirror), 40 to 60 uA |
| mirror | nMOS MMD/MMO at 1:3 |
| cascode | MCAS with the MBSF/MBST booster, load MRGCL whose gate is filtered from sf_out (RRGC, CLP), so that rgc_out carries only the follower's gate |
| follower | MSF from rgc_out, 40 to 140 uA |
| first stage | MCS1 with load MCS1L, AC-coupled from sf_out, shunt feedback RFB with the trim as parallel units across it, with and without a series input resistor |
| output stage | complementary pair, either behind an input resistor with RF2 across it, or AC-coupled with a resistive T from res_drive (load resistor, bypass capacitor, bias resistor to the p gate) |

| figure | result |
|---|---|
| input follower lag | 3.5 to 10.4 degrees with the unity pMOS mirror, against 54.5 |
| nMOS mirror 1:3 and cascode | 21 to 22 and 11 to 14 degrees more, so the cascode current lagged 38 to 49 degrees at 1.7 to 2.0 times the input current |
| cascode output node | 15.2 fF and 12.1 kOhm probed at tt with MRGCL 5/0.25 um at 139 uA, so 45 to 55 degrees, and 76 degrees only with RRGC at 52 kOhm from rgc_out |
| follower into the first stage's shunt-feedback input | gain 0.45 to 0.65 |
| first stage | gain 1.4 to 3.4 at 31 to 69 degrees, set by its output node, which the output stage loads with about 114 fF |
| trim | 0.5 to 25 degrees over the eight codes, with abs(Zt) falling 2 to 6 times from code 0 to code 7 |
| best after trim, schematic | 210 kOhm at tt (a random search over 15 sizes at tt), with 91 kOhm at ss_hot and the headroom lost there |

## Cause

A follower ahead of the trimmed stage turns that stage's input into a voltage drive. The shunt
feedback resistor then acts as a load on the stage's output, not as the feedback of a
transimpedance stage, and the stage's phase follows a single pole, phase = atan(w C R). With equal
units switched in binary groups, the eight resistances (or conductances) are evenly spaced, and no
choice of group sizes (n0 < n1 < n2 units, any fixed part, any scale) gives eight codes 7 to 10
degrees apart under a tan or cot law. This was checked by an exhaustive search over group sizes up
to 5, 11 and 29 units and fixed parts up to 20 units. The present first stage, fed by the cascode's
current, follows a law that is linear in the branch conductance within a degree over 54 degrees
(note "Sustaining amplifier: trim step law"), so parallel units would step it evenly.

Fed through a series resistor instead, the first stage is a transimpedance stage again, but its gain
from the follower falls to its transimpedance over that resistor, about 1 to 3. Without the follower
between them, the first stage also drives the output stage's Miller capacitance directly.

Moving the present amplifier's mirror ratio from MMIR to MMO (MIN and MMIR equal, MMO 6.4 times
MMD) raised abs(Zt) after trim by 12 to 16% on the schematic. The same sweeps were then repeated with
each signal net's extracted capacitance (the table of the note "Sustaining amplifier: layout") added
as a capacitor to vssa, which reproduces the extracted abs(Zt) after trim within 5% at tt and
ss_hot. There, with MMO at six fingers of MMD's width, tt fell from 419 to 350 kOhm and ss_hot from
197 to 176 kOhm, because mirror_n then carries its wiring at a sixth of the current. With MMIR at
twice MIN and MMO at three MMD fingers, ss_hot moved from 197 to 202 kOhm only.

## What the next attempt needs

The trimmed stage must stay a transimpedance stage fed by a current, with the trim as parallel
units, so that its phase steps evenly. The front end can give back about 35 degrees by a faster
input loop, and that lag is worth more as gain in the transimpedance stage than as loss ahead of
it. A follower ahead of the trimmed stage costs either the trim law or a factor of 3 in gain, so
the plan's order of the follower and the first stage is the first thing for the next attempt to
settle.
