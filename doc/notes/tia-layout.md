# Sustaining amplifier: layout

The amplifier and its trim array are drawn as one flat cell, tia, by `layout/tia.tcl`, which Magic runs
in `build/layout/` from `make layout`. Every device comes from the kit's generators through
`magic::gencell`, and the wiring is plain rectangles. `layout/extblock.py` then adds EXTBlock (111/0)
over each rppd, which Magic does not write. The script reads every size (w, l, ng of the MOS, w and l of
the rppd and cap_cmim) from `build/xschem/tia.spice` and holds only the connectivity, the order of the
row and one finger count, so a resize needs `make netlist layout` and no edit. This was checked by
changing nine sizes in a copy of the netlist (finger counts, widths, lengths, one MIM and the trim
unit), which gave a layout that was again DRC clean and matched.

![layout](../tia_layout.png)

The picture is made by `$PYTHON_EXE doc/layout_png.py` from `build/layout/tia.gds`.

## Floorplan

The devices stand in one row on a common baseline, in signal order: bias, input follower and its
replica, the mirror and the regulated cascode, the first stage with its feedback and trim, then the
follower and the output stage. Resistors stand in the same row, each split into equal rppd units of
at most 40 um joined in series at alternate ends. The trim segments are eight equal 9.48 um units side
by side. The capacitors sit above the row, two high, in columns placed over the nets that they serve.

Every device terminal leaves on its own vertical Metal3 drop to a Metal2 bus under the row. The bus
has one track per net span, packed from the left, and the nets of the signal path are packed first so
that they take the tracks nearest the row. A substrate tap strip runs between the row and the bus and
takes every vssa drop directly. A pMOS source at the potential of its well is tied to its own guard
ring and needs no drop. The MIM plates come down on Metal4 risers, the bottom plate from its margin
and the top plate through a TopMetal1 tab to a Metal5 pad below the plate. The eight ports and the
probed nets (fvf_gate, rgc_in, rgc_out, rgc_shift, cs1_in, cs1_mid, cs1_out, sf_out, cs2_gp, cs2_gn,
vr_a) are labelled on their tracks in the top cell.

## Matching

| devices | arrangement |
|---|---|
| MMD, MMO | one four-finger instance, drains in ABBA order, common gate and source, a shorted dummy on each side |
| MIN, MMIR | side by side in the same orientation (unequal finger widths, so no common instance) |
| MCS1, MCS1C and MMO, MCAS | side by side, same orientation |
| trim segments | eight equal units in a row with a shorted dummy unit at each end |
| res_sense, res_drive | MFVC and MIN adjacent (4.7 um of track), MCS2N, MCS2P and RF2 adjacent (12.5 um) |

LVS drops the shorted dummies.

## Results

From the extracted layout, by `signoff run signoff/tia.toml`, run on a copy of the project in which
the wire estimates CW0 to CW14 were deleted from `build/xschem/tia.spice` (see below).

| figure | value |
|---|---|
| area | 17,674 um2 (239.7 x 73.7 um) |
| wiring capacitance (tia.wiring_fF) | 699 fF |
| DRC | no violation |
| LVS | 72 devices and 8 ports match |

| corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tia_step settle_ns, extracted | 29.7 | 21.3 | 38.4 | 28.5 |
| tia_step settle_ns, schematic | 29.0 | 20.9 | 27.6 | 27.8 |

The schematic values come from `signoff sim signoff/tia.toml tia_step --corner CORNER --schematic`
(tt and ff_hot from the design notes of the amplifier).

Extracted capacitance of the signal path, summed over the net in the extracted netlist. The second
column leaves out what couples across the net's own coupling capacitor (CRGC, CCN, CCP, CTOP, CBOT),
where it does no harm.

| net | all (fF) | without the coupling across its own MIM (fF) |
|---|---|---|
| res_sense | 8.1 | 8.1 |
| fvf_gate | 13.9 | 13.9 |
| mirror_n | 8.8 | 8.8 |
| rgc_in | 9.4 | 9.4 |
| rgc_shift | 7.7 | 7.7 |
| rgc_gate | 8.0 | 8.0 |
| rgc_out | 27.1 | 21.0 |
| cs1_in | 34.8 | 25.3 |
| cs1_mid | 7.5 | 7.5 |
| cs1_out | 20.7 | 20.7 |
| fb_a | 13.8 | 11.6 |
| sf_out | 28.8 | 21.7 |
| cs2_gn | 20.8 | 15.6 |
| cs2_gp | 17.1 | 15.1 |
| res_drive | 14.8 | 14.8 |

## Failures met

- Wire estimates in the schematic. The schematic carries CW0 to CW14, 2 fF ideal capacitors, and LVS
  refuses ideal elements, so signoff/tia.toml fails LVS on the schematic as it stands. The layout was
  matched against a copy of the netlist without them. The schematic has to drop them now that the
  block is drawn.
- Gain at 940 MHz against the wire estimates. With the layout key added to a copy of apuro.toml,
  `signoff sim signoff/apuro.toml tia_ac --corner tt --samples 0` gave 128 kOhm at 115 degrees at
  code 4 (101 kOhm at 119 degrees at ss_cold, 149 kOhm at 123 degrees at ff_hot), against 405 kOhm
  at 176.5 degrees from the schematic. The first layout gave 99 kOhm. The cause is 8 to 35 fF on each
  signal net against 2 fF in the schematic. A copy of the schematic with the extracted totals as its
  wire estimates reproduced the loss, and putting any one of cs1_in, fvf_gate, rgc_out or cs1_out back
  to 2 fF recovered 30 to 50 kOhm. Part of the load cannot be routed away. A 25.62 um MIM carries
  8.1 fF on its bottom plate and 3.6 fF on its top plate, an 18.06 um MIM 4.8 and 2.5 fF, and the
  device cells' own strips and gate bars carry up to a few fF per net. Placing the capacitors over the
  nets they serve, narrowing the bus to 0.22 um wires at 0.9 um pitch, tying supply sources locally and
  giving the signal path the nearest tracks took the loss from 99 to 128 kOhm. The rest needs the
  amplifier sized against the extracted loads of the table above. The same run ends with "no MOS
  found in the amplifier", because bench/tia_ac.py looks up the headroom probes by device name, which
  the extracted netlist does not keep.
- Metal1 area. The upper gate bar of a one-finger, 0.13 um device is 0.51 x 0.16 um, below 0.09 um2.
  The script widens every upper gate bar to 0.22 um.
- Metal2 area. A bar over a single strip and a stacked via pad of 0.30 x 0.48 um (0.144 um2, the
  limit itself) failed M2.d. Such pads are now 0.5 um long.
- Metal5 space. The top-plate pad 0.5 um below a bottom plate failed M5.f, which asks 0.6 um next to
  metal wider than 5 um. The pad now sits 0.7 um below the plate.
- Riser search off the grid. Risers are placed in the 1.2 um gaps between resistor units. A search in
  50 nm steps from an arbitrary start never landed at the centre of such a gap, so it now steps by
  the 5 nm grid.

## Tool facts

- Magic exits with 0 when its Tcl script fails. The make target deletes the GDS first and checks for
  the script's closing summary line.
- The generators do not put the same corner of every device at the box (a guarded pMOS's well
  reaches 0.46 um left of and below it), so the script measures each instance and moves it onto the
  row.
- netgen adds the widths of parallel fingers and ignores ng, so the layout may use another finger
  count (MREPD has eight where the schematic has four). It also adds the lengths of series rppd
  units. In the kit's model every unit has two contact ends of rzspec/w (70 Ohm at w = 0.5 um), so
  the three units of RFBDC simulate about 280 Ohm, or 0.5%, above one piece.
- LVS drops a MOS whose terminals all sit on one supply, and an rppd with both ends on vssa.
- Painting metal over a via keeps the via, and the kit's deck accepts via1 stacked on via2.
- A guarded pMOS's strips are boxed in by the gate bars and the ring, so they leave on Metal2. A
  source bar extended over the ring's inner edge, with a via1 on a 0.26 um Metal1 pad there, ties the
  source to the well.
