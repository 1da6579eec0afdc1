# Apuro datasheet

Apuro sustains a 940 MHz ring-shape anchored contour-mode disk resonator in IHP SG13G2 and holds its drive at
0.5 Vpp. The sustaining amplifier's gain and phase are set by a static 3-bit trim code, picked at the process,
supply and temperature where the oscillator runs, so the oscillation stays on the resonator's own zero-phase
frequency. The amplitude is regulated by moving the resonator's polarization voltage VP, which scales the motional
resistance as (2.5 V/VP)². You supply the macro from two 1.2 V domains, feed it a 100 MHz clock for its charge pump
and set the trim pins.

## How it works

At power-up the detector draws no current and VP rises to the pump's unloaded output (3.9 to 4.6 V over the corners).
The loop gain |Zt|/Rm(VP) is then well above one and the oscillation grows from noise or a motional kick with a time
constant under 1.4 us. When the drive amplitude reaches the detector's threshold, the detector sources a load current
that the pump mirrors into a sink on VP. VP falls until the loop gain is one, which happens at VP_eq of 1.7 to
2.5 V. C_vp integrates the pump's net current, and the zero that the resonator's η term adds to the path from VP to
the amplitude keeps this slow loop stable.

| block | what it does |
|---|---|
| tia | Sustaining transimpedance amplifier. A pMOS flipped-voltage-follower input and current mirrors feed a regulated-cascode current-to-voltage stage. A cascoded common-source stage with resistive feedback follows, whose feedback resistor holds the trim array of equal rppd units switched by trim[2:0]. An nMOS source follower and a complementary output stage with resistive feedback drive res_drive. |
| detector | AC-coupled pMOS peak hold compared with a replica held at vref, a weak-inversion gain stage and a source-degenerated pMOS transconductor. A x10 output mirror delivers iload, which is steep in amplitude near 0.5 Vpp (steepness S of 14 to 19). |
| pump | Three cross-coupled sg13_hv stages with 0.6 pF flying capacitors in isolated p-wells, driven by lv inverters from clk. A 78 kOhm output resistor feeds C_vp (15 pF to vssa), and a stacked hv sink mirrored from iload pulls VP down. |
| bias | Weak-inversion beta multiplier with cascodes and start-up, giving 10 uA to the amplifier and the detector, and vref (0.149 V) from a scaled npn13G2 Vbe plus a PTAT current. |

The start-up and settled figures above (VP at power-up, the growth time constant, VP_eq and the steepness S) come
from the loop and equilibrium benches of the sign-off run under Results, which simulated the extracted amplifier in
the two-row layout. VP at power-up is the unloaded pump output that the loop bench settles before its kick, and
VP_eq is the VP at which the equilibrium bench puts |Zt|/Rm(VP) at one, with |Zt| at the picked code.

![Amplifier layout](tia_layout.png)

The amplifier is the only drawn block (doc/layout_png.py on build/layout/tia.gds). It is drawn in two rows that face
each other across a shared routing channel, as the design note "Sustaining amplifier: layout" describes. This
floorplan replaced a grouped one-row floorplan, which had in turn replaced the earlier single-row layout. The
amplifier's own figures (the trim codes, the pin loads, Rin, Ro, the pads and its power), the closed-loop results,
the whole macro's power and the envelope model's fits all come from the extracted amplifier in the two-row layout.
Only the capture from a kick was taken with the earlier single-row layout and was not rerun, as its section says. The
other three blocks exist as schematics, and every result below that involves them is from their schematics.

## Pins

| pin | direction | domain | connect to | load or drive |
|---|---|---|---|---|
| vdda | supply | analog, 1.08 to 1.32 V | clean supply | 1.9 to 3.6 mW for tia, detector and bias together |
| vssa | supply | analog ground | ground | also returns C_vp |
| vddp | supply | pump, 1.08 to 1.32 V | separate supply pin | 0.18 to 0.32 mW with 30 uA of sink load |
| vssp | supply | pump ground | ground | pump drivers and sink |
| res_sense | input | vdda | resonator sense electrode | Rin 1.15 to 1.95 kOhm at 940 MHz, held near vdda - 0.35 V |
| res_drive | output | vdda | resonator drive electrode | Ro 0.92 to 1.18 kOhm, 0.37 to 0.66 V DC, 0.5 Vpp at equilibrium |
| vp | output | 1.0 to 5.0 V | resonator body | 90 to 106 kOhm source with C_vp of 15 pF inside, ripple under 10.5 mV pp |
| clk | input | vddp | 100 MHz clock, vddp levels | one lv inverter (2 um pMOS, 1 um nMOS at 0.13 um) |
| trim2, trim1, trim0 | input | vdda | static levels, 0 or vdda | gates of the trim switches |

Rin, Ro and the output level at the picked code are from the amplifier AC bench (tia_ac) on the extracted amplifier in
the two-row layout, at the four corners below (see "Amplifier at 940 MHz" under Results). The VP ripple (handoff
bench) and the source resistance (the model bench's fit of the pump) are from the sign-off run under Results, on the
same layout. The supply figures are the block powers under Power. Note that res_sense and res_drive already carry the
resonator's own C0 of 13.35 fF in every run. Extra capacitance on either pin moves the phase, as shown under
"Pin loads".

## Operating conditions

| quantity | range |
|---|---|
| vdda, vddp | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| clk | 100 MHz square wave at vddp levels, supplied from outside |
| trim[2:0] | static, picked at the operating corner (process, supply and temperature) |

The frequency figures hold for a code picked at the corner of use: a code picked at 27 C and 1.2 V and kept at
1.32 V and -40 C (tt) fails the 25 ppm frequency limit.

Every result is simulated with the supplies fed through 1 nH and 0.2 Ohm and the clock and trim pins through 50 Ohm
with 100 ps edges. The clock is 100 MHz so that its harmonics stay at least 40 MHz from the carrier.

The four corners of the results are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, slow passives), ss_hot (1.08 V, 85 C,
slow passives) and ff_hot (1.32 V, 85 C, fast passives).

## Choosing the trim code

The trim sets the amplifier's phase at 940 MHz, and the loop needs 180 degrees within 10 degrees. The code is not
found by the macro. You pick it from an AC sweep of the amplifier with your board's loads on res_sense and res_drive.

1. Build the macro's netlist with the resonator's C0 and your board's extra capacitance on both resonator pins, the
   clock held and the trim pins driven as in the bench (`bench/amplifier.py` holds such a deck), at the supply and
   temperature of use.
2. Run an AC analysis at 940 MHz for each of the eight codes, with a 1 A AC current into res_sense, and read the
   phase of v(res_drive).
3. Take the code whose phase is nearest 180 degrees, counted round the circle. On a tie take the lower code.

`bench/sweeps.py` runs step 2 over 700 MHz to 1.2 GHz, and `bench/pin_load.py` repeats it with extra capacitance.
Both run from `bench/datasheet.toml`, for example:

    signoff sim bench/datasheet.toml sweeps --corner tt --samples 0 -j 1 --out build/signoff/datasheet.sweeps.tt

![Transimpedance of the trim codes](figures/transimpedance.png)

The figure is from the extracted amplifier in the two-row layout, at tt, made by
`python3 doc/plots.py transimpedance build/signoff/datasheet.sweeps.tt` after the sweeps run above. The codes at
940 MHz, with the resonator's C0 as the only pin load, are given in the next table for every corner. It was printed
by `python3 doc/plots.py codes build/signoff/datasheet.sweeps.*` after the sweeps run at each corner on the extracted
amplifier, and it agrees to the printed digit with the amplifier AC bench (tia_ac) rerun at the same corners.

| code | tt abs(Zt) (kOhm) | tt phase (deg) | ss_cold abs(Zt) (kOhm) | ss_cold phase (deg) | ss_hot abs(Zt) (kOhm) | ss_hot phase (deg) | ff_hot abs(Zt) (kOhm) | ff_hot phase (deg) |
|---|---|---|---|---|---|---|---|---|
| 0 | 377.3 | 150.5 | 264.4 | 153.9 | 208.8 | 126.1 | 422.2 | 161.8 |
| 1 | 380.2 | 153.8 | 264.3 | 156.3 | 209.5 | 128.3 | 422.1 | 165.6 |
| 2 | 396.8 | 157.4 | 273.0 | 158.9 | 217.1 | 130.8 | 437.4 | 170.1 |
| 3 | 391.3 | 163.9 | 269.0 | 163.5 | 215.8 | 135.1 | 422.8 | 177.0 |
| 4 | 428.0 | 171.4 | 291.8 | 168.0 | 235.6 | 139.6 | 449.2 | 186.3 |
| 5 | 419.3 | 182.7 | 291.1 | 175.8 | 238.6 | 147.1 | 421.7 | 197.5 |
| 6 | 379.8 | 201.0 | 285.3 | 189.7 | 239.9 | 161.6 | 359.3 | 214.2 |
| 7 | 272.6 | 219.1 | 233.5 | 207.4 | 202.2 | 180.6 | 253.8 | 228.1 |

The picked codes are 5 at tt and ss_cold, 7 at ss_hot and 3 at ff_hot. Note that ss_hot still needs the last code,
which gives 180.6 degrees there, so no spare code is left at low supply and high temperature. The largest steps
between neighbouring codes are 16.6 to 19.0 degrees, so the phase after trim can sit up to half a step (9.5 degrees)
from 180.

## Results

The amplifier's own figures at 940 MHz are given first, from single-corner runs of the amplifier AC bench. Every
other figure comes from the sign-off run named above the second table, which simulated the extracted amplifier in the
two-row layout with the schematics of the other three blocks. A single bench can be rerun at one corner with
`signoff sim signoff/apuro.toml BENCH --corner CORNER -j 1`.

### Amplifier at 940 MHz

The amplifier AC bench (tia_ac) picks the code nearest 180 degrees with the resonator's C0 on both pins and the clock
held, and measures the amplifier at that code. Every figure in the next table is from the extracted amplifier in the
two-row layout, with the schematics of the other blocks, and was printed by

    signoff sim signoff/apuro.toml tia_ac --corner CORNER --samples 0 -j 1 --out build/signoff/tia_ac.CORNER

for CORNER of tt, ss_cold, ss_hot and ff_hot (the figures are in `spec/tia_ac/CORNER/command.log` of each run folder).

| figure | row | limit | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| picked code | trim_spare | 1 to 6 |  | 5 | 5 | 7 | 3 |
| abs(Zt) at the code | transimpedance | min 300 | kOhm | 419.3 | 291.1 | 202.2 | 422.8 |
| phase at the code | phase | 170 to 190 | deg | 182.7 | 175.8 | 180.6 | 177.0 |
| largest step between neighbouring codes | trim_step | max 10 | deg | 18.3 | 17.6 | 19.0 | 16.6 |
| Rin, real part at 940 MHz | input_resistance | max 1000 | Ohm | 1494 | 1147 | 1945 | 1490 |
| Ro, real part at 940 MHz |  |  | Ohm | 1059 | 1182 | 1090 | 924 |
| DC level of res_drive |  |  | V | 0.519 | 0.373 | 0.379 | 0.664 |
| phase shift for 10 fF on res_sense |  |  | deg | -5.15 | -3.98 | -6.80 | -5.10 |
| phase shift for 10 fF on res_drive |  |  | deg | -3.45 | -3.80 | -3.53 | -3.04 |
| least Vds - Vdsat | headroom | min 50 | mV | 55.61 | 50.70 | 53.10 | 55.33 |
| gain lost at 0.6 Vpp | compression | max 1 | dB | 0.371 | 0.784 | 1.011 | 0.408 |
| amplifier's vdda power | amplifier_power | max 3 at tt | mW | 2.463 | 1.847 | 1.809 | 3.359 |
| phase noise at 100 kHz, Leeson estimate | phase_noise (stretch) | max -110 | dBc/Hz | -101.0 | -104.7 | -107.0 | -100.4 |

Every figure in this table agrees to the printed digit with the tia_ac figures of the sign-off run below, which
simulated the same layout. Against the earlier single-row layout, the transimpedance after trim is 11 to 20% higher,
while headroom and power are unchanged because the extraction adds only capacitance and leaves the operating point as
it was. The code picked with a user's bond pads is given under "Pin loads". These rows miss their limits on the
amplifier in the two-row layout and stay open:

- transimpedance at ss_cold and ss_hot, 291.1 and 202.2 kOhm against the specification's 300 kOhm
- compression at ss_hot, 1.01 dB against the project's 1 dB
- trim_spare at ss_hot, which picks the last code, and trim_step at every corner, 16.6 to 19.0 degrees against the
  project's 10
- input_resistance at every corner, 1.15 to 1.95 kOhm against the project's 1 kOhm
- pad_phase at ss_hot, 131.5 degrees against the project's 170 to 190 (see "Pin loads")
- the stretch row phase_noise at every corner, -100.4 to -107.0 dBc/Hz against -110 dBc/Hz

The mismatch rows of the amplifier meet their limits in the sign-off run, with 400 to 436.5 kOhm and 174.6 to
185.5 degrees over the 16 samples at tt.

### Sign-off run

The next table is from the sign-off run of the extracted amplifier in the two-row layout. Its tia_ac rows and its trim
table repeat the figures above. The column "bench" names the bench of `signoff/apuro.toml` that made each figure, and
"from" says whether it comes from the extracted amplifier, a block's schematic alone or the envelope model.

<!-- results: written by doc/plots.py table from a signoff run's spec/values.csv -->
Figures from the run of .ci/run on a fresh clone of commit b7b0e34 (signoff run -j 8 on 8 cores, 2026-12-23, 32.0 minutes in all).

| row | limit | unit | bench | from | tt | ss_cold | ss_hot | ff_hot | other runs |
|---|---|---|---|---|---|---|---|---|---|
| transimpedance | min 300 | kOhm | tia_ac | extracted tia | 419.3 | 291.1 | 202.2 | 422.8 |  |
| phase | 170 to 190 | deg | tia_ac | extracted tia | 182.7 | 175.8 | 180.6 | 177 |  |
| transimpedance_mismatch | min 300 | kOhm | tia_ac | extracted tia |  |  |  |  | 400 to 436.5 (16 runs) |
| phase_mismatch | 170 to 190 | deg | tia_ac | extracted tia |  |  |  |  | 174.6 to 185.5 (16 runs) |
| input_resistance | max 1000 | Ohm | tia_ac | extracted tia | 1494 | 1147 | 1945 | 1490 |  |
| compression | max 1 | dB | tia_ac | extracted tia | 0.3714 | 0.7837 | 1.011 | 0.4082 |  |
| headroom | min 50 | mV | tia_ac | extracted tia | 55.61 | 50.7 | 53.1 | 55.33 |  |
| tia_stability | max 50 | ns | tia_step | extracted tia | 10.23 | 8.42 | 13.5 | 9.649 |  |
| oscillates | min 1 |  | loop | extracted tia | 1 | 1 | 1 | 1 |  |
| growth | max 3 | us | loop | extracted tia | 0.3899 | 0.7692 | 1.351 | 0.3301 |  |
| frequency | -25 to 25 | ppm | handoff | extracted tia | 4.879 | -3.731 | 3.464 | -3.533 |  |
| amplitude | 0.4 to 0.6 | Vpp | equilibrium | extracted tia | 0.4915 | 0.4885 | 0.4809 | 0.5035 |  |
| amplitude_mismatch | 0.4 to 0.6 | Vpp | equilibrium | extracted tia |  |  |  |  | 0.4609 to 0.5385 (16 runs) |
| steepness | min 12 |  | equilibrium | extracted tia | 14.02 | 15.06 | 19.05 | 15.37 |  |
| power | max 5 | mW | handoff | extracted tia | 2.855 |  |  |  |  |
| vp_ripple | max 15 | mV | handoff | extracted tia | 10.34 | 10.03 | 9.683 | 10.45 |  |
| pump_unloaded | min 3 | V | pump | schematic |  |  |  |  | 3.813 to 3.943 (4 runs) |
| threshold_reference | 0.143 to 0.155 | V | bias | schematic | 0.1488 | 0.1479 | 0.1489 | 0.1535 |  |
| bias_startup | max 1 | us | bias | schematic | 0.4829 | 0.5637 | 0.4222 | 0.2732 |  |
| detector_stability | max 20 | % | detector | schematic | 0.4886 | 0.5568 | 0.4746 | 0.5572 |  |
| fast_loop_overshoot | max 18 | % | amplitude_step | extracted tia | 1.665 | 0.03482 | 0.01825 | 4.259 |  |
| settling | max 50 | us | model | model | 5.54 | 10.77 | 19.65 | 4.746 |  |
| q_sensitivity | max 10 | % | model | model | 2.059 |  |  |  |  |
| loop_phase_margin | min 45 | deg | model | model | 71.81 | 77.1 | 78.85 | 71.31 |  |
| handoff | max 10 | % | handoff | extracted tia | 1.503 | 2.892 | 2.428 | 1.193 |  |
| thd (stretch) | max -25 | dBc | handoff | extracted tia | -35.79 | -25.94 | -23.48 | -42.86 |  |
| phase_noise (stretch) | max -110 | dBc/Hz | tia_ac | extracted tia, Leeson estimate | -101 | -104.7 | -107 | -100.4 |  |

The trim code picked at each corner, with the amplifier's figures at that code:

| corner | code | abs(Zt) (kOhm) | phase (deg) |
|---|---|---|---|
| tt | 5 | 419.3 | 182.7 |
| ss_cold | 5 | 291.1 | 175.8 |
| ss_hot | 7 | 202.2 | 180.6 |
| ff_hot | 3 | 422.8 | 177.0 |
<!-- end of results -->

The column "other runs" gives the spread of the 16 fixed-seed mismatch samples at tt and of pump_unloaded, which is
judged at -40 C and 1.08 V with each corner's process. The table is written by

    python3 doc/plots.py table build/signoff/apuro/spec/values.csv "RUN"

where RUN describes the sign-off run. Beside the amplifier rows above, the stretch row thd misses its limit in this
run at ss_hot (-23.5 dBc against -25 dBc). The oscillation still starts and settles at ss_cold and ss_hot in this
run, because VP_eq rises to 2.1 and 2.5 V there, which lowers the motional resistance to match the lower |Zt|.

### Equilibrium amplitude

![Settled amplitude](figures/amplitude.png)

The settled amplitude is the zero crossing of the pump's net current with VP held at VP_eq (equilibrium bench, with
the extracted amplifier), at the four corners and for the 16 fixed-seed mismatch samples at tt. The figure was made by
`python3 doc/plots.py amplitude build/signoff/apuro/spec/values.csv` from the sign-off run, with the amplifier in the
two-row layout. The corners settle at 0.481 to 0.504 Vpp and the mismatch samples at 0.461 to 0.539 Vpp.

### Phase-noise and distortion figures

The phase_noise row is a Leeson estimate and not a measured or simulated spectrum. ngspice has no periodic noise
analysis, so the amplifier AC bench runs a `.noise` analysis of the macro with the clock held and the trim code
picked, and takes the output noise density Sv at 940 MHz. With the peak drive A of 0.25 V, the offset of 100 kHz and
the loaded Q, the estimate is

    L(100 kHz) = 10 log10( Sv / A² · (1 + (f0 / (2 QL · 100 kHz))²) )

where QL is the resonator's Q of 6000 scaled by Rm/(Rm + Rin + Ro), with Rm equal to |Zt| at equilibrium. The estimate
leaves out flicker noise upconverted by the amplifier's nonlinearity, the noise of VP and the pump's clock, and the
clock's spurs. The thd row is measured on the transistor waveform of res_drive in the handoff bench, in its closed
loop from the settled state. Both rows are from the sign-off run with the amplifier in the two-row layout, and the
phase_noise figures are also in the table under "Amplifier at 940 MHz". The thd is -35.8, -25.9, -23.5 and -42.9 dBc
at tt, ss_cold, ss_hot and ff_hot.

## Pin loads

Extra capacitance on a resonator pin shifts the amplifier's phase, and a different code can bring it back. The
pin-load bench adds 1 to 200 fF on one pin at a time, beside the resonator's C0, runs the AC analysis of all eight
codes at 940 MHz and keeps the code nearest 180 degrees. The figure shows the phase at that code. At a fixed code the
first steps agree with the shift that the amplifier AC bench predicts from the port impedances (at tt and code 5,
-5.15 degrees for 10 fF on res_sense and -3.45 degrees for 10 fF on res_drive, in both).

![Trimmed phase against pin load](figures/pin_load.png)

| pin | largest extra capacitance, all four corners | next step of the sweep | largest at tt, ss_cold and ff_hot |
|---|---|---|---|
| res_sense | 15 fF | 20 fF (166.6 degrees at ss_hot) | 70 fF |
| res_drive | 30 fF | 50 fF (165.8 degrees at ss_hot) | 200 fF, the whole sweep |

ss_hot sets the limit because it already uses the last code. At the other three corners a code change absorbs the
load over a much wider range. Note that the table judges the phase alone. The transimpedance at the picked code falls
as the load grows (at tt to 282 kOhm with 70 fF on res_sense and to 124 kOhm with 200 fF on res_drive), which raises
VP_eq and lowers the growth rate. The runs were

    signoff sim bench/datasheet.toml pin_load --corner CORNER --samples 0 -j 1 --out build/signoff/datasheet.pin_load.CORNER
    python3 doc/plots.py pin_load build/signoff/datasheet.pin_load.*

for CORNER of tt, ss_cold, ss_hot and ff_hot, each on the extracted amplifier in the two-row layout with the
schematics of the other blocks. Each corner takes 2 to 4 minutes on one core.

Bond pads load both pins at once. The amplifier AC bench picks the code again with 50 fF more on each resonator pin
together, beside C0, and the project row pad_phase judges the phase at that code. The next table gives that code with
its transimpedance and phase, and Ro at the code picked without pads, from the tia_ac runs on the extracted amplifier
in the two-row layout (named under "Amplifier at 940 MHz"). With pads, tt, ss_cold and ss_hot need the last code, and
only ff_hot keeps a spare (code 6). The phase falls outside 170 to 190 degrees at ss_hot (131.5 degrees), and ss_cold
lands 2.0 degrees inside the window. The transimpedance with pads is below 300 kOhm at every corner except ff_hot
(316.4 kOhm).

| corner | code with pads | abs(Zt) with pads (kOhm) | phase with pads (deg) | Ro (Ohm) |
|---|---|---|---|---|
| tt | 7 | 241.9 | 178.9 | 1059 |
| ss_cold | 7 | 203.4 | 172.0 | 1182 |
| ss_hot | 7 | 165.9 | 131.5 | 1090 |
| ff_hot | 6 | 316.4 | 174.6 | 924 |

## Power

| block | tt (mW) | ss_cold (mW) | ss_hot (mW) | ff_hot (mW) | run |
|---|---|---|---|---|---|
| tia | 2.463 | 1.847 | 1.809 | 3.359 | tia_ac, operating point at the picked code, channel currents of the amplifier's devices on vdda (extracted amplifier in the two-row layout) |
| detector | 0.126 | 0.080 | 0.104 | 0.175 | detector deck, vdda averaged over 900 to 950 ns with 0.5 Vpp at the input, iload included (schematic) |
| pump | 0.247 | 0.176 | 0.176 | 0.323 | pump deck, vddp averaged over 2.95 to 3.2 us with the clock running and 30 uA of load (schematic) |
| bias | 0.039 | 0.025 | 0.037 | 0.061 | bias deck, the forced copy loaded by its next stages, averaged over 12 to 13 us (schematic) |
| sum of the blocks | 2.875 | 2.129 | 2.126 | 3.917 | |
| whole macro | 2.855 | 2.096 | 2.071 | 3.907 | handoff, vdda and vddp averaged from 1 us to the end of 2 us of settled closed loop (extracted amplifier in the two-row layout) |

The tia row is from the tia_ac runs named under "Amplifier at 940 MHz" and equals the sign-off run's figure to the
printed digit. The other rows are those the benches printed in the sign-off run of commit b7b0e34 (the logs under
`build/signoff/apuro/spec/BENCH/CORNER/`), with the whole macro on the extracted amplifier in the two-row layout. The
block runs do not share one operating state (the pump runs at 30 uA, while the settled load in the handoff bench is
12.9 to 29.8 uA), so their sum differs from the whole macro by up to 3%. The specification's power limit of 5 mW
applies at tt.

## Area

| block | area (um²) | source |
|---|---|---|
| tia | 21 041 (160.6 x 131.0 um) | bounding box of the drawn layout, build/layout/tia.gds |
| detector | 472 | summed device area of the schematic, an estimate |
| pump | 39 915 | summed device area of the schematic, an estimate |
| bias | 952 | summed device area of the schematic, an estimate |
| macro | about 62 400 | drawn amplifier plus the three estimates |

Only the amplifier is drawn. For the other blocks the figure is the sum of MOS gate areas (W x L), capacitor plates
and resistor bodies, which leaves out routing, spacing, wells and guard rings, so the drawn blocks will be larger. As
a guide, the amplifier's drawn area is 3.4 times its own summed device area of 6 205 um². The pump's figure is almost
all capacitance, of which 25 600 um² is its vddp decoupling capacitor, 10 000 um² is C_vp and 2 400 um² the six
flying capacitors. The figures were printed by

    python3 doc/plots.py area build/layout/tia.gds build/xschem/tia.spice build/xschem/detector.spice build/xschem/pump.spice build/xschem/bias.spice

## Capture from the kick

The capture is a transistor run of the whole macro, with the clock running, from a motional kick to equilibrium,
beside the envelope model started from the same kick. The kick sets the drive at 5% of the model's settled amplitude,
because the growth from the 1 mV kick up to that level is the loop bench's figure and is small-signal. The model is
fitted at the corner by the same block runs as the model bench. Both then pass the detector's threshold with VP at
the pump's unloaded output, overshoot, and pull VP down to its settled value. The design note "Capture from a kick,
transistors beside the envelope model" describes the bench. The capture runs and their figures were taken with the
earlier single-row layout of the amplifier and were not rerun after the redraw.

![Capture at tt](figures/capture_tt.png)

![Capture at ss_hot](figures/capture_ss_hot.png)

| figure | tt transistors | tt model | ss_hot transistors | ss_hot model | ff_hot transistors | ff_hot model |
|---|---|---|---|---|---|---|
| rise to 90% of the final drive (us) | 1.43 | 1.41 | 4.94 | 4.81 | 1.12 | 1.11 |
| drive overshoot (%) | 13.4 | 13.4 | 4.5 | 5.7 | 14.1 | 13.8 |
| drive settling within 2% (us) | 2.09 | 2.10 | 6.12 | 6.36 | 1.70 | 1.72 |
| VP settling within 2% (us) | 4.12 | 4.29 | not settled at 9 us | 7.15 | 3.93 | 4.08 |
| drive at the end (Vpp) | 0.4867 | 0.4927 | 0.4642 | 0.4743 | 0.5033 | 0.5080 |
| VP at the end (V) | 1.928 | 1.914 | 2.744 | 2.701 | 1.864 | 1.850 |
| largest drive difference, against the model's final drive (%) | 4.9 | | 7.2 | | 3.6 | |

The drive in the transistors ends 0.9 to 2.1% below the model's, about the gap that the handoff bench shows
from the model's settled state. VP falls monotonically to its settled value, without the dip below the sink's
compliance that a linear model predicts. The runs were

    make capture

which runs `signoff sim bench/capture.toml capture --corner tt,ss_hot,ff_hot --samples 0 -j 3` on the extracted
amplifier with the schematics of the other blocks, and `python3 doc/plots.py capture RUN_FOLDER` for the figures. The
transistor runs took 39 minutes at tt, 70 at ss_hot and 37 at ff_hot of one core each, beside other jobs.

## Limits of the envelope model

The envelope model (`model/envelope.va`) gives the settling, Q-sensitivity and loop phase-margin rows. Its parameters
are fitted at each corner from block runs on the extracted amplifier and the schematics of the other blocks, as the
design note "Envelope model" describes. The fits behind the model's rows in the sign-off table were made in the
sign-off run with the amplifier in the two-row layout. You should read its figures with these limits in mind.

- It is averaged over the 940 MHz carrier and the 100 MHz clock. It has no frequency, no VP ripple and no clock spur,
  and the resonator's state is the log of its motional current amplitude alone.
- The amplifier is one real transimpedance at the picked code, compressed as Zt0/(1 + (A/A_half)²) from two drive
  levels (0.06 and 0.6 Vpp). Its phase error, its own dynamics and any frequency pulling are left out.
- The resonator is the bench model's motional branch at 2.5 V scaled by η = VP/2.5 V. C0 and feedthrough do not
  enter.
- The detector is a peak hold with one attack and one decay time constant, switched smoothly over 1 mV, then a
  logistic static load against the held amplitude and two equal single poles. The logistic is fitted with VP at VP_eq,
  so any dependence of the detector on VP or on the supply is lost, and the time constants are resolved only to the
  fit grid's 14% steps.
- The pump is a straight line, an unloaded voltage V_unl behind R_out, into C_vp, fitted at VP_eq and VP_eq + 1 V.
  The sink is k_sink times the load current with an exponential knee. Far from those two points, as near the unloaded
  output at start-up, the line can depart from the pump, and hv stress is not modelled.
- It has no noise and no mismatch. The Q 3000 case only doubles Rm0. At ss_hot that leaves a loop gain of 1.27 at the
  unloaded output, and the model's oscillation settles only after 55 us of its 100 us run (the model bench's settling
  measure applied afterwards to its Q 3000 record), at 0.428 Vpp with VP at 3.6 V. Its shift there is 10.4%, against 2.1 to 3.2% at the other corners. The q_sensitivity row is judged at tt
  alone, as the specification sets it.

## Runs behind this datasheet

| figure or table | command | netlist |
|---|---|---|
| amplifier at 940 MHz, Rin, Ro, pads, tia power | `signoff sim signoff/apuro.toml tia_ac --corner CORNER --samples 0 -j 1 --out build/signoff/tia_ac.CORNER` at the four corners | extracted amplifier in the two-row layout, other blocks schematic |
| transimpedance figure | `signoff sim bench/datasheet.toml sweeps --corner tt --samples 0 -j 1 --out build/signoff/datasheet.sweeps.tt`, then `python3 doc/plots.py transimpedance build/signoff/datasheet.sweeps.tt` | extracted amplifier in the two-row layout |
| code table | the same at ss_cold, ss_hot and ff_hot, then `python3 doc/plots.py codes build/signoff/datasheet.sweeps.*` | extracted amplifier in the two-row layout |
| pin loads | `signoff sim bench/datasheet.toml pin_load --corner CORNER --samples 0 -j 1 --out build/signoff/datasheet.pin_load.CORNER` at the four corners, then `python3 doc/plots.py pin_load build/signoff/datasheet.pin_load.*` | extracted amplifier in the two-row layout |
| sign-off table, start-up and settled figures, amplitude figure, other block powers, whole-macro power, model fits | `signoff run signoff/apuro.toml` (the sign-off run of commit b7b0e34), then `python3 doc/plots.py table ...` and `python3 doc/plots.py amplitude ...` | extracted amplifier in the two-row layout, other blocks schematic, model where stated |
| capture | `make capture`, then `python3 doc/plots.py capture RUN_FOLDER` | extracted amplifier in the earlier single-row layout, not rerun |
| area | `python3 doc/plots.py area ...` | drawn amplifier, schematics |
| layout picture | `$PYTHON_EXE doc/layout_png.py` | drawn amplifier |
