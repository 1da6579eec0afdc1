# Sustaining amplifier: operating point of the AC bench at ff_hot

## What failed

tia_ac stops at ff_hot before it reports any figure. The first operating point of the code sweep (code 0) fails with "Transient op failed, timestep too small", and the AC analysis names the bias block's npn (xapuro.xbias.xq1). The run was

    signoff sim signoff/apuro.toml tia_ac --corner ff_hot --samples 0

on the schematic of the present circuit.

## Cause

Newton and gmin stepping do not find the operating point of the whole macro at 1.32 V and 85 C, and the fallback through a transient stalls in the npn of the bias reference. The other corners and crossings converge with the same deck.

## Fix

Source stepping finds it. The amplifier deck of bench/amplifier.py sets `.options srcsteps=100
itl1=500 rshunt=1e13`, where the shunt ties every node to ground through 1e13 Ohm (0.1 pA/V) and
the decks hold no resonator for it to damp. The isolated wells of the pump were present when this was
first seen, then taken out (see "Pump: isolbox model and cold start"), and without them the plain
deck still failed six or seven of its eight code runs at ff_hot. The wells are now in the schematic
as kit diodes, and the shunt is still needed: without it the clock-held operating point at ss_cold
fails in the reference npn, with or without the wells. With the options,
`signoff sim signoff/apuro.toml tia_ac --corner C --samples 0` runs at every corner and gives
409.3, 308.7, 151.7 and 428.1 kOhm after trim at tt, ss_cold, ss_hot and ff_hot (codes 4, 5, 7
and 3).
