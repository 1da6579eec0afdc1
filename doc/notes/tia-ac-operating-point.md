# Sustaining amplifier: operating point of the AC bench at ff_hot

## What failed

tia_ac stops at ff_hot before it reports any figure. The first operating point of the code sweep (code 0) fails with "Transient op failed, timestep too small", and the AC analysis names the bias block's npn (xapuro.xbias.xq1). The run was

    signoff sim signoff/apuro.toml tia_ac --corner ff_hot --samples 0

on the schematic of the present circuit, whose figures at ff_hot in the note "Sustaining amplifier: design notes" were taken before the pump's isolated wells and the rshunt option went into the bench.

## Cause

Newton and gmin stepping do not find the operating point of the whole macro at 1.32 V and 85 C, and the fallback through a transient stalls in the npn of the bias reference. The other corners and crossings converge with the same deck.

## Fix

Source stepping finds it. With `.options srcsteps=100 itl1=500` added beside `.options rshunt=1e13` in the amplifier deck of bench/amplifier.py, the same command gives code 3 at 428.09 kOhm and 179.04 degrees, a largest step of 10.97 degrees and code 4 at 396.59 kOhm and 187.44 degrees. In design sweeps of the macro with the same deck, the option leaves the ss_hot figures unchanged to four digits (151.7 kOhm at 179.3 degrees, code 7). The option is not in the project yet, because this attempt kept no change of the circuit.
