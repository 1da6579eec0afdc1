# Sustaining amplifier: third attempt at the phase spread and the gain at ss_hot

## What failed

After trim the amplifier gives 151.7 kOhm at 179.3 degrees at ss_hot, at code 7, the last code, against the specification's 300 kOhm. The untrimmed phase (code 4) spreads 69.4 degrees between ss_hot (138.1 degrees) and ff_cold (207.5 degrees), which no 3-bit trim with steps of 10 degrees or less can cover. This attempt looked for a change within the specified blocks that cuts that spread to about 50 degrees. None was found, and the circuit is unchanged.

## Where the lag comes from

The table splits the lag at code 4 between the stages, from 0 V current probes at the MMIR drain, the MMO drain, the MCAS drain and the CRGC branch, and from the node voltages of cs1_out and sf_out. The last five columns hold tt with one parameter moved (1.08 V, 1.32 V, -40 C, 85 C, slow rppd). The figures come from design sweeps of the macro (operating point and AC at 940 MHz with the tia_ac loads and corner libraries, schematic), not from a project bench. Their code 4 phases equal those of tia_ac at every corner that was run both ways.

| stage (lag, deg) | tt | ss_cold | ss_hot | ff_cold | 1.08 V | 1.32 V | -40 C | 85 C | slow rppd |
|---|---|---|---|---|---|---|---|---|---|
| input follower to the MMIR current | 59.6 | 53.2 | 65.9 | 58.7 | 60.1 | 59.8 | 55.9 | 63.3 | 59.7 |
| nMOS mirror MMD/MMO | 19.1 | 16.4 | 18.8 | 15.4 | 18.7 | 18.9 | 17.0 | 20.6 | 20.1 |
| regulated cascode MCAS | 13.7 | 14.2 | 15.9 | 9.3 | 14.3 | 12.7 | 12.4 | 14.8 | 15.5 |
| current split at rgc_out into CS1 | 19.1 | 16.0 | 19.2 | 13.2 | 17.9 | 18.6 | 16.8 | 20.5 | 22.0 |
| CS1, cs1_in current to cs1_out | 30.0 | 46.4 | 54.6 | 19.3 | 39.4 | 23.9 | 28.2 | 34.5 | 35.3 |
| follower MSF | 20.1 | 17.7 | 21.2 | 19.2 | 20.0 | 20.3 | 18.6 | 21.7 | 20.7 |
| output stage | 22.8 | 27.8 | 26.3 | 17.4 | 23.1 | 22.3 | 22.7 | 22.3 | 24.9 |
| code 4 phase (deg) | 175.6 | 168.3 | 138.1 | 207.5 | 166.5 | 183.5 | 188.4 | 162.3 | 161.8 |

The supply spread (17 degrees from 1.08 to 1.32 V) sits almost entirely in CS1 (15.5 degrees). The CS1 current moves from 258 to 351 uA over that range, because every mirror on the way compounds its channel-length modulation. MPREF and MNBS add 6 and 9% to pbias and nbias, MPREFH takes pbias_hi from 25.8 to 30.8 uA, and MCS1L (L = 0.13 um, 0.33 to 0.57 V of Vsd against the diode's fixed Vsg) adds 14% more. The temperature spread (26 degrees at tt) is spread over every stage, with the largest shares in the input (7.4) and CS1 (6.3). The input current falls from 28.2 to 22.7 uA between -40 and 85 C. nbias loses 8% of that range, and MFVS (L = 1 um), which does not match the nbias diode (L = 0.5 um), loses another 12%. Slow rppd acts mostly through CS1 (5.3) and the current split at rgc_out (2.9).

CS1 is the stage to change. Its closed loop has two poles near 940 MHz, so a 10% change of gm moves its lag by several degrees, and it lags 19 degrees at ff_cold but 55 degrees at ss_hot.

## What was tried

Each line is one change against the present circuit, from the same design sweeps. The phase is at code 4, and the trimmed figure is at the code nearest 180 degrees.

| change | result |
|---|---|
| MPREF, MNBS and MPREFH at L = 2 um, widths set for the same currents at tt (1.9, 14 and 8 um) | code 4 at tt 169.0 and 182.6 deg at 1.08 and 1.32 V. nbias now falls from 13.5 to 9.8 uA between -40 and 85 C, and code 4 at tt moves from 198.3 to 150.8 deg. ss_hot 137.3 deg, ff_cold 211.2 deg |
| the same, with MCS1L and MPBIASH at L = 0.2 um | abs(Zt) up by about 20%, phase down by about 8 deg. ss_hot 168.0 kOhm at code 7, ff_cold 206.1 deg |
| MCS1L and MPBIASH at L = 0.2 or 0.3 um alone | the CS1 current still moves by 12% each way with supply. ss_hot 129.6 or 119.8 deg |
| CS1 reference from ibias, half or all (an nMOS on ibias beside MPREFH) | all: ss_hot 151.9 deg and 195.6 kOhm at code 4, 123.5 kOhm at code 7. half: ss_cold picks code 6 at 276.5 kOhm |
| input sink MFVS from ibias, half or all | all: the temperature spread at tt falls to 20.7 deg and abs(Zt) rises by 10%, but ss_cold falls to 161.7 deg (code 6, 281.8 kOhm) and ff_cold rises to 214.5 deg (code 0 at 192.4 deg), because ibias is 7.1 uA at ss_cold and 9.0 uA at ff_cold |
| 30 or 60 fF of cap_cmim from cs1_in or rgc_out to vssa | more lag at every corner, but the spread between ss_hot and ff_cold stays at 70 to 73 deg |
| the trim branch taken out (RFB and RFBDC only) | ss_hot 112.3 deg, ff_cold 170.7 deg, so the trim branch itself accounts for 11 deg of the spread |
| RRGC twice as long | ss_hot 156.4 kOhm at code 7, ss_cold picks code 6 at 270.4 kOhm |
| MCS1 16 um (4 fingers) | ss_hot 163.5 kOhm at code 7, MSFS keeps 33.7 mV at ss_hot and 33.4 mV at tt_low_hot |
| MCS1 16 um and MRGCL 12 um | 5 to 12% more abs(Zt) after trim at every corner (ss_hot 164.4 kOhm at code 7), but MCAS keeps 20.4 mV at ss_cold (signoff sim signoff/apuro.toml tia_ac --corner ss_cold, headroom_mv) |
| MCS1 16 um and MSHIFT 1.1 um | ss_hot 157.4 kOhm at code 7, tt picks code 5 at 390.2 kOhm instead of code 4 at 409.3 kOhm |
| MCAS 8 um | phase up 3 to 4 deg at every corner, ss_hot 155.5 kOhm at code 7, ff_cold 190.1 deg at code 0, MCAS keeps 16.8 mV at ss_cold_fast_passives |

None of them was kept. The bias changes move one part of the spread onto another, because the bias block's ibias depends on process as well as on temperature, and the lines that are flat in temperature are not flat in supply. The sizing changes move every corner by about the same amount, and the best of them gains 4 to 8% at ss_hot while it takes headroom or gain from another corner.

## Present state

The circuit is the one described in the note "Sustaining amplifier: design notes". The figures are from the schematic.

    signoff sim signoff/apuro.toml tia_ac --corner CORNER --samples 0      (tt, ss_cold, ss_hot, ff_hot)
    signoff sim bench/crossings.toml tia_ac --corner CORNER --samples 0    (the crossings)

| corner | code | abs(Zt) (kOhm) | phase (deg) | code 4 (kOhm, deg) | largest step (deg) |
|---|---|---|---|---|---|
| tt | 4 | 409.3 | 175.6 | 409.3, 175.6 | 14.1 |
| ss_cold | 5 | 308.7 | 176.0 | 324.8, 168.3 | 16.6 |
| ss_hot | 7 | 151.7 | 179.3 | 251.6, 138.1 | 18.3 |
| ff_hot | 3 | 428.1 | 179.0 | 396.6, 187.4 | 11.0 |
| ff_low_hot | 5 | 251.9 | 179.7 | 275.7, 172.1 | 12.1 |
| tt_low_hot | 6 | 207.4 | 175.0 | 267.3, 153.3 | 15.4 |
| ff_cold | 0 | 568.8 | 187.3 | 477.0, 207.5 | 11.0 |
| ff_cold_slow_passives | 4 | 594.5 | 182.4 | 594.5, 182.4 | 15.9 |
| ss_cold_fast_passives | 0 | 282.8 | 180.2 | 251.4, 195.4 | 11.3 |
| ff_hot_slow_passives | 6 | 358.9 | 181.9 | 482.3, 156.8 | 16.8 |

At ff_hot the operating point of tia_ac does not converge (see the note "Sustaining amplifier: operating point of the AC bench at ff_hot"). The ff_hot row comes from the same bench with source stepping added to its deck.

## What the next attempt needs

A fix of the spread needs a signal path in which CS1 no longer sets most of the lag with two gm-dependent poles near 940 MHz. Adding capacitance at the existing nodes does not do it, because the resistive part of those nodes (the CS1 input impedance, R/(1 + A)) stays comparable to the capacitive one. Two steps are known to help and can be carried into such a path. The CS1 current must be made independent of supply, which needs the pMOS load and its reference to see the same Vsd (cs1_out sits 0.33 to 0.57 V below vdda) and long devices in the reference chain. The input current must rise slightly with temperature, from a bias that does not also follow process.
