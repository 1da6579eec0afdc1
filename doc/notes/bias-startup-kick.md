# Bias: start-up kick left on

## What failed

At ff, 1.32 V, -40 C with slow passives, su sat at 0.199 V after start-up, so the kick device M11
kept adding current to vbp. The output current was 7.79 uA where the running core alone gives
7.26 uA (+7.3%), and vref was 0.1512 V against 0.1480 V (+2.2%). A 10% wider M9 raised su further.
A second fault showed up once su was low everywhere: at ff, 1.32 V, 85 C with slow passives the lv
kick device (1/1 um) leaked 11 nA with its gate at 6 mV, which raised the output current by 0.7%.

## Cause

The sense device M10 was a quarter of M1, about 0.45 uA at that corner, while the pull-up M9 at
1.32 V and -40 C delivers nearly as much. M10 then left the triode region and su rose to where M11
conducts. The leak at 85 C is the subthreshold current of a short lv nMOS at zero gate voltage.

## Fix

M10 is now half of M1 (12/2 um), which leaves M9 at about two thirds of M10's least pull-down, so
su stays below 25 mV at every corner and crossing. M11 is an hv nMOS (4/0.45 um), whose threshold
near 0.6 V keeps it off with su at that level, and its current is at most 13 ppm of the core branch
at every corner. A longer lv device (0.5/4 um) cut the leak only to 0.2% of the output and slowed the
kick. M10 at the full size of M1 with a 2 um hv kick device held su at 9 mV but released the kick at
a few percent of the final current, and the fast ramp at ff, 1.08 V, 85 C then took 0.99 us. With
the chosen sizes the output current at the cold crossing is 7.26 uA and vref 0.1480 V, equal to the
core alone within 0.01%, and the slowest start-up is 0.57 us at ss_cold. The figures come from
`signoff sim bench/crossings.toml bias --corner ff_cold_slow_passives` and the other corners and
crossings of the bias bench.
