# Sustaining amplifier: sizing against the extracted loads

## What failed

Once the wire estimates left the schematic and apuro.toml simulated the drawn amplifier, the extracted
amplifier picked code 7, the last code, at every corner: 192.6 kOhm at 169.4 degrees (tt), 157.8 kOhm
at 162.6 degrees (ss_cold), 113.0 kOhm at 127.9 degrees (ss_hot) and 193.5 kOhm at 180.2 degrees
(ff_hot). Code 4 lagged 42 to 82 degrees more than 180. Each figure comes from

    signoff sim signoff/apuro.toml tia_ac --corner CORNER --samples 0 -j 1

with the extracted amplifier.

## Cause

Node phases at 940 MHz, schematic against extracted at the same intermediate sizes, put most of the extra lag in
the regulated cascode (15 degrees at rgc_in, 7 at rgc_out), at the coupling into cs1_in (12 degrees)
and in the first stage. The trim compensates lag by lowering the first stage's feedback resistance,
so every degree of lag costs gain at the picked code. The devices' own drain and gate capacitance
adds to the wiring, which is why narrower mirror and cascode devices later gained more than any
extra current did.

Removing every extracted capacitor on one net at a time (tt, code 6, an intermediate sizing) shows
where the wiring still costs the most:

| net | abs(Zt) gained (kOhm) | phase gained (deg) |
|---|---|---|
| cs1_in | 51 | 8.5 |
| xtrim.seg_e | 40 | 3.9 |
| cs1_out | 29 | 7.4 |
| res_drive | 19 | 4.4 |
| rgc_out | 17 | 2.7 |
| fvf_gate | 15 | 6.7 |
| sf_out | 15 | 1.7 |
| fb_a | 11 | 2.1 |
| xtrim.seg_a | 2 | 3.2 |

## What was tried

The figures in this section come from design sweeps, not from a project bench. The decks that
tia_ac writes were run again with the extracted amplifier of each trial (make netlist layout,
then signoff extract) in place of the old one. They gave the same figures as tia_ac wherever
both were run. "At 180 degrees" is abs(Zt) interpolated between the two codes around 180 degrees
at tt. It compares trials fairly, because abs(Zt) changes little from code 0 to code 6.

| change | result at tt |
|---|---|
| CRGC from 25.62 to 12 um | code 4 phase up 3.5 degrees, abs(Zt) unchanged |
| booster currents doubled (MBSFS, MBSTL) | the layout shorts vdda to vssa at 8 um per finger, and at 12 um MBSTL gives code 4 1.4 degrees and 14 kOhm more |
| input current 1.5 or 2 times with the mirror | code 4 phase up 13 or 20 degrees, abs(Zt) down 16 or 38 kOhm, MCAS below saturation at ss_hot |
| first stage current 1.5, 2 or 2.5 times | 1.5 times gives code 4 11 degrees and 52 kOhm more, 2 times another 13 kOhm, 2.5 times another 3 kOhm with MSFS at 17 mV at ss_hot |
| MFVC from 16 to 8 um (replica MREPC scaled) | code 4 up 7 degrees and 15 kOhm. 5 um leaves MIN 27 mV at ss_hot |
| CTOP and CBOT at 14 or 10 um | 3 kOhm less at 14 um, 22 kOhm less at 10 um |
| CBOT or CRGC turned over (bottom plate on the other net) | no change |
| RRET on seg_a in place of seg_e | 7 kOhm more, 0.7 degrees less, not kept |
| row reordered so that cs1_out, cs1_in and the cascode gate feed have shorter spans (four orders) | 7 to 33 kOhm less, because the capacitor columns then land elsewhere |
| output stage current 0.75 or 1.25 times | 8 or 9 kOhm less |
| input current 0.8 times with MMIR, MMD, MMO and MCAS narrowed and RFB at 6 um | at 180 degrees from 252 to 313 kOhm, with 0.17 mW less |
| MCAS 8 um, MRGCL 18 um | 330 kOhm at 180 degrees, but MBSTL keeps 5 mV at ss_cold |
| MCS1L and MPBIASH at L = 0.18 um (widths scaled) | at 180 degrees from 307 to 354 kOhm, MCS1L keeps 35 mV at ss_cold until both are about 1.4 times wider |
| output stage at L = 0.15 um (MCS2N, MCS2P, MCS2D, widths scaled) | code 4 up 8 to 9 degrees at tt and ss_cold, 5 to 10 kOhm more after trim |
| trim units from 6.5 to 5.5 um | ss_hot from 165.5 to 170.3 degrees at code 7, tt moves to code 5 |
| MCS2D at 1.125 um, to keep its ratio to MCS2N at L = 0.15 um | fails DRC (M1.b), so MCS2D is 1.2 um, which cost ss_hot 1 degree, won back by trim units of 5.2 um and RRGC at 24 um |

The two lines on the narrower mirror and cascode were the turn. Trials judged at a fixed code favour
anything that adds lead, but the trim already trades lead against gain, so the useful measure is
abs(Zt) at 180 degrees.
By that measure the narrower mirror and cascode win, and more current in the input stage loses. The
longer first-stage load and the shorter output devices then raised every corner by 7 to 14%.

## Fix

The amplifier was resized against the extracted loads. Every change has its reason beside the device
in the schematic.

| device | before | after |
|---|---|---|
| MFVS, MIN, MMIR (input current 25 to 30 uA, ratio 6.4) | 5.2, 1.0, 6.4 um | 6.24, 1.2, 7.68 um |
| MFVC, MREPC | 16, 8 um | 8, 2.67 um |
| MMD, MMO | 12 um | 17 um |
| MBSF | 4 um | 3.6 um |
| MRGCL | 18 um, L 0.25 um | 20 um, L 0.18 um |
| RRGC | 49.87 um | 24 um |
| CRGC | 25.62 um | 12 um |
| MPREFH (first stage 306 to 610 uA) | 4 um | 8 um, two fingers |
| MCS1, MCS1C | 12, 12 um | 24, 28 um |
| MPBIASH, MCS1L | 1.5, 18 um, L 0.13 um | 3, 36 um, L 0.18 um |
| RCGT, RCG, MCGD | 42, 71.98, 1 um | 64, 79, 0.5 um |
| RFB | 3.71 um | 6 um |
| MSHIFT | 0.85 um | 0.8 um |
| MSF, MSFS | 14, 40 um | 22 um (four fingers), 45 um |
| RF2 | 28.71 um | 40 um |
| MCS2N, MCS2P, MCS2D | 16, 32, 1.5 um, L 0.2 um | 12, 24, 1.2 um, L 0.15 um |
| trim units | 9.48 um | 5.2 um |
| RRET | 38.33 um | 60 um |

RCGT is longer and MCGD narrower so that cs1_cg follows vdda less at the same level at 1.08 V, which
MCS1C needs at ff_hot and MCS1 at ss_cold. The shorter trim units give a spare code on each side at
tt, ss_cold and ff_hot, and bring ss_hot inside 170 to 190 degrees at code 7. MCAS keeps 12 um at
180 uA, which raises rgc_gate, so MBSF, the wider MMO and the shorter MRGCL hold the stack inside
1.08 V with 50 mV left in MBSTL, MCAS and MMO.

## Results

Extracted amplifier, after trim:

    signoff sim signoff/apuro.toml tia_ac --corner CORNER --samples 0 -j 1

| corner | code | abs(Zt) (kOhm) | phase (deg) | code 4 (kOhm, deg) | largest step (deg) | headroom (mV) | compression (dB) | power (mW) | Rin (kOhm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 348.1 | 175.5 | 348.5, 166.2 | 19.1 | 55.6 (MMO) | 0.38 | 2.46 | 1.40 |
| ss_cold | 6 | 246.4 | 182.8 | 245.9, 164.6 | 16.9 | 50.7 (MBSTL) | 0.80 | 1.85 | 1.13 |
| ss_hot | 7 | 182.2 | 171.8 | 195.2, 136.1 | 17.5 | 53.1 (MMO) | 1.03 | 1.81 | 1.92 |
| ff_hot | 4 | 373.8 | 179.2 | 373.8, 179.2 | 15.9 | 55.3 (MCS1C) | 0.41 | 3.36 | 1.48 |

The headroom names the device by its drain, gate and source nets in the command log (MMO is
rgc_in, mirror_n, vssa).

Under mismatch at tt (`signoff sim signoff/apuro.toml tia_ac --corner tt --samples 16 -j 1`), abs(Zt)
after trim is 313.9 to 364.7 kOhm and the phase 173.1 to 187.8 degrees over the 16 samples.

With the extracted amplifier the closed loop at tt still starts
(`signoff sim signoff/apuro.toml loop --corner tt -j 1`: oscillates, growth time constant 0.486 us,
hv stress 2.70 V), and the equilibrium bench at tt gives 0.485 Vpp with a steepness of 84.5
(`signoff sim signoff/apuro.toml equilibrium --corner tt -j 1`, first run only). The other corners
of these benches, and handoff and amplitude_step, were not run on the extracted amplifier.

The local loops keep their margins on the extracted amplifier
(`signoff sim signoff/apuro.toml tia_step --corner CORNER -j 1`):

| corner | settle_ns | input (deg) | booster (deg) | stage 1 (deg) | stage 2 (deg) |
|---|---|---|---|---|---|
| tt | 10.3 | 87.4 | 76.8 | 83.7 | 145.6 |
| ss_cold | 8.5 | 91.5 | 87.6 | 111.4 | 106.0 |
| ss_hot | 13.6 | 88.2 | 81.9 | 86.5 | 102.2 |
| ff_hot | 9.7 | 88.6 | 75.9 | 76.3 | 110.3 |

## Still failing

| figure | limit | worst | where |
|---|---|---|---|
| abs(Zt) after trim | 300 kOhm | 182.2 kOhm | ss_hot, and 246.4 kOhm at ss_cold |
| spare code on each side | code 1 to 6 | code 7 | ss_hot |
| largest trim step | 10 deg | 19.1 deg | tt, and 15.9 to 17.5 degrees at the other corners |
| compression | 1 dB | 1.03 dB | ss_hot |
| Rin at 940 MHz | 1 kOhm | 1.92 kOhm | every corner |

ss_hot and ss_cold lack gain because the slow devices at 1.08 V leave little current per unit of
headroom. Each step that raised them also took the last millivolts of saturation from MBSTL, MCAS,
MMO, MSFS or MCS1. The next gain lies in the layout of cs1_in, the trim branch's seg_e and cs1_out.
Without its wiring, each of them alone gave 11 to 20% more abs(Zt) at tt in the table above.
