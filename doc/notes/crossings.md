# Crossings of the specification's ranges

Each block's shortest bench was run once, outside CI, at six points of the specification's ranges
beyond the four locked corners. The points are the corners of bench/crossings.toml, which includes
the main configuration, so every bench runs there with
`signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0`.

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 V | 85 C | fast |
| tt_low_hot | tt | 1.08 V | 85 C | typical |
| ff_cold | ff | 1.32 V | -40 C | fast |
| ff_cold_slow_passives | ff | 1.32 V | -40 C | slow |
| ss_cold_fast_passives | ss | 1.08 V | -40 C | fast |
| ff_hot_slow_passives | ff | 1.32 V | 85 C | slow |

The amplifier's figures come from its extracted layout, as every bench of the main configuration
now simulates it. The other blocks are schematics. This table gives the figures that judge each
block, and the block notes named beside them hold the full tables with the four corners.

| bench | figure | ff_low_hot | tt_low_hot | ff_cold | ff_cold_slow_passives | ss_cold_fast_passives | ff_hot_slow_passives | note |
|---|---|---|---|---|---|---|---|---|
| tia_ac | abs(Zt) after trim (kOhm) | 247.0 | 186.6 | 423.6 | 496.9 | 197.9 | 399.2 | Sustaining amplifier: sizing against the extracted loads |
| tia_ac | phase after trim (deg) | 175.9 | 187.1 | 180.1 | 179.1 | 180.9 | 172.2 | Sustaining amplifier: sizing against the extracted loads |
| tia_ac | picked code | 5 | 7 | 1 | 5 | 1 | 6 | Sustaining amplifier: sizing against the extracted loads |
| tia_ac, schematic | abs(Zt) after trim (kOhm) | 402.0 | 395.6 | 683.2 | 812.1 | 318.9 | 690.5 | Sustaining amplifier: sizing against the extracted loads |
| tia_ac, schematic | phase after trim (deg), code | 198.8, 0 | 182.5, 0 | 218.5, 0 | 194.5, 0 | 217.0, 0 | 179.6, 0 | Sustaining amplifier: sizing against the extracted loads |
| tia_ac | largest trim step (deg) | 15.2 | 17.3 | 16.7 | 22.8 | 12.4 | 22.6 | Sustaining amplifier: trim step law |
| tia_ac | headroom (mV) | 31.9 | 47.3 | 56.6 | 49.3 | 9.5 | 41.3 | Sustaining amplifier: sizing against the extracted loads |
| tia_ac | compression (dB) | 0.83 | 0.88 | 0.24 | 0.22 | 1.06 | 0.37 | Sustaining amplifier: sizing against the extracted loads |
| tia_ac | Rin at 940 MHz (Ohm) | 1684 | 1863 | 1008 | 1185 | 953 | 1742 | Sustaining amplifier: input resistance at 940 MHz |
| tia_ac | phase per 10 fF at res_sense (deg) | -5.9 | -6.5 | -3.4 | -4.0 | -3.3 | -6.0 | Sustaining amplifier: input resistance at 940 MHz |
| tia_ac | amplifier power (mW) | 2.29 | 2.02 | 3.33 | 2.85 | 2.18 | 2.87 | Sustaining amplifier: sizing against the extracted loads |
| detector | overshoot (%) | 0.56 | 0.51 | 0.52 | 0.43 | 0.68 | 0.45 | Detector bench: the pump's clock and the wells' diodes |
| detector | pole (ns) | 12.6 | 13.7 | 13.4 | 17.0 | 11.4 | 15.9 | Detector bench: the pump's clock and the wells' diodes |
| equilibrium | amplitude (Vpp) | 0.494 | 0.480 | 0.491 | 0.479 | 0.491 | 0.487 | Detector: the fast amplitude loop |
| equilibrium | steepness | 17.8 | 22.4 | 16.5 | 20.1 | 20.5 | 15.5 | Detector: the fast amplitude loop |
| amplitude_step | overshoot (%) | 0.03 | 0.02 | 15.9 | 12.7 | 0.06 | 0.38 | Detector: the fast amplitude loop |
| amplitude_step | settling (us) | 0.23 | 0.36 | 0.19 | 0.17 | 0.20 | 0.17 | Detector: the fast amplitude loop |
| pump | unloaded at -40 C, 1.08 V (V) | 3.81 | 3.89 | 3.81 | 3.89 | 3.88 | 3.89 | Charge pump design |
| pump | hv stress (V) | 2.74 | 2.84 | 3.19 | 3.24 | 2.89 | 3.25 | Charge pump design |
| pump | least reverse bias of the wells (V) | 0.49 | 0.55 | 0.62 | 0.76 | 0.29 | 0.76 | Charge pump design |
| bias | startup_us | 0.464 | 0.175 | 0.475 | 0.521 | 0.519 | 0.365 | Bias and threshold reference design |
| bias | vref (V) | 0.1527 | 0.1501 | 0.1491 | 0.1480 | 0.1491 | 0.1514 | Bias and threshold reference design |
| bias | start-up node (mV) | 6.7 | 6.8 | 17.2 | 22.6 | 7.1 | 13.3 | Bias and threshold reference design |

The rows marked schematic come from the same bench with `--schematic`: the amplifier is sized
against its extracted loads, so without them its phase lies above the trim's range at most
points. The amplitude step figures were taken with the schematic of the amplifier, before it was resized
against its extracted loads, and the pump figures before the amplifier changed, which the pump
bench does not include. The detector and equilibrium rows come from the final state, with the
pump's clock stopped in the detector bench (note "Detector bench: the pump's clock and the wells'
diodes"). The equilibrium staircase has since been shortened to 120 ns a
step (note "Closed-loop benches: run time with the extracted amplifier"). Rerun with it at every
crossing from commit 7042de6 (`signoff sim bench/crossings.toml equilibrium --samples 0 --corner
C1,C2,... -j 1`), it gives 0.4945, 0.4813, 0.4909, 0.4794, 0.4906 and 0.4874 Vpp with steepness
17.9, 23.0, 16.5, 20.5, 20.5 and 15.6, in the column order of the table. The closed-loop benches and the model bench are in
the section "Closed loop at the crossings".

## Closed loop at the crossings

The loop, handoff and model benches ran once at each crossing on the extracted amplifier with the
schematics of the other blocks, from commit 05d47f6 with
`signoff sim bench/crossings.toml loop handoff model --samples 0 --corner C1,C2,... -j 7`.

| bench | figure | ff_low_hot | tt_low_hot | ff_cold | ff_cold_slow_passives | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|---|---|---|
| loop | growth (us) | 1.10 | 1.65 | 0.324 | 0.257 | 1.44 | 0.338 |
| loop | oscillates | 1 | 1 | 1 | 1 | 1 | 1 |
| model | settling (us) | 15.6 | 23.5 | 4.47 | 3.97 | 20.2 | 4.92 |
| model | phase margin (deg) | 80.5 | 80.4 | 61.8 | 61.9 | 81.3 | 71.6 |
| model | Q 3000 shift (%) | 6.67 | 60.1 | 1.39 | 1.24 | 7.82 | 2.01 |
| handoff | envelope change (%) | 2.79 | 1.83 | 0.97 | 1.95 | 3.04 | 1.57 |
| handoff | frequency (ppm) | -3.97 | 12.5 | 0.72 | -0.71 | 3.83 | -10.3 |
| handoff | VP ripple (mV) | 8.57 | 9.14 | 11.0 | 11.2 | 8.49 | 11.2 |
| handoff | hv stress (V) | 1.30 | 1.62 | 1.12 | 1.16 | 1.71 | 1.15 |
| handoff | power (mW) | 2.61 | 2.30 | 3.81 | 3.31 | 2.42 | 3.37 |
| handoff | THD (dBc) | -27.8 | -26.0 | -46.8 | -49.0 | -22.6 | -41.9 |

Every locked and project row of these benches holds at every crossing. The oscillation starts
everywhere, the model's margin is least at the fast cold crossings, where the crossover is highest,
and the handoff changes the envelope by 3% at most. At tt_low_hot, as at ss_hot, the amplifier's |Zt|
of 187 kOhm leaves a loop gain of 1.13 at the pump's unloaded output with Q 3000, and the model's
oscillation is still growing at the end of its 100 us run, so the 60% printed there is not a settled
shift (the model bench now prints no shift where that run has not settled). The Q 3000 row is judged at typical only. The stretch THD row
misses -25 dBc at ss_cold_fast_passives (-22.6 dBc), where the amplifier has the least headroom.

## Misses

The extracted amplifier misses 300 kOhm after trim at ff_low_hot (247.0), tt_low_hot (186.6) and
ss_cold_fast_passives (197.9). It has no spare trim code at tt_low_hot (code 7), its trim steps
reach 22.8 degrees, its headroom falls to 9.5 mV at ss_cold_fast_passives and below 50 mV at four
more crossings, and its compression is 1.06 dB at ss_cold_fast_passives. These share the causes of
the misses at ss_cold and ss_hot (low supply and the phase spread, note "Sustaining amplifier:
resized against its extracted loads") and stay open with them.

The detector bench at ff_hot_slow_passives first did not end within 25 minutes. The cause was the
wells' diodes going forward with the pump's clock running from the operating point, and with the
clock stopped it ran. The fast loop's overshoot is 15.9% at ff_cold against 18%. Every other figure holds its row at every
crossing.

## Commands

| bench | command |
|---|---|
| tia_ac | `signoff sim bench/crossings.toml tia_ac --corner C --samples 0 -j 1` (schematic rows: add `--schematic`) |
| amplitude_step | `signoff sim bench/crossings.toml amplitude_step --corner C --samples 0 -j 1` |
| pump | `signoff sim bench/crossings.toml pump --corner C` |
| bias, detector | `signoff sim bench/crossings.toml bias detector --corner C1,C2,... -j 2` |
| detector, equilibrium (final) | `signoff sim bench/crossings.toml detector equilibrium --samples 0 --corner C1,C2,... -j 7` |

## Amplifier on the two-row layout

tia_ac was run again at every crossing once the amplifier was drawn in two rows (note "Sustaining
amplifier: layout"), with `signoff sim bench/crossings.toml tia_ac --corner C --samples 0 -j 1`. The
other benches were not run again. The figures are from the extracted amplifier. The pad columns give
the code picked with 50 fF more on each resonator pin and its phase.

| crossing | code | abs(Zt) (kOhm) | phase (deg) | largest step (deg) | Rin (kOhm) | headroom (mV) | compression (dB) | pad code, phase (deg) |
|---|---|---|---|---|---|---|---|---|
| ff_low_hot | 5 | 288.3 | 183.5 | 15.3 | 1.74 | 31.9 | 0.82 | 7, 168.1 |
| tt_low_hot | 6 | 255.7 | 178.4 | 17.5 | 1.88 | 47.3 | 0.86 | 7, 148.3 |
| ff_cold | 1 | 503.5 | 181.5 | 17.3 | 1.08 | 56.6 | 0.24 | 5, 183.1 |
| ff_cold_slow_passives | 5 | 609.9 | 184.3 | 22.8 | 1.31 | 49.3 | 0.22 | 6, 171.8 |
| ss_cold_fast_passives | 0 | 231.3 | 180.8 | 11.9 | 0.98 | 9.5 | 1.04 | 6, 183.4 |
| ff_hot_slow_passives | 6 | 478.2 | 182.0 | 22.9 | 1.85 | 41.3 | 0.37 | 7, 160.9 |

Against the single-row layout, abs(Zt) after trim rose by 16 to 37% at every crossing and stays below
300 kOhm at ff_low_hot, tt_low_hot and ss_cold_fast_passives. ss_cold_fast_passives now picks code 0, so it has no spare code
either, while tt_low_hot gained one (code 6).
