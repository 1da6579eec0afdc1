# Bias and threshold reference design

The bias block is a weak-inversion beta multiplier. M1 and M2 (1:4) carry 2.5 uA each at tt, and
the 36 mV difference of their gate-source voltages across R1 (18 kOhm rppd) sets the current. The
cascodes M3 and M4, biased from the diode M8, hold both core drains at the same voltage for supply
rejection. The pMOS mirror M5 to M7 runs at L = 4 um, and M12 and M13 copy it four times into the
two 10 uA outputs, ibias_tia and ibias_det.

The threshold reference vref takes 5 uA from M14 into the diode-connected npn13G2 Q1 and divides
its Vbe by R2 and R3 (0.14 of Vbe). M15 adds a PTAT current of about 0.9 uA into R2 || R3, which
cancels most of the Vbe slope. vref sits near 0.149 V. It has no feedback loop of its own, so it
follows the core current and has no dead state apart from the core's.

## Start-up

With the core off, vbn and vbp sit at the rails and no current flows. The weak pull-up M9
(0.4/40 um) then lifts su, and the hv nMOS M11 pulls vbp low until the core conducts. Once the core
runs, M10 (half of M1) pulls su back down. M10's least pull-down is about 1.4 times M9's current,
at ff, 1.32 V, -40 C with slow passives, so su stays below 25 mV at every corner and crossing.
M11 is an hv device, whose threshold near 0.6 V keeps its current below 15 ppm of the core branch
with su at that level, including at 85 C, where an lv device leaks. The failure that led to these
sizes is in the note "Bias: start-up kick left on".

## Ports

| pin | direction | description |
|---|---|---|
| vdda, vssa | supply | 1.2 V (1.08 to 1.32 V) |
| ibias_tia | output | 10 uA into the amplifier's bias diode |
| ibias_det | output | 10 uA into the detector's bias diode |
| vref | output | threshold reference near 0.149 V, into the detector's replica gate |

## Testbench

`signoff sim signoff/apuro.toml bias --corner tt` runs three copies of the block. Each copy drives
the amplifier and the detector themselves (trim code 0, 13.35 fF on the amplifier's pins), and the
detector drives a copy of the pump's sink diode (M4, 24/4 um). One copy runs on a steady supply and
is forced into its running state for the operating point by a nodeset on vbp and vbn. The others
see a 10 ns and a 10 us ramp from 0 V after 100 ns.

For each ramped copy the bench finds the last sample where either output current or vref is more
than 10% from the forced copy's value, and counts the start-up from the end of the ramp. A copy
that is inside the band before its supply has finished rising counts as zero, and the bench then
prints the supply at which it entered the band.

| figure | meaning |
|---|---|
| startup_us | later of fast_us and slow_us |
| fast_us, slow_us | start-up after each ramp, the later of the bias currents and vref |
| fast_bias_us, fast_vref_us, slow_bias_us, slow_vref_us | the same for the currents and vref apart |
| slow_supply_v | supply at which the slow copy entered the 10% band for good |
| vref_v, vref_slow_v, vref_forced_v | vref after the fast and slow ramps, and on the forced copy |
| startup_node_v | su after the ramps, highest of the three copies |
| startup_current_ppm | current of the kick device M11 against the core branch M1, forced copy |
| ibias_ua, ibias_det_ua | the two output currents |
| power_uw | the bias block's own supply power |
| vref_low, vref_high, vref_supply_pct | vref at 1.08 and 1.32 V on the forced copy, and the change |

## Results

Schematic, with wire estimates. The four corners come from
`signoff sim signoff/apuro.toml bias --corner CORNER` and the crossings from
`signoff sim bench/crossings.toml bias --corner CORNER`. The slow ramp settled before its end at
every corner, so slow_us is zero throughout.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_low_hot | tt_low_hot | ff_cold | ff_cold_slow_passives | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|---|---|---|---|---|---|
| startup_us | 0.485 | 0.565 | 0.423 | 0.276 | 0.462 | 0.177 | 0.475 | 0.523 | 0.517 | 0.365 |
| fast_vref_us | 0.345 | 0.390 | 0.297 | 0.170 | 0.327 | 0.150 | 0.315 | 0.343 | 0.357 | 0.250 |
| slow_supply_v (V) | 0.76 | 0.81 | 0.79 | 0.72 | 0.70 | 0.73 | 0.73 | 0.72 | 0.81 | 0.68 |
| vref_v (V) | 0.1487 | 0.1479 | 0.1489 | 0.1535 | 0.1527 | 0.1501 | 0.1491 | 0.1480 | 0.1491 | 0.1514 |
| startup_node_v (mV) | 10.6 | 8.6 | 6.6 | 10.9 | 6.7 | 6.8 | 17.2 | 22.6 | 7.1 | 13.3 |
| startup_current_ppm | 0.06 | below 0.01 | 0.46 | 9.9 | 8.3 | 2.0 | below 0.01 | below 0.01 | below 0.01 | 13.1 |
| ibias_ua | 10.06 | 7.08 | 10.68 | 14.19 | 14.02 | 12.10 | 8.98 | 7.26 | 8.76 | 11.41 |
| ibias_det_ua | 10.05 | 7.07 | 10.67 | 14.18 | 14.00 | 12.09 | 8.98 | 7.26 | 8.75 | 11.41 |
| power_uw | 39.2 | 24.8 | 37.3 | 60.8 | 49.0 | 42.3 | 38.8 | 31.6 | 30.7 | 49.0 |
| vref_supply_pct | 0.49 | 0.52 | 0.62 | 0.53 | 0.54 | 0.58 | 0.39 | 0.39 | 0.48 | 0.51 |

vref spans 0.1479 to 0.1535 V, -0.7% to +3.0% around 0.149 V, inside the plan's ±4%. Its highest
value is at ff and 85 C, where the PTAT share is largest.

## Known limits

- The output current follows the core and rises with temperature (7.1 uA at ss_cold, 14.2 uA at
  ff_hot). The amplifier builds its own flat gate lines from it.
- Q1 runs with self-heating off (see the note "Bias: operating point stalls in the npn at
  ss_cold"). The extracted netlist must carry the same parameter.
