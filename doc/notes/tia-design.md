# Sustaining amplifier: design notes

## Signal path

The input is a pMOS flipped voltage follower (MIN, MFVC) that holds res_sense near vdda - 0.35 V. MMIR copies the
input device 6.4:1 into the nMOS mirror MMD/MMO, whose output feeds rgc_in. The regulated cascode MCAS is boosted by a
pMOS follower (MBSF) driving an nMOS gain device (MBST), so rgc_in sits between 0.2 and 0.26 V at every corner. The
cascode load is the pMOS MRGCL, which is a diode at DC through RRGC and a current source at 940 MHz because CLP holds
its gate. CRGC couples the cascode current into cs1_in. The first stage is a cascoded nMOS common-source stage (MCS1,
MCS1C) with the feedback RFB + RFBDC and the trim array tia_trim in parallel with RFBDC. The cascode gate cs1_cg is fed
from vdda through RCGT into RCG and the diode MCGD. MSHIFT pulls about 2 uA through RFBDC so that cs1_out sits 0.14 V
above cs1_in, which the follower MSF and its sink MSFS need at 1.08 V. MSF is AC-coupled by
CCN and CCP into the complementary output stage MCS2N/MCS2P, which RF2 self-biases.

The DC sign of Zt is non-inverting (four inversions), so the stage poles must add 180 degrees of lag at 940 MHz.

## Bias

The bias block delivers a current that rises with temperature (about 7.1, 10 and 14.3 uA into ibias at ss_cold, tt
and ff_hot). The amplifier does not use it directly for its signal currents. It builds three gate lines:

| line | diode | current (ss_cold, tt, ff_hot) | feeds |
|---|---|---|---|
| pbias | MPBIAS | 11.3, 11.3, 12.2 uA | MBSFS, MBSTL, MNBS |
| nbias | MNB | 11.3, 11.6, 12.7 uA | MFVS, MSFS, MPREFH, MPTF |
| pbias_ptat | MPTD | 8.3, 11.2, 15.5 uA | MCS2DS, MVR1 |

The pbias diode carries the sum of a share of ibias (MPREF) and a Vgs/R current (MVF), where MVF forces the Vgs of
MVT across RVT. The first share rises and the second falls with temperature and with fast process, so the sum is flat
within 8%. The input follower sink MFVS has L = 1 um, because at L = 0.5 um its channel-length modulation made the
input current 20 to 30 uA over the corners. pbias_ptat blends ibias (MPTR) with a flat share (MPTF) in a wide diode
for the output stage bias, which needs a level that tracks temperature.

## Phase trim

The trim array (tia_trim) is a series branch of rppd segments between two cap_cmim DC blocks (CTOP, CBOT), placed across RFBDC in the CS1 feedback. RRET holds the segments at vssa, so the nMOS switches see their full gate drive at 1.08 V. Every segment is built from one unit, 5.2 um by 0.5 um, repeated in series, so the segments match when drawn.

| segment | units | shorted by | pin |
|---|---|---|---|
| RSEG4A to RSEG4D | 4 | MSW2 | trim2 |
| RSEG2A, RSEG2B | 2 | MSW1 | trim1 |
| RSEG1 | 1 | MSW0 | trim0 |
| RSEG0 | 1 | fixed | |

A set bit shorts its segment, so code 7 leaves one unit in the branch and gives the least lag. tia_ac sweeps the eight codes and picks the one nearest 180 degrees. With the 9.48 um units of the circuit before the resize, the phase followed 117.6 deg + 640.7 deg/(n + 5.26) at tt, where n is the number of units left in the branch, so the steps grow toward code 7 (see the note "Sustaining amplifier: trim step law").

## Probe nodes

| node | what it shows |
|---|---|
| x1.fvf_gate | input follower loop |
| x1.rgc_in | cascode input |
| x1.rgc_out | cascode output, before CRGC |
| x1.cs1_in | CS1 input |
| x1.cs1_out | CS1 output |
| x1.sf_out | follower output |
| x1.cs2_gp, x1.cs2_gn | output stage gates |
| x1.vr_a | Vgs of MVT, across RVT |

## Results

The sizes were changed afterwards against the extracted loads (see the note "Sustaining amplifier: sizing against the extracted loads", which holds the present figures). The figures of this section belong to the circuit before that change, with 2 fF wire estimates on the signal nets. All of them are from the schematic. tia_ac runs the whole macro (bias, detector and pump as loads) and was run with

    signoff sim signoff/apuro.toml tia_ac --corner CORNER --samples 0 -j 2        (tt, ss_cold, ss_hot, ff_hot)
    signoff sim bench/crossings.toml tia_ac --corner CORNER --samples 0 -j 2      (the crossings)

abs(Zt) and phase are at 940 MHz after trim, and code 4 is the untrimmed code. The phase per 10 fF is the change of the picked code's phase with 10 fF more at res_sense or at res_drive. tia_ac takes it from the port's own impedance as the angle of 1/(1 + jwCZ), which for the AC analysis equals a run with the capacitor added and needs no further operating point. At tt both ways give -4.97 and -3.01 degrees. The headroom names the device with the least Vds - Vdsat. The power is the amplifier's own vdda power at the operating point (amplifier_power_mw).

| corner | code | abs(Zt) (kOhm) | phase (deg) | code 4 (kOhm, deg) | largest step (deg) | Rin (kOhm) | Ro (kOhm) | per 10 fF sense, drive (deg) | headroom (mV) | compression (dB) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 409.3 | 175.6 | 409.3, 175.6 | 14.1 | 1.44 | 0.92 | -5.0, -3.0 | 57 (MMO) | 0.39 | 1.98 |
| ss_cold | 5 | 305.1 | 176.2 | 321.8, 167.6 | 16.7 | 1.14 | 1.02 | -3.9, -3.3 | 54 (MCS1) | 0.73 | 1.45 |
| ss_hot | 7 | 151.7 | 179.4 | 251.6, 138.1 | 18.3 | 2.01 | 0.96 | -6.9, -3.1 | 55 (MSFS) | 1.07 | 1.46 |
| ff_hot | 3 | 428.9 | 179.4 | 397.4, 187.8 | 11.0 | 1.54 | 0.81 | -5.3, -2.7 | 60 (MFVC) | 0.42 | 2.77 |
| ff_low_hot | 5 | 251.9 | 180.0 | 275.6, 172.4 | 12.1 | 1.82 | 0.83 | -6.3, -2.8 | 54 (MSFS) | 0.92 | 1.88 |
| tt_low_hot | 6 | 207.3 | 175.1 | 267.3, 153.4 | 15.4 | 1.95 | 0.90 | -6.8, -2.9 | 56 (MSFS) | 0.96 | 1.64 |
| ff_cold | 0 | 568.8 | 187.3 | 477.0, 207.5 | 11.0 | 1.01 | 0.89 | -3.4, -2.9 | 56 (MMO) | 0.24 | 2.67 |
| ff_cold_slow_passives | 4 | 600.7 | 184.1 | 600.7, 184.1 | 15.8 | 1.17 | 0.88 | -4.0, -2.9 | 50 (MMO) | 0.22 | 2.36 |
| ss_cold_fast_passives | 0 | 282.6 | 180.1 | 251.4, 195.4 | 11.5 | 0.95 | 1.02 | -3.3, -3.3 | 19 (MBSTL) | 0.97 | 1.71 |
| ff_hot_slow_passives | 6 | 360.6 | 182.5 | 484.9, 157.5 | 16.8 | 1.88 | 0.84 | -6.5, -2.7 | 51 (MFVC) | 0.36 | 2.37 |

Under mismatch at tt (signoff sim signoff/apuro.toml tia_ac --corner tt --samples 16 -j 2), abs(Zt) after trim is 337 to 439 kOhm and the phase 174.2 to 184.1 degrees over the 16 samples, with the code picked for each sample.

tia_step runs the amplifier alone with a 10 uA bench bias (signoff sim signoff/apuro.toml tia_step --corner CORNER -j 2, and bench/crossings.toml for the crossings). The margins (degrees) come from Blackman's formula: a probe current into one node of each loop, once as built and once with a controlling node of the loop held at AC ground by a 1 F capacitor.

| corner | settle_ns | input | booster | stage 1 | stage 2 |
|---|---|---|---|---|---|
| tt | 28.9 | 99.5 | 80.8 | 81.6 | 120.2 |
| ss_cold | 20.7 | 99.2 | 89.8 | 128.3 | 115.8 |
| ss_hot | 27.5 | 91.5 | 83.7 | 85.8 | 118.5 |
| ff_hot | 27.8 | 100.1 | 78.1 | 74.8 | 124.3 |
| ff_low_hot | 29.4 | 94.4 | 80.5 | 78.6 | 122.2 |
| tt_low_hot | 32.9 | 92.5 | 82.1 | 81.4 | 120.3 |
| ff_cold | 20.6 | 107.2 | 76.7 | 93.2 | 123.3 |
| ff_cold_slow_passives | 26.7 | 107.4 | 77.5 | 93.2 | 122.6 |
| ss_cold_fast_passives | 15.4 | 104.9 | 93.5 | 129.6 | 116.3 |
| ff_hot_slow_passives | 35.8 | 98.0 | 78.7 | 73.6 | 123.8 |

## Misses

| figure | target | worst | where |
|---|---|---|---|
| abs(Zt) after trim | 400 kOhm (limit 300) | 151.7 kOhm | ss_hot, and 207 to 305 kOhm at tt_low_hot, ff_low_hot, ss_cold_fast_passives, ss_cold, ff_hot_slow_passives |
| spare code on each side | picked code 1 to 6 | code 7 at ss_hot, code 0 at ff_cold and ss_cold_fast_passives | |
| largest trim step | 10 deg | 18.3 deg | ss_hot, and above 10 deg at every corner |
| headroom | 50 mV | 19 mV (MBSTL) | ss_cold_fast_passives only |
| compression | 1 dB | 1.07 dB | ss_hot |
| Rin at 940 MHz | 1 kOhm | 2.01 kOhm | every corner but ss_cold_fast_passives (0.95 kOhm) |
| Leeson estimate (stretch) | -110 dBc/Hz | -99.2 dBc/Hz | ff_cold_slow_passives |

The untrimmed phase spreads over 69 degrees between ss_hot and ff_cold. In design sweeps of the macro (not a project bench), the phase at code 4 at tt moves by -8.6 and +7.5 degrees for 1.08 and 1.32 V, by +13 and -13 degrees for -40 and 85 C, by +1.4 and +0.2 degrees for ss and ff devices, and by -13.7 degrees for slow rppd. The notes "Sustaining amplifier: phase spread over corners and crossings", "gain and headroom at low supply and high temperature", "trim step law" and "input resistance at 940 MHz" give the causes and what was tried. Of those, only the cascode gate feed was kept. The amplifier needs a signal path whose lag comes mostly from two integrating nodes, with a trim whose phase is linear in its switched conductance, before these rows can be met.

## Failures met and their fixes

- Polarity. With one current mirror the chain has three inversions and is inverting at DC, which would need 360
  degrees of pole lag at 940 MHz. A pMOS input and a second (nMOS) mirror add the fourth inversion.
- Cascode headroom. A single pMOS common-source booster on an nMOS cascode needs |Vthp| above the cascode Vgs and
  fails at ss_cold. The booster input is therefore a pMOS follower that lifts rgc_in by one Vsg before the nMOS gain
  device.
- Level for the follower. With the cascode current flowing in the CS1 feedback resistor the follower output fell to
  0 V at ss_cold. The cascode now has its own load and is AC-coupled into CS1, and MSHIFT sets a small, defined shift
  across RFBDC.
- Bias nodes. Without bypass capacitors the drain-gate capacitance of the large current sources put signal on the
  bias lines, which cut the CS1 gain at 940 MHz from about 6 to 3.5. Each shared bias line has a cap_cmim.
- Parasitics of long rppd. Feedback resistors of 60 to 160 kOhm carry 10 to 30 fF to the substrate and moved the
  phase by 35 degrees against ideal resistors. The DC path, the return resistor and the trim segments were kept
  short.
- Cascode load. A plain resistor from vdda carried the whole cascode current, so its drop followed the bias current
  and MCAS went into triode at ff_hot. The diode-connected load MRGCL with its gate filtered by RRGC and CLP fixes the
  level.
- Phase against corner. With every current copied from ibias, the signal currents moved 2.5 to 3 times from ss_cold
  to ff_hot (the L = 0.13 um mirrors add to the factor 2 of ibias), and the phase at code 4 moved from 135 to 206
  degrees, 45 degrees of it at rgc_in and cs1_in. A local constant-gm core does not help, because ibias already keeps
  the gm of L = 0.5 um devices constant. It is the short signal devices whose gm drops at hot. The flat pbias and
  nbias lines and the long MFVS cut the spread at code 4 to 20 degrees.
- CS1 cascode gate. With a flat current in RCG, cs1_cg was too high for MCGS at ss_cold and too low for MCS1C at
  ff_hot. With the ibias current the error reversed. A blend of the two in the wide diode MPTD left 55 mV at the
  three first corners, but at 1.08 V and 85 C cs1_cg sat 0.127 V below vdda and MCGS lost 29 mV of saturation
  (ss_hot). RCGT, a resistor from vdda, now feeds cs1_cg, because a resistor has no Vdsat to lose. MSHIFT is 0.85 um
  wide, which lifts sf_out enough to keep MSFS above 50 mV at 85 C.
- Narrow mirrors. Devices narrower than 1 um copy with a ratio that changes over the corners (narrow-width
  threshold), so the small shares use w = 1 um and a longer L instead.
- Output level. With a flat output bias, res_drive sat at 0.30 to 0.34 V at ss_cold and the compression reached 1.0 to
  1.4 dB. MCS2DS now runs from pbias_ptat, and MCS2P is wider, which lifts res_drive to 0.36 V there.
- Operating point of the macro. Some size sets stop the operating point of tia_ac at ss_cold with "timestep too
  small" in the bias block npn (xapuro.xbias.xq1), and some give a singular-matrix warning at fb_a. A local loop from
  MVR1 on pbias made this worse, so MVR1 runs from pbias_ptat. You must rerun all three corners after any size change.
- Gain and phase at tt. The trim picks the code nearest 180 degrees. RRGC, the segment RSEG0 and the mirror ratio
  move gain and phase together along one line at a given power, so 404.8 kOhm at 176.5 degrees (code 4) is the most
  that is reached at tt within 2.0 mW. Code 5 gives 185.5 degrees at 367 kOhm.

