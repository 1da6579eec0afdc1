# Sustaining amplifier: layout

The amplifier and its trim array are drawn as one flat cell, tia, by `layout/tia.tcl`, which Magic runs
in `build/layout/` from `make layout`. Every device comes from the kit's generators through
`magic::gencell`, and the wiring is plain rectangles with no router. `layout/extblock.py` then adds
EXTBlock (111/0) over each rppd, which Magic does not write. The script reads every size (w, l, ng of
the MOS, w and l of the rppd and cap_cmim) from `build/xschem/tia.spice` and holds only the
connectivity, the order of the groups and a few finger counts, so a resize needs `make netlist layout`
and no edit.

![layout](../tia_layout.png)

The picture is made by `$PYTHON_EXE doc/layout_png.py` from `build/layout/tia.gds`. The cell is
259.3 x 86.7 um.

## Floorplan

The devices stand on one baseline in groups that follow the signal from left to right. Each group is
placed 1 um apart from the last, and the script prints the extent of every group in
`build/layout/magic.log`.

| group | devices | x (um) |
|---|---|---|
| input | MREPD, MREPC, RREP, MFVS, MFVC, MIN, MMIR | 0 to 37 |
| bias | MBIAS, MPREF, MVT, MVF, RVT, MVR1, MNB, MNBS, MPBIAS | 37 to 73 |
| mirror | MDUMMY1, MMD/MMO, MDUMMY2, MCAS | 73 to 87 |
| booster | MBST, MBSTL, MBSFS, MBSF | 87 to 105 |
| load | MRGCL, RRGC | 105 to 117 |
| cascode gate feed | MCGD, RCG, RCGT | 117 to 128 |
| first stage | MSHIFT, MCS1, MCS1C, MCS1L, MSF | 128 to 151 |
| feedback | RFBDC, RFB | 151 to 162 |
| trim | RRET, dummy, RSEG0 to RSEG4A, dummy, MSW0 to MSW2 | 162 to 192 |
| output | MSFS, MCS2D, MCS2DS, RBN, MCS2N, MCS2P, RF2 | 192 to 235 |
| output bias | MPTR, MPTF, MPTD, MPREFH, MPBIASH | 235 to 257 |

The main bias group stands between the input follower and the mirror, whose sinks and booster it
feeds. The bias of the first-stage load and of the output stage (pbias_hi, pbias_ptat) is built at the
right end beside the output stage. The follower MSF stands at the end of the first stage, so that
cs1_out joins MCS1C, MCS1L, MSF and RFB within 22 um. The trim chain is drawn from seg_e at its
left, next to RFBDC and RRET, to seg_a at its right beside the switches.

Every device terminal leaves on its own vertical Metal3 drop to a Metal2 track under the row. A
track carries one net and spans only that net's own drops, packed from the left. The nets that cost
the most transimpedance per fF (cs1_in, seg_e, cs1_out, rgc_gate, rgc_out, fvf_gate, fb_a) are
packed first, take the tracks nearest the row, and keep an empty track below them. The supplies run
as two rails below the tracks, and a substrate tap strip between the row and the tracks takes every
vssa drop directly.

The capacitors stand 12.5 um above the baseline, clear of the MOS, each in a column centred over the
drops of its own nets. CRGC, CBOT, CTOP, CCN and CCP stand alone in their columns, and each of their
plates comes down on a Metal4 riser at the free place nearest its own net. The bias capacitors are
stacked two high (CBF with CVR, CBN with CBP, CLP with CBCG, CBPT with CBPH). With the earlier
stacking, capacitors 2 um above the baseline, over the devices, gave 16.8 kOhm less at tt than at
12.5 um, and 20 and 32 um lost 2 and 6 kOhm to the longer risers (in the design harness described
under Gain at 940 MHz).

The resonator pins res_sense and res_drive leave their tracks on a Metal3 stub down to the lower edge
of the cell. The other ports are labelled on their tracks or rails, and the probed nets (fvf_gate,
rgc_in, rgc_out, rgc_shift, cs1_in, cs1_mid, cs1_out, sf_out, cs2_gp, cs2_gn, vr_a) on their tracks,
all in the top cell.

A device's signal drain sits on inner strips, which each serve two fingers, and its supply side or
source takes the outer strips. MCS1C, MCS1L, MBSFS and MBSTL are drawn with an even finger count for
this (4, 4, 2 and 2), and MREPD with 8 fingers to keep the row low.

## Matching

| devices | arrangement |
|---|---|
| MMD, MMO | one four-finger instance, drains in ABBA order, common gate and source, a shorted dummy on each side |
| MIN, MMIR | side by side in the same orientation (unequal finger widths, so no common instance) |
| MCS1, MCS1C | side by side, same orientation |
| MMO, MCAS | side by side, same orientation, with the right-hand dummy between them |
| trim segments | eight equal units in a row with a shorted dummy unit at each end |

LVS drops the shorted dummies.

## Results

The schematic holds no wire estimates, so LVS and every bench see the same circuit, and apuro.toml
simulates the extracted amplifier in every bench.

| figure | value | command |
|---|---|---|
| area (tia.area_um2) | 22,480 um2 (259.3 x 86.7 um) | `signoff run signoff/tia.toml -j 2` |
| wiring capacitance (tia.wiring_fF) | 681 fF | same |
| DRC | no violation | same |
| LVS | match | same |
| planted fault tests/faults/tia_mirror_finger.patch | caught by LVS (MMD drawn 8.5 um, MMO 25.5 um) | same |

| corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tia_step settle_ns, extracted | 10.3 | 8.4 | 13.6 | 9.7 |

Extracted capacitance of the signal path, summed over the net in `build/extracted/tia.spice` after
`signoff extract signoff/apuro.toml tia`. The third column leaves out what couples across the net's own
coupling capacitor (CRGC, CCN, CCP, CTOP, CBOT), where it does no harm. The last column is the same sum
for the single-row layout that this one replaced.

| net | all (fF) | without the coupling across its own MIM (fF) | single row, all (fF) |
|---|---|---|---|
| res_sense | 9.2 | 9.2 | 7.7 |
| fvf_gate | 8.7 | 8.7 | 8.9 |
| mirror_n | 13.7 | 13.7 | 10.8 |
| rgc_in | 14.0 | 14.0 | 13.0 |
| rgc_shift | 8.2 | 8.2 | 7.6 |
| rgc_gate | 4.4 | 4.4 | 7.7 |
| rgc_out | 15.8 | 14.7 | 13.3 |
| cs1_in | 17.0 | 13.1 | 22.6 |
| cs1_mid | 13.7 | 13.7 | 13.9 |
| cs1_out | 18.6 | 18.6 | 21.6 |
| fb_a | 8.2 | 6.8 | 9.3 |
| xtrim.seg_a | 13.1 | 11.6 | 12.1 |
| xtrim.seg_e | 9.2 | 6.4 | 12.1 |
| sf_out | 26.5 | 23.2 | 29.1 |
| cs2_gn | 11.2 | 9.4 | 19.3 |
| cs2_gp | 13.6 | 12.0 | 15.5 |
| res_drive | 12.1 | 12.1 | 9.5 |

### Gain at 940 MHz

Both columns come from

    signoff sim signoff/apuro.toml tia_ac --corner CORNER --samples 0 -j 1              (extracted)
    signoff sim signoff/apuro.toml tia_ac --corner CORNER --samples 0 -j 1 --schematic  (schematic)

with abs(Zt) and phase after trim and the code that the trim picks.

| corner | schematic | extracted | extracted, code 4 | extracted against schematic | single row, extracted |
|---|---|---|---|---|---|
| tt | 588.8 kOhm, 197.0 deg (code 0) | 398.9 kOhm, 181.8 deg (code 5) | 408.9 kOhm, 171.2 deg | -32.3% | 348.1 kOhm, 175.5 deg (code 5) |
| ss_cold | 425.5 kOhm, 191.7 deg (code 0) | 283.2 kOhm, 175.2 deg (code 5) | 285.0 kOhm, 167.7 deg | -33.4% | 246.4 kOhm, 182.8 deg (code 6) |
| ss_hot | 343.5 kOhm, 182.2 deg (code 3) | 196.5 kOhm, 178.5 deg (code 7) | 231.8 kOhm, 139.0 deg | -42.8% | 182.2 kOhm, 171.8 deg (code 7) |
| ff_hot | 570.7 kOhm, 208.6 deg (code 0) | 401.6 kOhm, 176.3 deg (code 3) | 426.8 kOhm, 185.4 deg | -29.6% | 373.8 kOhm, 179.2 deg (code 4) |

The floorplan gains 7 to 15% over the single row, but the extracted amplifier still stays 30 to 43%
below the schematic, against a target of 12%. The schematic's own cap_cmim model has no plate
parasitics, while the extracted bottom plates of CRGC and CBOT put about 7 of the 9.7 fF that
cs1_in has to vssa.
Most of what is left on the other nets belongs to the device cells themselves. The cascode's
interleaved strips couple cs1_mid to cs1_out by 5.6 fF, and MCS1L's strips and ring put 6 fF from
cs1_out to vdda.

The extracted netlist was also run with every extracted capacitor removed, or with all of them
scaled, in the decks that tia_ac writes (a design harness, not a project bench). At tt it gave
757 kOhm at code 0 with none of them, and 543 kOhm at code 0 at 0.4 times the single row's
capacitance. Reaching within 12% of the schematic therefore needs about 60% less capacitance on the
whole signal path, which includes the MIM plates and the device cells.

## Not met

- Four bias lines still cross several groups on Metal2 tracks under the signal tracks, from 114 to
  232 um long. By their end devices these are nbias (MFVS to MPREFH), ibias (MBIAS to MPTR),
  pbias_ptat (MVR1 to MPTD) and pbias_hi (MCS1L to MPBIASH). They carry no signal, because each has
  its own bypass capacitor, but the floorplan does not yet keep them local.
- sf_out spans 59.5 um and rgc_out 42.1 um, because the feedback and trim groups stand between MSF
  and MSFS, and the booster between MCAS and MRGCL. A trial with MSF beside MSFS shortened sf_out
  to 48 um but lengthened cs1_out to 50 um and cs1_in to 41 um, and gave 2 kOhm less at tt.
- The extracted transimpedance is 30 to 43% below the schematic's (see above).

## Failures met

- Four capacitors in one stack. With CBF, CBN, CBP and CVR stacked, the script found no free column
  for their risers and stopped. They now stand two high.
- Metal1 area. The upper gate bar of a one-finger, 0.13 um device is 0.51 x 0.16 um, below 0.09 um2.
  The script widens every upper gate bar to 0.22 um.
- Metal2 area. A bar over a single strip and a stacked via pad of 0.30 x 0.48 um (0.144 um2, the
  limit itself) failed M2.d. Such pads are 0.5 um long.
- Metal5 space. A top-plate pad 0.5 um below a bottom plate failed M5.f, which asks 0.6 um next to
  metal wider than 5 um. The pad sits 0.7 um below the plate.
- TopMetal1 width. A 1.64 um tab at an off-grid capacitor position rounded to 1.635 um and failed
  TM1.a. The tab is 1.70 um wide and the capacitors sit on the 5 nm grid.
- Wide single fingers. MPREFH at 5 um per finger and MBSTL at 8 um per finger gave layouts that
  shorted vssa to ibias or vdda to vssa (LVS, "the ports ... are shorted"). Keep a new width at 4 um
  per finger or below until the cause is found.
- Metal1 space in a narrow short device. MCS2D at 1.125 um and L = 0.15 um, one finger, failed M1.b
  (0.18 um) at its lower left corner. At 1.2 um it passes.

## Tool facts

- Magic exits with 0 when its Tcl script fails. The make target deletes the GDS first and checks for
  the script's closing summary line.
- The generators do not put the same corner of every device at the box (a guarded pMOS's well
  reaches 0.46 um left of and below it), so the script measures each instance and moves it onto the
  row.
- netgen adds the widths of parallel fingers and ignores ng, so the layout may use another finger
  count. It also adds the lengths of series rppd units. In the kit's model every unit has two contact
  ends of rzspec/w (70 Ohm at w = 0.5 um), so the four units of RFBDC simulate about 420 Ohm, or
  0.7%, above one piece.
- Magic extracts each finger as its own device, with the junction of the strips it actually has, so
  the choice of inner and outer strips reaches the simulation. Its explicit junction areas are
  smaller than those the kit's wrappers compute for the schematic.
- LVS drops a MOS whose terminals all sit on one supply, and an rppd with both ends on vssa.
- Painting metal over a via keeps the via, and the kit's deck accepts via1 stacked on via2.
- A guarded pMOS's strips are boxed in by the gate bars and the ring, so they leave on Metal2. A
  source bar extended over the ring's inner edge, with a via1 on a 0.26 um Metal1 pad there, ties the
  source to the well.
