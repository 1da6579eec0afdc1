# Apuro

Apuro is the sustaining and amplitude-control macro for a 940 MHz MEMS reference oscillator in
IHP SG13G2. It sustains a ring-shape anchored contour-mode disk resonator and holds its drive
at 0.5 Vpp by moving the resonator's polarization voltage VP. The amplitude loop never touches
the sustaining amplifier, whose gain and phase are fixed apart from a static 3-bit phase trim
picked at the process, supply and temperature of use, so the oscillation stays on the
resonator's own zero-phase frequency while its amplitude is regulated.

```
                 res_sense (current)                    res_drive (0.5 Vpp)
  resonator ───────────────────► [ tia ]──────────────┬─────────────► resonator drive electrode
  (bench model)                    ▲ trim[2:0]         │
       ▲                           │                   ▼
       │ vp                     [ bias ] ──────► [ detector ]
       │                           │ vref              │ iload (current)
       └──────── C_vp ◄────────── [ pump ] ◄──────────┘
                                     ▲ clk (100 MHz, from the bench)
```

At start-up the detector sinks no current and VP sits at the pump's unloaded output, so the
loop gain |Zt|/Rm(VP) is large and the oscillation grows. Once the amplitude reaches the
detector's threshold, the detector sources a load current that the pump mirrors into a sink on
VP. VP falls until the loop gain is one, where the sink current equals what the pump delivers.

## Results

<!-- results: written by doc/results_table.py from a signoff run's spec/values.csv -->
Figures from the run of .ci/run on a fresh clone of commit b7b0e34 (signoff run -j 8 on 8 cores, 2026-12-23, 32.0 minutes in all). The column 'from' says where a row's figures come from: the model, the extracted layout of the amplifier (with the schematics of the other blocks), or the schematic of the block alone. A blank cell was not run there.

| row | limit | unit | from | tt | ss_cold | ss_hot | ff_hot | other runs |
|---|---|---|---|---|---|---|---|---|
| transimpedance | min 300 | kOhm | extracted tia | 419.3 | 291.1 | 202.2 | 422.8 |  |
| phase | 170 to 190 | deg | extracted tia | 182.7 | 175.8 | 180.6 | 177 |  |
| tia_stability | max 50 | ns | extracted tia | 10.23 | 8.42 | 13.5 | 9.649 |  |
| oscillates_typical | min 1 |  | extracted tia | 1 |  |  |  |  |
| oscillates | min 1 |  | extracted tia | 1 | 1 | 1 | 1 |  |
| growth | max 3 | us | extracted tia | 0.3899 | 0.7692 | 1.351 | 0.3301 |  |
| frequency | -25 to 25 | ppm | extracted tia | 4.879 | -3.731 | 3.464 | -3.533 |  |
| amplitude | 0.4 to 0.6 | Vpp | extracted tia | 0.4915 | 0.4885 | 0.4809 | 0.5035 |  |
| amplitude_mismatch | 0.4 to 0.6 | Vpp | extracted tia |  |  |  |  | 0.4609 to 0.5385 (16 runs) |
| pump_unloaded | min 3 | V | schematic |  |  |  |  | 3.813 to 3.943 (4 runs) |
| detector_stability | max 20 | % | schematic | 0.4886 | 0.5568 | 0.4746 | 0.5572 |  |
| bias_startup | max 1 | us | schematic | 0.4829 | 0.5637 | 0.4222 | 0.2732 |  |
| power | max 5 | mW | extracted tia | 2.855 |  |  |  |  |
| settling | max 50 | us | model | 5.54 | 10.77 | 19.65 | 4.746 |  |
| q_sensitivity | max 10 | % | model | 2.059 |  |  |  |  |
| loop_phase_margin | min 45 | deg | model | 71.81 | 77.1 | 78.85 | 71.31 |  |
| handoff | max 10 | % | extracted tia | 1.503 | 2.892 | 2.428 | 1.193 |  |
| thd (stretch) | max -25 | dBc | extracted tia | -35.79 | -25.94 | -23.48 | -42.86 |  |
| phase_noise (stretch) | max -110 | dBc/Hz | extracted tia | -101 | -104.7 | -107 | -100.4 |  |
| headroom | min 50 | mV | extracted tia | 55.61 | 50.7 | 53.1 | 55.33 |  |
| fast_loop_overshoot | max 18 | % | extracted tia | 1.665 | 0.03482 | 0.01825 | 4.259 |  |
| fast_loop_settling | max 1 | us | extracted tia | 0.1269 | 0.2761 | 0.4863 | 0.1774 |  |
| transimpedance_mismatch | min 300 | kOhm | extracted tia |  |  |  |  | 400 to 436.5 (16 runs) |
| phase_mismatch | 170 to 190 | deg | extracted tia |  |  |  |  | 174.6 to 185.5 (16 runs) |
| trim_spare | 1 to 6 |  | extracted tia | 5 | 5 | 7 | 3 |  |
| trim_step | max 10 | deg | extracted tia | 18.33 | 17.64 | 19 | 16.63 |  |
| input_resistance | max 1000 | Ohm | extracted tia | 1494 | 1147 | 1945 | 1490 |  |
| pad_phase | 170 to 190 | deg | extracted tia | 178.9 | 172 | 131.5 | 174.6 |  |
| amplifier_power | max 3 | mW | extracted tia | 2.463 |  |  |  |  |
| compression | max 1 | dB | extracted tia | 0.3714 | 0.7837 | 1.011 | 0.4082 |  |
| margin_input | min 50 | deg | extracted tia | 83.5 | 91.84 | 85.95 | 85.88 |  |
| margin_booster | min 50 | deg | extracted tia | 76.31 | 88.48 | 82.4 | 75.17 |  |
| margin_stage1 | min 50 | deg | extracted tia | 75.34 | 111.6 | 79.14 | 68.98 |  |
| margin_stage2 | min 50 | deg | extracted tia | 107.7 | 106 | 108.9 | 110.4 |  |
| steepness | min 12 |  | extracted tia | 14.02 | 15.06 | 19.05 | 15.37 |  |
| threshold_reference | 0.143 to 0.155 | V | schematic | 0.1488 | 0.1479 | 0.1489 | 0.1535 |  |
| pump_stress | max 3.6 | V | schematic | 3.077 | 2.921 | 2.913 | 3.196 |  |
| pump_gate_stress | max 3.3 | V | schematic | 2.186 | 1.963 | 1.958 | 2.432 |  |
| pump_well_reverse | min 0 | V | schematic | 0.62 | 0.5115 | 0.5868 | 0.6276 |  |
| vp_ripple | max 15 | mV | extracted tia | 10.34 | 10.03 | 9.683 | 10.45 |  |
| handoff_stress | max 3.6 | V | extracted tia | 1.043 | 1.247 | 1.583 | 1.107 |  |
<!-- end of results -->

The [datasheet](doc/datasheet.md) gives the same rows with the bench behind each, the trim codes, the pin loads,
the power by block, the area, the capture from a kick beside the envelope model, and the model's limits.

## Blocks

Apuro has no logic. The trim is a set of static pins and the pump clock comes from outside, so there is no RTL, logic flow or logic fault. How to use the macro is in the [datasheet](doc/datasheet.md).

| block | source | content |
|---|---|---|
| tia | `xschem/tia.sch`, `xschem/tia_trim.sch` | flipped-voltage-follower input and current mirrors, regulated-cascode current-to-voltage stage, cascoded first common-source stage with resistive feedback and the trim array of equal rppd units, nMOS source follower, complementary output stage with resistive feedback |
| detector | `xschem/detector.sch` | AC-coupled pMOS peak hold against a replica held at vref, weak-inversion gain stage, source-degenerated pMOS transconductor and a x10 output mirror to iload |
| pump | `xschem/pump.sch` | three cross-coupled sg13_hv stages with 0.6 pF flying capacitors and their isolated p-wells, lv drivers, a 78 kOhm output resistor into C_vp (15 pF, returned to vssa), and a stacked hv sink mirrored from iload |
| bias | `xschem/bias.sch` | weak-inversion beta multiplier with cascodes and start-up, 10 uA outputs, and vref from a scaled npn13G2 Vbe plus a PTAT current |

`spice/apuro.spice` holds the four instances and their wiring. The amplifier is also drawn:
`layout/tia.tcl` draws it with its trim array in Magic from the kit's device generators, `make layout`
writes `build/layout/tia.gds`, and `signoff/tia.toml` checks it (DRC, LVS against the schematic,
extraction, and settling on the extracted netlist). Every bench of `signoff/apuro.toml` simulates
the extracted amplifier with the schematics of the other three blocks.

![Amplifier layout](doc/tia_layout.png)

The picture shows the two-row layout, drawn by `$PYTHON_EXE doc/layout_png.py` from the `build/layout/tia.gds` that `make layout` writes.

| pin | direction | description |
|---|---|---|
| vdda, vssa | supply | 1.2 V for tia, detector and bias; vssa also takes C_vp |
| vddp, vssp | supply | 1.2 V for the pump's drivers and sink |
| res_sense | input | current from the resonator's sense electrode |
| res_drive | output | amplifier output to the drive electrode |
| vp | output | polarization to the resonator body, 1.0 to 5.0 V |
| clk | input | pump clock, 100 MHz, vddp levels |
| trim2, trim1, trim0 | input | static phase trim code trim[2:0], vdda levels |

## Set-up

You need the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic, OpenVAF, GNU make,
Python 3 with pip, and `signoff`, the sign-off command that judges every row of the
specification. Its last line is the verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine, this runs the main job, the closed loop at the typical corner from the
1 mV motional kick:

    bash .ci/setup && make main

It takes 8 to 10 minutes. While the bench runs, `make main` reads its logs as they grow and shows
you each step with the time since the start: the trim search, the pump settling alone, the closed
loop with how much of its 2 us has been simulated, and the measurement. The lines that the bench
prints appear as they come. At the end, signoff prints the figures and the rows they meet or miss,
and `make main` fails when the bench fails. The last line names the start-up plot,
`build/signoff/apuro.sim.loop/spec/loop/tt/start.png`, with the envelope at res_drive on a log
scale above VP, both against time. `doc/plot_start.py` draws it from `start.csv` in the same
folder, where the loop bench writes both every 10 ns. The envelope begins at 100 ns, half a
demodulation window after the kick, and VP stays flat because the bench holds it at the pump's
unloaded output with the clock stopped.

This runs the tests, the measurement tests first and then `signoff run` on every configuration
in `signoff/`, and prints the open items (28 to 32 minutes on 8 cores):

    bash .ci/setup && make test

`make` alone netlists the xschem leaves into `build/xschem/`. While designing, run one bench at
one corner, for example `signoff sim signoff/apuro.toml tia_ac --corner tt --samples 0`. The
crossings of the specification's ranges are corners of `bench/crossings.toml`, for example
`signoff sim bench/crossings.toml tia_ac --corner ff_cold --samples 0`.

## Benches

Every bench feeds supplies through 1 nH and 0.2 Ohm, and the clock and trim pins through
50 Ohm with 100 ps edges. `bench/resonator.spice` is the resonator model: C0 of 13.35 fF at each
electrode and a motional branch normalised at 2.5 V and scaled by VP/2.5 V. The command benches
find their own trim code and VP_eq.

| bench | kind | what it prints |
|---|---|---|
| tia_ac | command | transimpedance and phase of every trim code at 940 MHz in the macro, the code nearest 180 degrees, the largest trim step, the code, phase and transimpedance picked again with 50 fF more on each pin, headroom, compression at 0.6 Vpp, Ro, Rin, the phase shift per 10 fF on each pin, the amplifier's power and a Leeson estimate |
| tia_step | deck | settling after a small input step and the phase margin of each local loop |
| detector | deck | overshoot, attack and decay after amplitude steps of 0.4, 0.6 and 0.4 Vpp |
| pump | deck | unloaded output, output resistance, hv stress, VP ripple, vssp bounce and power |
| bias | deck | start-up of the bias currents and vref after fast and slow supply ramps, vref, the start-up node |
| equilibrium | command | the amplitude where the pump's net current crosses zero with VP held at VP_eq, and the detector's steepness there |
| amplitude_step | command | the fast loop (bias, detector and pump, the amplifier's output as a source following VP): VP's overshoot and settling after a 3% amplitude step |
| loop | command | 2 us of closed loop from the 1 mV kick, with VP held at the unloaded output of the pump (settled alone first) and the clock stopped: growth time constant and whether it oscillates |
| handoff | command | 2 us of closed loop from the envelope model's settled state at the corner (VP, the drive on the motional branch, the pump's node voltages at that load): frequency against the bare resonator, power, THD, VP ripple at the clock, the largest envelope deviation from the handed-over amplitude |
| model | command | the envelope model (`model/envelope.va`) fitted to block runs at the corner: settling from the kick, the amplitude's shift at Q 3000, the amplitude loop's phase margin, and VP's overshoot after a 3% gain step with the envelope held |
| capture | command, outside CI | `make capture`: the closed loop with the clock running from a kick at 5% of the settled drive to equilibrium at tt, ss_hot and ff_hot, beside the envelope model over the same time (`bench/capture.toml`) |

The closed-loop benches pin `method=trap` with a 10 ps maximum step, run the bare resonator in
the same netlist, and fail when its ringdown time constant is more than 3% from 2.03 us or
when the run stops early. The envelope is demodulated at the bare resonator's frequency over
200 ns Hann windows, integrated on the simulator's own time points.

## Layout of the project

| folder | content |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | the level above |
| `bench/` | resonator model, decks, command benches, the make main follower, and the configurations run outside CI (`crossings.toml`, `capture.toml`, `datasheet.toml`, and `design.toml` with the amplifier's lag by stage) |
| `layout/` | Magic Tcl for the amplifier |
| `model/` | the envelope model in Verilog-A, compiled by `make model` with OpenVAF |
| `measure/` | measurement code shared by the benches |
| `signoff/` | `apuro.toml`, the locked `apuro.limits.toml`, `tia.toml` for the drawn amplifier, and `pending` |
| `tests/` | pytest for `measure/`, the plot readers and the follower, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | the datasheet, its plot script and figures, the design review table, design notes and the layout picture |
