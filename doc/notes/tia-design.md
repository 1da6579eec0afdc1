# Sustaining amplifier: design notes

## Signal path

The input is a pMOS flipped voltage follower (MIN, MFVC) that holds res_sense near vdda - 0.35 V. MMIR copies the
input device 6.4:1 into the nMOS mirror MMD/MMO, whose output feeds rgc_in. The regulated cascode MCAS is boosted by a
pMOS follower (MBSF) driving an nMOS gain device (MBST), so rgc_in sits between 0.2 and 0.26 V at every corner. The
cascode load is the pMOS MRGCL, which is a diode at DC through RRGC and a current source at 940 MHz because CLP holds
its gate. CRGC couples the cascode current into cs1_in. The first stage is a cascoded nMOS common-source stage (MCS1,
MCS1C) with the feedback RFB + RFBDC and the trim array tia_trim in parallel with RFBDC. MSHIFT pulls about 2 uA
through RFBDC so that cs1_out sits 0.13 V above cs1_in, which the follower MSF needs at ss_cold. MSF is AC-coupled by
CCN and CCP into the complementary output stage MCS2N/MCS2P, which RF2 self-biases.

The DC sign of Zt is non-inverting (four inversions), so the stage poles must add 180 degrees of lag at 940 MHz.

## Bias

The bias block delivers a current that rises with temperature (about 7.1, 10 and 14.3 uA into ibias at ss_cold, tt
and ff_hot). The amplifier does not use it directly for its signal currents. It builds three gate lines:

| line | diode | current (ss_cold, tt, ff_hot) | feeds |
|---|---|---|---|
| pbias | MPBIAS | 11.3, 11.3, 12.2 uA | MBSFS, MBSTL, MNBS |
| nbias | MNB | 11.3, 11.6, 12.7 uA | MFVS, MSFS, MPREFH, MPTF |
| pbias_ptat | MPTD | 8.3, 11.2, 15.5 uA | MCGS, MCS2DS, MVR1 |

The pbias diode carries the sum of a share of ibias (MPREF) and a Vgs/R current (MVF), where MVF forces the Vgs of
MVT across RVT. The first share rises and the second falls with temperature and with fast process, so the sum is flat
within 8%. The input follower sink MFVS has L = 1 um, because at L = 0.5 um its channel-length modulation made the
input current 20 to 30 uA over the corners. pbias_ptat blends ibias (MPTR) with a flat share (MPTF) in a wide diode
for the two places that need a level that tracks temperature: the CS1 cascode gate and the output stage bias.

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
  ff_hot. With the ibias current the error reversed. A blend of the two in the wide diode MPTD (low Vdsat for MCGS)
  leaves at least 55 mV on every device.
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

## Results

tia_ac runs the whole macro (bias, detector and pump as loads). tia_step runs the amplifier alone with 10 uA bias.

| corner | code 4 abs(Zt) | code 4 phase | trim code | abs(Zt) | phase | headroom | compression |
|---|---|---|---|---|---|---|---|
| tt | 405 kOhm | 176.5 deg | 4 | 404.8 kOhm | 176.5 deg | 57 mV (MMO) | 0.39 dB |
| ss_cold | 330 kOhm | 168.2 deg | 5 | 313.0 kOhm | 178.1 deg | 55 mV (MCGS) | 0.70 dB |
| ff_hot | 391 kOhm | 188.6 deg | 3 | 411.6 kOhm | 180.1 deg | 60 mV (MFVC) | 0.42 dB |

The trim covers 155 to 213 degrees at tt, 154 to 208 at ss_cold and 168 to 218 at ff_hot. Rin is 1.45, 1.14 and
1.54 kOhm and Ro 0.92, 1.01 and 0.82 kOhm (tt, ss_cold, ff_hot). res_drive sits at 0.51, 0.36 and 0.64 V. The
amplifier draws 1.99 mW at tt (sum of the vdda currents of its devices at the operating point).

| corner | settle_ns | input | booster | stage 1 | stage 2 |
|---|---|---|---|---|---|
| tt | 29.0 | 99.4 | 80.7 | 81.1 | 120.2 |
| ss_cold | 21.0 | 99.8 | 89.4 | 116.9 | 116.0 |
| ff_hot | 27.8 | 100.2 | 78.1 | 74.2 | 124.2 |

The margins (degrees) come from Blackman's formula: a probe current into one node of each loop, once as built and
once with a controlling node of the loop held at AC ground by a 1 F capacitor.

## Misses

- The Leeson estimate of tia_ac is -101 to -105 dBc/Hz against the -110 dBc/Hz limit. The design before the flat
  bias gave -101.5 dBc/Hz at tt, so the floor is set by the amplifier's white output noise, not by the bias lines.
- The trim steps grow from 3 to 14 degrees toward code 7, because a binary series chain changes the feedback
  resistance linearly while the phase follows its logarithm.
- abs(Zt) after trim is 313 kOhm at ss_cold, below the 400 kOhm design target, and 405 kOhm at tt, below the
  650 kOhm long-term target.
- Not run: the closed-loop benches with this version.
