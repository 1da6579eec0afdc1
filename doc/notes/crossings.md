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

All figures are from the schematic. The full tables, with the four corners beside the crossings,
are in the block notes named below; this table gives the figures that judge each block.

| bench | figure | ff_low_hot | tt_low_hot | ff_cold | ff_cold_slow_passives | ss_cold_fast_passives | ff_hot_slow_passives | note |
|---|---|---|---|---|---|---|---|---|
| tia_ac | abs(Zt) after trim (kOhm) | 251.9 | 207.4 | 568.8 | 594.5 | 282.8 | 358.9 | tia-third-attempt.md |
| tia_ac | picked code | 5 | 6 | 0 | 4 | 0 | 6 | tia-third-attempt.md |
| tia_ac | headroom (mV) | 54 | 56 | 56 | 50 | 19 | 51 | tia-design.md |
| tia_step | settle_ns | 29.3 | 33.0 | 20.6 | 26.7 | 15.5 | 35.8 | tia-design.md |
| detector | overshoot (%) | 0.28 | 0.26 | 0.27 | 0.23 | 0.28 | 0.29 | detector-loop.md |
| equilibrium | amplitude (Vpp) | 0.496 | 0.483 | 0.491 | 0.486 | 0.494 | 0.488 | detector-loop.md |
| equilibrium | steepness | 18.5 | 22.4 | 15.1 | 26.1 | 18.1 | 15.4 | detector-loop.md |
| amplitude_step | overshoot (%) | 5.6 | 0.8 | 35.4 | 36.1 | 3.9 | 9.9 | detector-loop.md |
| pump | unloaded at -40 C, 1.08 V (V) | 3.83 | 3.90 | 3.83 | 3.89 | 3.90 | 3.89 | pump-design.md |
| pump | hv stress (V) | 2.76 | 2.85 | 3.22 | 3.26 | 2.92 | 3.26 | pump-design.md |
| bias | startup_us | 0.462 | 0.177 | 0.475 | 0.523 | 0.517 | 0.365 | bias-design.md |
| bias | vref (V) | 0.1527 | 0.1501 | 0.1491 | 0.1480 | 0.1491 | 0.1514 | bias-design.md |
| bias | start-up node (mV) | 6.7 | 6.8 | 17.2 | 22.6 | 7.1 | 13.3 | bias-design.md |

## Misses

The amplifier misses 300 kOhm after trim at ff_low_hot, tt_low_hot and ss_cold_fast_passives, has
no spare trim code at ff_cold and ss_cold_fast_passives (code 0), and keeps only 19 mV of headroom
in MBSTL at ss_cold_fast_passives. These share the cause of the ss_hot miss, the untrimmed phase
spread of 69 degrees, and stay open with it. The fast loop overshoots 35 to 36% at ff 1.32 V and
-40 C, where its crossover is highest (with the degenerated detector). Every other figure holds
its row at every crossing. The bias start-up and reference, the pump and the detector's own
response pass everywhere.

The detector, equilibrium and amplitude step figures were taken with the degenerated detector,
which was later taken out again (note "Detector: underdamped fast amplitude loop"). The first
detector, now back in the schematic, has not been run at the crossings in this state, and the
first review measured its fast loop in a limit cycle at ff 1.32 V -40 C. These figures also
predate the return of C_vp to vssa (note "Pump: VP following the pump's ground bounce"), and the
pump figures predate it too, which moved the pump's unloaded output and stress by under 10 mV at
the four corners.
