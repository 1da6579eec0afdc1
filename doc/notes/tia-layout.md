# Sustaining amplifier: layout

The amplifier and its trim array are drawn as one flat cell, tia, by `layout/tia.tcl`, which Magic runs
in `build/layout/` from `make layout`. Every device comes from the kit's generators through
`magic::gencell`, and the wiring is plain rectangles. `layout/extblock.py` then adds EXTBlock (111/0)
over each rppd, which Magic does not write. The script reads every size (w, l, ng of the MOS, w and l of
the rppd and cap_cmim) from `build/xschem/tia.spice` and holds only the connectivity, the order of the
row and a few finger counts, so a resize needs `make netlist layout` and no edit. This was checked by
changing nine sizes in a copy of the netlist (finger counts, widths, lengths, one MIM and the trim
unit), which gave a layout that was again DRC clean and matched.

![layout](../tia_layout.png)

The picture is made by `$PYTHON_EXE doc/layout_png.py` from `build/layout/tia.gds`.

## Floorplan

The devices stand in one row on a common baseline, in signal order: bias, input follower and its
replica, the mirror and the regulated cascode, the first stage with its feedback and trim, then the
follower and the output stage. Resistors stand in the same row as equal rppd units of at most 40 um,
joined in series at alternate ends. A resistor longer than 10 um has an even number of units, so that
both of its ends come down at the foot of the row. The eight trim segments are one chain of equal
5.2 um units, and only the joints that the switches and capacitors use are brought out. The
capacitors sit above the row, two high, in columns placed over the nets that they serve.

Every device terminal leaves on its own vertical Metal3 drop to a Metal2 bus under the row. The bus
has one 0.22 um track per net span at 0.9 um pitch, packed from the left. The five nets that cost the
most transimpedance per fF (cs1_in, rgc_out, cs1_out, fvf_gate, fb_a) are packed first, take the
tracks nearest the row, and keep an empty track below them. The rest of the signal path is packed
next. A substrate tap strip runs between the row and the bus and takes every vssa drop directly, and a
pMOS source at the potential of its well is tied to its own guard ring. The MIM plates come down on
Metal4 risers, the bottom plate from its margin and the top plate through a TopMetal1 tab to a Metal5
pad below the plate. A capacitor on a sensitive net stands at the foot of its column, and the one
above it brings its risers down in the gap on the column's left where that gap has room. The eight
ports and the probed nets (fvf_gate, rgc_in, rgc_out, rgc_shift, cs1_in, cs1_mid, cs1_out, sf_out,
cs2_gp, cs2_gn, vr_a) are labelled on their tracks in the top cell.

A device's signal drain sits on inner strips, which each serve two fingers, and its supply side or
source takes the outer strips. MCS1C, MCS1L, MBSFS and MBSTL are drawn with an even finger count for
this (4, 4, 2 and 2), and MREPD with 8 fingers to keep the row low.

## Matching

| devices | arrangement |
|---|---|
| MMD, MMO | one four-finger instance, drains in ABBA order, common gate and source, a shorted dummy on each side |
| MIN, MMIR | side by side in the same orientation (unequal finger widths, so no common instance) |
| MCS1, MCS1C and MMO, MCAS | side by side, same orientation |
| trim segments | eight equal units in a row with a shorted dummy unit at each end |
| res_sense, res_drive | MFVC and MIN adjacent (4.7 um of track), MCS2N, MCS2P and RF2 adjacent (13.1 um) |

LVS drops the shorted dummies.

## Results

The schematic holds no wire estimates, so LVS and every bench see the same circuit, and apuro.toml
simulates the extracted amplifier in every bench (its [[cell]] entry for tia). The figures below are
from the layout of the resized amplifier (see the note "Sustaining amplifier: sizing against the
extracted loads"), by `signoff run signoff/tia.toml`.

| figure | value |
|---|---|
| area (tia.area_um2) | 19,320 um2 (249.3 x 77.5 um) |
| wiring capacitance (tia.wiring_fF) | 690 fF |
| DRC | no violation |
| LVS | 76 devices and 8 ports match |
| planted fault tests/faults/tia_mirror_finger.patch | caught by LVS |

| corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tia_step settle_ns, extracted | 10.3 | 8.5 | 13.6 | 9.7 |
| tia_step settle_ns, schematic | 10.0 | 8.4 | 10.3 | 9.4 |

The extracted values come from `signoff run signoff/tia.toml` and the schematic values from
`signoff sim signoff/tia.toml tia_step --corner CORNER --schematic`.

Extracted capacitance of the signal path, summed over the net in the extracted netlist
(`signoff extract signoff/apuro.toml tia`, then build/extracted/tia.spice). The second column leaves
out what couples across the net's own coupling capacitor (CRGC, CCN, CCP, CTOP, CBOT), where it does
no harm.

| net | all (fF) | without the coupling across its own MIM (fF) |
|---|---|---|
| res_sense | 7.7 | 7.7 |
| fvf_gate | 8.9 | 8.9 |
| mirror_n | 10.8 | 10.8 |
| rgc_in | 13.0 | 13.0 |
| rgc_shift | 7.6 | 7.6 |
| rgc_gate | 7.7 | 7.7 |
| rgc_out | 13.3 | 12.0 |
| cs1_in | 22.6 | 19.3 |
| cs1_mid | 13.9 | 13.9 |
| cs1_out | 21.6 | 21.6 |
| fb_a | 9.3 | 7.2 |
| xtrim.seg_a | 12.1 | 10.0 |
| xtrim.seg_e | 12.1 | 10.2 |
| sf_out | 29.1 | 21.5 |
| cs2_gn | 19.3 | 13.7 |
| cs2_gp | 15.5 | 13.5 |
| res_drive | 9.5 | 9.5 |

## Gain at 940 MHz

The amplifier is sized against the extracted loads, so the schematic now has lead to spare and trims
to code 0 at three corners (code 3 at ss_hot), while the extracted amplifier trims to codes 4 to 7. Both columns come from

    signoff sim signoff/apuro.toml tia_ac --corner CORNER --samples 0 -j 1              (extracted)
    signoff sim signoff/apuro.toml tia_ac --corner CORNER --samples 0 -j 1 --schematic  (schematic)

| corner | schematic, after trim | schematic, code 4 | extracted, after trim | extracted, code 4 |
|---|---|---|---|---|
| tt | 588.8 kOhm, 197.0 deg (code 0) | 481.9 kOhm, 222.6 deg | 348.1 kOhm, 175.5 deg (code 5) | 348.5 kOhm, 166.2 deg |
| ss_cold | 425.5 kOhm, 191.7 deg (code 0) | 387.6 kOhm, 212.3 deg | 246.4 kOhm, 182.8 deg (code 6) | 245.9 kOhm, 164.6 deg |
| ss_hot | 343.5 kOhm, 182.2 deg (code 3) | 344.0 kOhm, 192.1 deg | 182.2 kOhm, 171.8 deg (code 7) | 195.2 kOhm, 136.1 deg |
| ff_hot | 570.7 kOhm, 208.6 deg (code 0) | 443.9 kOhm, 231.8 deg | 373.8 kOhm, 179.2 deg (code 4) | 373.8 kOhm, 179.2 deg |

Before the resize, the same extracted run gave 192.6 kOhm at 169.4 degrees at tt, 157.8 kOhm at
162.6 degrees at ss_cold, 113.0 kOhm at 127.9 degrees at ss_hot and 193.5 kOhm at 180.2 degrees at
ff_hot, each at code 7.

Part of the load cannot be routed away. A 25.62 um MIM carries 8.1 fF on its bottom plate and 3.6 fF
on its top plate, and an 18.06 um MIM 4.8 and 2.5 fF. CRGC is now 12 um, which took about 5 fF off
cs1_in. The device cells' own strips and gate bars add a few fF per net, and the cascode's source and
drain strips couple cs1_mid to cs1_out by 5.3 fF.

The headroom probe of bench/tia_ac.py finds the amplifier's MOS by their terminals, because the
extracted netlist is flat and numbers every finger. It leaves out the trim switches (gate on a trim
pin) and the shorted dummies (every terminal on a supply), as the schematic probe does, and names
the worst device by its drain, gate and source nets.

## Failures met

- Wire estimates in the schematic. The schematic carried CW0 to CW14, 2 fF ideal capacitors, which LVS
  refuses, so the layout was matched against a copy of the netlist without them. They are deleted,
  LVS runs against build/xschem/tia.spice itself, and the Makefile no longer writes that copy.
- Loads on the sensitive nets. The first layout packed the bus by position alone and ran the risers of
  upper capacitors under the plates below. The five sensitive nets now get the nearest, widely spaced
  tracks and the shortest risers, supply sources are tied locally, the trim joints stay off the bus,
  no long resistor brings an end down from the top of the row, and a stacked capacitor's risers pass
  beside the plate below. The last step alone took 3.7 fF off cs1_in.
- Drains on the outer strips. The first layout put every drain on the even strips, which are the
  outer ones, so a two-finger device had two drain strips, each with a full junction, in place of one
  inner strip shared by both fingers. Swapping the strips raised code 4 at tt from 128 to 159 kOhm.
- Coupling from cs1_out to cs1_in. Adjacent tracks put 1.65 fF of routing capacitance (Magic's
  extraction of the top cell alone) between the two ends of the first stage's feedback, which at
  940 MHz is a reactance of the order of RFBDC. The empty track under each sensitive track cut it to
  0.79 fF.
- Metal1 area. The upper gate bar of a one-finger, 0.13 um device is 0.51 x 0.16 um, below 0.09 um2.
  The script widens every upper gate bar to 0.22 um.
- Metal2 area. A bar over a single strip and a stacked via pad of 0.30 x 0.48 um (0.144 um2, the
  limit itself) failed M2.d. Such pads are now 0.5 um long.
- Metal5 space. The top-plate pad 0.5 um below a bottom plate failed M5.f, which asks 0.6 um next to
  metal wider than 5 um. The pad now sits 0.7 um below the plate.
- TopMetal1 width. A 1.64 um tab at an off-grid capacitor position rounded to 1.635 um and failed
  TM1.a. The tab is now 1.70 um wide and the capacitors sit on the 5 nm grid.
- Riser search off the grid. Risers are placed in the 1.2 um gaps between resistor units. A search in
  50 nm steps from an arbitrary start never landed at the centre of such a gap, so it now steps by
  the 5 nm grid.
- Wide single fingers. MPREFH at 5 um per finger and MBSTL at 8 um per finger gave layouts that
  shorted vssa to ibias or vdda to vssa (LVS, "the ports ... are shorted"). MPREFH is now two fingers
  of 4 um, and MBSTL stays at 4 um per finger. Keep a new width at 4 um per finger or below until the
  cause is found.
- Metal1 space in a narrow short device. MCS2D at 1.125 um and L = 0.15 um, one finger, failed M1.b
  (0.18 um) at its lower left corner. At 1.2 um it passes, and the output devices were sized around it.
- Row order. Four reorders of the first stage (the cascode gate feed moved to the row's end, the
  follower moved next to the first stage) shortened the spans of cs1_out and cs1_in but lost 7 to
  33 kOhm at tt, because the capacitor columns then landed farther from their nets. The order is
  unchanged.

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
  the choice of inner and outer strips reaches the simulation.
- LVS drops a MOS whose terminals all sit on one supply, and an rppd with both ends on vssa.
- Painting metal over a via keeps the via, and the kit's deck accepts via1 stacked on via2.
- A guarded pMOS's strips are boxed in by the gate bars and the ring, so they leave on Metal2. A
  source bar extended over the ring's inner edge, with a via1 on a 0.26 um Metal1 pad there, ties the
  source to the well.
