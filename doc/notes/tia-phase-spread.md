# Sustaining amplifier: phase spread over corners and crossings

## What failed

The untrimmed phase of the amplifier (code 4, 940 MHz, schematic) moves from 139.6 degrees at ss_hot to 207.2 degrees at ff_cold, a spread of 68 degrees. A three-bit trim with steps of 10 degrees or less spans at most 70 degrees, so no trim of that kind can leave a spare code on each side at every corner and crossing. At ss_hot the trim reaches 180 degrees only at code 7, where the feedback resistance is lowest and abs(Zt) falls to 156 kOhm.

## Cause

The amplifier is non-inverting at DC, and 180 degrees of lag is collected from six stages, none of which is a clean integrator. Each stage's lag is set by a gm/C or an R ratio, so each moves with the corner. The table gives the lag of each stage at code 4, taken from the AC voltages and from 0 V current probes in design sweeps of the macro (schematic, not a project bench).

| stage | tt | ss_hot | ff_cold | ff_hot_slow_passives | ss_cold_fast_passives |
|---|---|---|---|---|---|
| input follower to the MMIR current | 60 | 66 | 58 | 63 | 52 |
| nMOS mirror MMD/MMO | 19 | 19 | 15 | 22 | 15 |
| regulated cascode MCAS | 13 | 17 | 10 | 15 | 11 |
| CS1 input and gain, CRGC to cs1_out | 49 | 71 | 33 | 55 | 48 |
| follower MSF | 20 | 21 | 19 | 23 | 17 |
| output stage | 22.5 | 26.4 | 18 | 23.5 | 21.4 |
| code 4 phase (deg) | 176.5 | 139.6 | 207.2 | 158.5 | 197.4 |

The CS1 stage carries the largest spread. Its input impedance at 940 MHz is about 3.2 kOhm and nearly resistive, so the cascode current enters a shunt-feedback stage whose closed-loop pole sits near 940 MHz and follows both gm and the feedback rppd.

The passives move the phase as much as temperature does. At tt, rppd alone at its slow value moves code 4 from 176.5 to 162.8 degrees, while cap_cmim at its slow value moves it by 1 degree. A 10% longer rppd, one resistor at a time, gives these shifts at tt: RVT -2.8, RFBDC -2.1, the trim segments -4.2, RF2 -1.2, and every other resistor less than 0.6 degrees. RVT sets the flat share of pbias, so its change reaches every stage through the bias.

## What was tried

| change | effect on code 4 |
|---|---|
| booster gain device 4 times wider, 4 times the current | ss_hot 143.8, ff_cold 211.8, MMO headroom down to 24 mV |
| booster held at AC ground by 1 pF on rgc_gate | ss_hot 148.8, ff_cold 214.6 |
| larger ibias share in pbias (RVT 3 times longer, MPREF 1.8 um) | ss_hot 149.5, ss_cold 157.4, ff_cold 206.8 |
| CS1 current 1.5 times, MCS1 15 um, MCS1C 24 um | ss_hot 158.7, ff_cold 211.6, abs(Zt) at ss_hot 200 kOhm after trim |

None of them narrows the spread below 50 degrees, because each moves every corner by a similar amount. The changes were not kept.

## Fix

Not fixed. The spread can only shrink when most of the 180 degrees comes from stages whose lag does not depend on gm, that is two nodes that integrate the signal current into a capacitance with the parallel resistance at least five times the capacitive reactance at 940 MHz (lag 79 degrees or more, moving less than 2 degrees for a 10% change of the resistance), and the other stages wide enough to add less than 10 degrees each. That is a new signal path, not a resizing of this one.
