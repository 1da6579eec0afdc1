# Sustaining amplifier: layout

The amplifier and its trim array are drawn as one flat cell, tia, by `layout/tia.tcl`, which Magic runs
in `build/layout/` from `make layout`. Every device comes from the kit's generators through
`magic::gencell`, and the wiring is plain rectangles with no router. `layout/extblock.py` then adds
EXTBlock (111/0) over each rppd, which Magic does not write. The script reads every size (w, l, ng of
the MOS, w and l of the rppd and cap_cmim) from `build/xschem/tia.spice` and holds only the
connectivity, the floorplan and a few finger counts, so a resize needs `make netlist layout` and no
edit.

![layout](../tia_layout.png)

The picture is made by `$PYTHON_EXE doc/layout_png.py` from `build/layout/tia.gds`. The cell is
160.6 x 131.0 um.

## Floorplan

The devices stand in two rows that face each other across a shared routing channel. The upper row
stands on its line and carries the signal from left to right, from the input follower to the trim
switches. The lower row hangs from its line, and each of its groups is placed across the channel
from the stage that it loads or biases. The regulated cascode's load is anchored under MCAS and the
output stage under the follower MSF. The script prints the extent of every group in
`build/layout/magic.log`.

| row | group | devices | x (um) |
|---|---|---|---|
| upper | input | MFVS, MFVC, MIN, MMIR | 0 to 19 |
| upper | mirror | MDUMMY1, MMD/MMO, MDUMMY2, MCAS | 19 to 33 |
| upper | booster | MBSF, MBST, MBSTL, MBSFS | 33 to 51 |
| upper | first stage | MSHIFT, MCS1, MCS1C, MCS1L, MSF | 51 to 75 |
| upper | feedback | RFB, RFBDC | 75 to 85 |
| upper | trim | RRET, dummy, RSEG0 to RSEG4A, dummy, MSW0 to MSW2 | 85 to 115 |
| lower | replica | MREPC, RREP, MREPD | 1 to 29 |
| lower | load | MRGCL, RRGC | 29 to 39 |
| lower | cascode gate feed | MCGD, RCG, RCGT | 39 to 51 |
| lower | bias | MBIAS, MPREF, MPBIAS, MNBS, MNB, MVR1, MVF, MVT, RVT | 51 to 86 |
| lower | output bias | MPTR, MPTF, MPTD, MPREFH, MPBIASH | 86 to 109 |
| lower | output | MSFS, MCS2D, MCS2DS, RBN, MCS2N, MCS2P, RF2 | 109 to 150 |

The first stage, its feedback and the trim chain share the upper row, so cs1_in, cs1_out, fb_a and
every trim joint stay within one row and one side of the channel. The input follower's sink MFVS
stands at the head of the upper row for the same reason, with res_sense leaving at the left side of
the cell.

Every device terminal leaves on its own vertical Metal3 drop to a Metal2 track in the channel. From
the upper row down, the channel holds the row's vdda rail (0.6 um wide, 0.8 um below the row), its
substrate tap strip (1.6 um below the row, which takes every vssa drop directly), three bands of
tracks, and the lower row's tap and rail in mirror image. The tap, not the rail, stands beside the
first track, because a signal track beside a 1 um rail took 3.4 fF from cs1_in to vdda in a trial.
The taps and the rails of the two rows are joined by Metal3 straps at both sides of the cell.

| band | nets |
|---|---|
| upper (8 tracks) | nets of the upper row only |
| middle (5 tracks) | nets with drops in both rows |
| lower (3 tracks) | nets of the lower row only |

A track carries one net and spans only that net's own drops. The nets are packed from the left in
rank order: res_sense and res_drive first, then the nets that cost the most transimpedance per fF
(cs1_in, seg_e, cs1_out, rgc_gate, rgc_out, fvf_gate, fb_a), then the rest of the signal path and
the bias lines last. The first ranks take the tracks nearest their row, and the span next to each
of the most costly nets is left empty on the next track out. In the middle band a drop from above
must never meet a drop of another net from below, so a net whose upper drop stands within 0.6 um of
another's lower drop is packed above it. The script checks this for every pair before it writes the
cell. The tracks are 1.5 um apart (see the trials under Results).

The capacitors stand 12.5 um beyond their row's line, each column centred over the drops of its own
nets and each plate brought to the channel on a Metal4 riser at the free place nearest its net. A
stacked capacitor's risers run in the gap at the left of its column.

| row | columns, from the left |
|---|---|
| upper | CBF, CRGC, CBOT, CBPH, CTOP |
| lower | CLP with CBCG beyond it, CBP with CBPT, CBN with CVR, CCN, CCP |

The schematic's pin order is kept for every MIM, because LVS matches a MIM's top plate first and the
schematic is not changed. Where the choice matters, the bottom plate of CRGC and of CBOT is on cs1_in,
the first stage's feedback input and the lower-impedance side. CTOP has its bottom plate on seg_a,
and CCN and CCP on cs2_gn and cs2_gp, which are the higher-impedance sides. Every bias capacitor has
its bottom plate on vdda or vssa. Turning CBOT or CRGC over made no difference in the design sweeps
described in the note "Sustaining amplifier: sizing against the extracted loads".

The resonator pins res_sense and res_drive run on their tracks out to the left and right sides of
the cell, where they are labelled. vdda is labelled on the upper rail, vssa on the left strap, and
the other ports (trim2, trim1, trim0, ibias) and the probed nets (fvf_gate, rgc_in, rgc_out,
rgc_shift, cs1_in, cs1_mid, cs1_out, sf_out, cs2_gp, cs2_gn, vr_a) on their tracks, all in the top
cell.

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

Every device of both rows keeps the generator's orientation. LVS drops the shorted dummies.

## Results

The schematic holds no wire estimates, so LVS and every bench see the same circuit, and apuro.toml
simulates the extracted amplifier in every bench.

| figure | value | command |
|---|---|---|
| area (tia.area_um2) | 21,041 um2 (160.6 x 131.0 um) | `signoff run signoff/tia.toml -j 2` |
| wiring capacitance (tia.wiring_fF) | 566 fF | same |
| DRC | no violation | same |
| LVS | match | same |
| planted fault tests/faults/tia_mirror_finger.patch | caught by LVS | same |

| corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tia_step settle_ns, extracted | 10.2 | 8.4 | 13.5 | 9.6 |

The single baseline that this floorplan replaced gave 22,480 um2 and 681 fF.

### Capacitance of the signal path

Extracted capacitance, summed over each net in `build/extracted/tia.spice` after
`signoff extract signoff/apuro.toml tia`. The third column leaves out what couples across the net's
own coupling capacitor (CRGC, CCN, CCP, CTOP, CBOT), where it does no harm. The last column is the
same sum for the single baseline.

| net | all (fF) | without the coupling across its own MIM (fF) | single baseline, all (fF) |
|---|---|---|---|
| res_sense | 6.9 | 6.9 | 9.2 |
| fvf_gate | 9.0 | 9.0 | 8.7 |
| mirror_n | 9.7 | 9.7 | 13.7 |
| rgc_in | 11.6 | 11.6 | 14.0 |
| rgc_shift | 5.9 | 5.9 | 8.2 |
| rgc_gate | 5.2 | 5.2 | 4.4 |
| rgc_out | 15.9 | 14.8 | 15.8 |
| cs1_in | 18.3 | 14.4 | 17.0 |
| cs1_mid | 14.1 | 14.1 | 13.7 |
| cs1_out | 18.2 | 18.2 | 18.6 |
| fb_a | 11.6 | 9.2 | 8.2 |
| xtrim.seg_a | 11.7 | 9.3 | 13.1 |
| xtrim.seg_e | 10.8 | 7.9 | 9.2 |
| sf_out | 26.3 | 23.0 | 26.5 |
| cs2_gn | 12.2 | 10.4 | 11.2 |
| cs2_gp | 14.1 | 12.5 | 13.6 |
| res_drive | 10.5 | 10.5 | 12.1 |

Track spans from `build/layout/magic.log`, in um. The single baseline's bias lines ran 114 to 232 um.

| net | span | single baseline |
|---|---|---|
| cs1_in | 27.2 | 20.6 |
| xtrim.seg_e | 19.0 | 10.6 |
| cs1_out | 14.9 | 22.1 |
| rgc_gate | 13.6 | 8.4 |
| rgc_out | 9.9 | 42.1 |
| fvf_gate | 11.4 | 11.4 |
| fb_a | 36.2 | 5.5 |
| sf_out | 51.2 | 59.5 |
| res_drive | 17.8, out to the cell's side | 12.6 |
| pbias | 32.2 | |
| ibias | 35.7 | |
| pbias_hi | 41.7 | |
| pbias_ptat | 84.3 | |
| nbias | 108.9 | |

### Gain at 940 MHz

abs(Zt) and phase after trim, with the code that the trim picks, from

    signoff sim signoff/apuro.toml tia_ac --corner CORNER --samples 0 -j 1              (extracted)
    signoff sim signoff/apuro.toml tia_ac --corner CORNER --samples 0 -j 1 --schematic  (schematic)

The schematic column was not run again, because the schematic is unchanged.

| corner | schematic | extracted | extracted, code 4 | extracted against schematic | single baseline, extracted |
|---|---|---|---|---|---|
| tt | 588.8 kOhm, 197.0 deg (code 0) | 419.3 kOhm, 182.7 deg (code 5) | 428.0 kOhm, 171.4 deg | -28.8% | 398.9 kOhm, 181.8 deg (code 5) |
| ss_cold | 425.5 kOhm, 191.7 deg (code 0) | 291.1 kOhm, 175.8 deg (code 5) | 291.8 kOhm, 168.0 deg | -31.6% | 283.2 kOhm, 175.2 deg (code 5) |
| ss_hot | 343.5 kOhm, 182.2 deg (code 3) | 202.2 kOhm, 180.6 deg (code 7) | 235.6 kOhm, 139.6 deg | -41.1% | 196.5 kOhm, 178.5 deg (code 7) |
| ff_hot | 570.7 kOhm, 208.6 deg (code 0) | 422.8 kOhm, 177.0 deg (code 3) | 449.2 kOhm, 186.3 deg | -25.9% | 401.6 kOhm, 176.3 deg (code 3) |

The two-row floorplan gains 2.8 to 5.3% over the single baseline at every corner, but the extracted
amplifier still stays 26 to 41% below the schematic, against a target of 12%. About 7 fF of cs1_in's
capacitance to vssa are the bottom plates of CRGC and CBOT, which the schematic's cap_cmim model does
not hold, and most of the rest on the other nets belongs to the device cells. The cascode's
interleaved strips couple cs1_mid to cs1_out by 5.6 fF, and MCS1L's strips and ring put 5.9 fF from
cs1_out to vdda.

Each of the following trials is one variant of the script, extracted and run with the tia_ac command
above at tt. They show that the transimpedance follows the coupling between signal nets more than
their total capacitance, so the tracks were spread out at some cost in area.

| variant | tt after trim |
|---|---|
| feedback and trim in the lower row under the first stage, tracks 0.9 um apart | 360.8 kOhm, 178.0 deg (code 5) |
| first stage, feedback and trim in the upper row, a 1 um vdda rail 1.2 um and the tap 2.6 um from the row | 379.8 kOhm, 183.5 deg (code 5) |
| the same with a 0.6 um rail 0.8 um and the tap 1.6 um from the row, CBPH stacked beyond CCP | 400.6 kOhm, 175.3 deg (code 4) |
| CBPH moved to the upper row, tracks 0.9 um apart | 404.0 kOhm, 184.5 deg (code 5) |
| the same with the capacitor columns in list order (CTOP beside CBOT, fb_a 8.4 fF) | 394.7 kOhm, 175.3 deg (code 4) |
| the main bias group at the end of the upper row | 399.4 kOhm, 182.3 deg (code 5) |
| tracks 0.8 um apart | 398.2 kOhm, 184.7 deg (code 5) |
| tracks 1.0 um apart | 408.5 kOhm, 184.3 deg (code 5) |
| tracks 1.0 um apart, a free span beside every signal net | 412.4 kOhm, 183.0 deg (code 5) |
| tracks 1.2 um apart | 414.3 kOhm, 183.7 deg (code 5) |
| tracks 1.5 um apart (kept) | 419.3 kOhm, 182.7 deg (code 5) |
| tracks 2.0 um apart (cell 139.5 um high) | 422.3 kOhm, 180.9 deg (code 5) |
| tracks 1.5 um apart, capacitors 10.5 or 15 um beyond their row's line in place of 12.5 um | 418.4 or 419.5 kOhm (code 5) |
| tracks 1.5 um apart, CBPH stacked beyond CCN (fb_a 8.8 fF, seg_e 9.3 fF, cs2_gn 15.1 fF, sf_out 29.6 fF) | 395.7 kOhm, 184.8 deg (code 5) |

## Not met

- The bias lines are shorter but not local. nbias still runs 108.9 um, from MFVS at the head of the
  upper row to MSFS in the lower row's output group, and pbias_ptat 84.3 um, from MVR1 to MCS2DS.
  Each has its own bypass capacitor.
- sf_out spans 51.2 um, because the two bias groups of the lower row stand between the output stage
  and the point under MSF. Moving the main bias group to the upper row shortened sf_out to 30.8 um
  but carried res_drive 53 um out to the cell's side and gave 399.4 kOhm at tt.
- fb_a spans 36.2 um and xtrim.seg_e 19 um, because the capacitor columns are pushed to the right
  and CTOP lands beyond CBPH. Placing CTOP beside CBOT cut fb_a to 8.4 fF but lost 9 kOhm at tt.
- cs1_in, fb_a, seg_e, rgc_gate and fvf_gate carry more capacitance than on the single baseline, and
  the extracted transimpedance is 26 to 41% below the schematic's (see above).

## Failures met

- Stale cell. `load tia` reads a tia.mag left in `build/layout/` by an earlier run, and the new
  layout was drawn over the old one. The script deletes tia.mag first.
- Moving a row. A `select area` and `move` of the finished lower row left it in place in batch
  Magic. The script draws the cell twice instead, first as a trial cell to size the channel and then
  as tia with the lower row at its final line.
- Rounding at negative y. Tcl's round() rounds a half step away from zero, so the lower row, drawn
  at negative y, was not an exact copy of the upper row, and a gate bar of MSFS came 0.175 um from
  its strips (M1.b, 0.18 um). The grid rounds a half step up, and the gate bars round away from the
  strips.
- Drops of one net from both rows 0.4 um apart failed M3.b and V2.b. They are joined by a Metal3
  bridge with a single via2.
- Strap ends. A Metal3 strap that ends on its via2 failed M3.c1 (endcap enclosure). The straps run
  0.25 um past the taps.
- Four capacitors in one stack. The script found no free column for their risers and stopped. They
  stand at most two high.
- Metal1 area. The upper gate bar of a one-finger, 0.13 um device is 0.51 x 0.16 um, below 0.09 um2.
  The script widens every upper gate bar to 0.22 um.
- Metal2 area. A bar over a single strip and a stacked via pad of 0.30 x 0.48 um (0.144 um2, the
  limit itself) failed M2.d. Such pads are 0.5 um long.
- Metal5 space. A top-plate pad 0.5 um from a bottom plate failed M5.f, which asks 0.6 um next to
  metal wider than 5 um. The pad sits 0.7 um from the plate.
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
  reaches 0.46 um left of and below it), so the script measures each instance and moves it onto its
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
- Two tia_ac runs at once need their own `--out` folders, because both default to
  `build/signoff/apuro.sim.tia_ac`.
