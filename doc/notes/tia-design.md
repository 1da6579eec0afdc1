# Sustaining amplifier: design notes

## Signal path

The input is a pMOS flipped voltage follower (MIN, MFVC) that holds res_sense near vdda - 0.35 V. MMIR copies the
input device 5.3:1 into the nMOS mirror MMD/MMO, whose output feeds rgc_in. The regulated cascode MCAS is boosted by a
pMOS follower (MBSF) driving an nMOS gain device (MBST), so rgc_in sits near 0.3 V at every corner. The cascode load is the pMOS MRGCL, which is a diode at DC
through RRGC and a current source at 940 MHz because CLP holds its gate. rgc_out therefore sits one Vsg below vdda
whatever the bias current, and RRGC sets the load seen by the signal. CRGC couples the cascode current into
cs1_in. The first stage is a cascoded nMOS common-source stage (MCS1,
MCS1C) with the feedback RFB + RFBDC and the trim array tia_trim in parallel with RFBDC. MSHIFT pulls about 2 uA
through RFBDC so that cs1_out sits 0.13 V above cs1_in, which the follower MSF needs at ss_cold. MSF is AC-coupled by
CCN and CCP into the complementary output stage MCS2N/MCS2P, which RF2 self-biases.

The DC sign of Zt is non-inverting (four inversions: the pMOS-to-nMOS mirror, the cascode node, CS1 and CS2), so the
stage poles must add 180 degrees of lag at 940 MHz.

## Probe nodes

| node | what it shows |
|---|---|
| x1.fvf_gate | input follower loop |
| x1.rgc_in | cascode input, near 0.3 V |
| x1.rgc_gate | booster output |
| x1.rgc_out | cascode output, before CRGC |
| x1.cs1_in | CS1 input (virtual ground) |
| x1.cs1_out | CS1 output |
| x1.sf_out | follower output |
| x1.cs2_gp, x1.cs2_gn | output stage gates |

## Failures met and their fixes

- Polarity. With one current mirror the chain has three inversions and is inverting at DC, which would need 360
  degrees of pole lag at 940 MHz. A pMOS input and a second (nMOS) mirror add the fourth inversion.
- Cascode headroom. A single pMOS common-source booster on an nMOS cascode needs |Vthp| above the cascode Vgs and
  fails at ss_cold. The booster input is therefore a pMOS follower that lifts rgc_in by one Vsg before the nMOS gain
  device, which keeps rgc_in at 0.24 to 0.32 V over the corners.
- Level for the follower. With the cascode current flowing in the CS1 feedback resistor the follower output fell to
  0 V at ss_cold, and a large feedback resistor gave a large offset. The cascode now has its own load (RRGC) and is
  AC-coupled into CS1, and MSHIFT sets a small, defined shift across RFBDC.
- Bias nodes. Without bypass capacitors the drain-gate capacitance of the large current sources put signal on
  ibias and pbias_hi, which cut the CS1 gain at 940 MHz from about 6 to 3.5. Each shared bias node now has a 1 pF
  cap_cmim.
- Parasitics of long rppd. Feedback resistors of 60 to 160 kOhm carry 10 to 30 fF to the substrate and moved the
  phase by 35 degrees against ideal resistors. The DC path, the return resistor and the trim segments were cut to
  60, 20 and 8 to 43 kOhm.
- Trim steps. The phase of the GBW-limited stages moves with the logarithm of the feedback resistance, so a binary
  series chain gives large steps at the low-resistance end (up to 11 degrees at code 6 to 7) and small ones at the
  other end.

- Cascode load. A plain resistor from vdda carried the whole cascode current, so its drop followed the bias
  current. The bias block delivers about 14 uA at ff_hot, and rgc_out fell to 0.32 V (MCAS 360 mV into triode).
  A pMOS current source in parallel does not cure it, because the difference of two currents varies even more.
  The diode-connected load MRGCL with its gate filtered by RRGC and CLP fixes the level and raises the gain.
- Transimpedance. Doubling the input mirror ratio (2.7 to 5.3) put twice the signal current into the
  cascode node, which is the largest single gain step. A stronger source follower gave only 3%.
- Settling. The recovery tail of the AC couplings disappeared with the active cascode load, and the step now
  settles in 22 to 26 ns.

## Results

tia_ac runs the whole macro (bias, detector and pump as loads). tia_step runs the amplifier alone with 10 uA
bias. Scratch sweeps with the amplifier and detector and an ideal bias current (8, 10 and 14.3 uA at ss_cold,
tt and ff_hot) are marked.

| corner | code | abs(Zt) | phase | trim range | headroom | source |
|---|---|---|---|---|---|---|
| tt | 4 | 434 kOhm | 176.4 deg | 155 to 209 deg | 78 mV (MCS1) | tia_ac |
| ss_cold | 7 | 229 kOhm | 183 deg | 131 to 183 deg | 52 mV (MCGS) | scratch, 8 uA |
| ss_cold | 6 | 289 kOhm | 186 deg | 151 to 199 deg | -10 mV (MCGS) | scratch, 10 uA |
| ff_hot | 0 | 515 kOhm | 186 deg | 186 to 233 deg | 53 mV (MIN) | scratch, 14.3 uA |

At tt, tia_ac gives Rin 1.65 kOhm, Ro 1.01 kOhm, res_drive at 0.47 V, compression 0.49 dB and about 1.73 mW.

| corner | settle_ns | input | booster | stage 1 | stage 2 |
|---|---|---|---|---|---|
| tt | 21.6 | 93.9 | 74.5 | 80.2 | 120.4 |
| ss_cold | 23.5 | 94.3 | 81.0 | 98.7 | 116.0 |
| ff_hot | 25.9 | 97.1 | 72.9 | 80.3 | 124.2 |

The margins come from Blackman's formula: a probe current into one node of each loop, once as built and once with a
controlling node of the loop held at AC ground by a 1 F capacitor.

## Misses

- abs(Zt) after trim is 230 to 290 kOhm at ss_cold, below the 300 kOhm limit, and the design target of 400 kOhm
  at every corner is met only at tt and ff_hot.
- The phase at a fixed code moves by about 60 degrees from ss_cold to ff_hot, mostly at rgc_in, and about half of
  it follows the bias current. The trim range of about 50 degrees only just reaches 180 degrees at both ends.
- Trim steps reach 13 to 15 degrees at the low-resistance end, because a binary series chain changes the feedback
  resistance linearly while the phase follows its logarithm.
- MCGS loses its headroom at ss_cold with 10 uA, because its gate voltage and the cascode gate level set by RCG and
  MCGD do not track.
- With the present bias block, the operating point of tia_ac fails at ss_cold and ff_hot (in the bias npn), so
  those rows come from the scratch sweeps only.
- Not run: compression at ss_cold and ff_hot, the crossings.
