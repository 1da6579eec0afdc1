# Sign-off run: CPU time by bench

The CPU time of a sign-off run is read from its bench folders. In
`build/signoff/NAME/spec/BENCH/CORNER/` (and one folder for each mismatch sample), the time of the
last file written less that of the first is the bench's time on one thread there. The budget is
5 CPU minutes for each closed-loop ngspice run at every corner, and 150 CPU minutes for the whole
`signoff run` of every configuration. Benches still to come (the enable pin, the drawn detector,
pump and bias) need part of that, so the amplifier's benches should stay within 110 minutes.

## What failed

Summed over every bench folder, the whole run of the landed state took 186 CPU minutes:

| bench | CPU minutes a run | runs |
|---|---|---|
| handoff | 12.9 to 17.5 (its 2 us closed loop about 14) | 4 corners |
| loop | 8.1 to 9.5 | 4 corners |
| amplitude_step | 3.6 to 3.8 | 4 corners |
| model | 2.8 to 3.7 | 4 corners |
| equilibrium | about 1.7 | 4 corners and 16 mismatch samples at tt |
| tia_ac | about 0.9 | 4 corners and 16 mismatch samples at tt |

## Cause

Half of the time goes into the two closed-loop benches. Each runs 2 us at a 10 ps largest step on
the extracted amplifier (147 MOS instances and 552 capacitors), which is 200,000 time points with
the clock stopped (loop) and 212,000 with it running (handoff), where the clock edges add points
and Newton iterations. A point costs about 2.4 ms with the clock stopped and 3.7 ms with it
running. The largest part of the rest is 28 equilibrium staircases of 75,000 points each (the
equilibrium bench at every corner and sample, and the fits of the model and handoff benches), and
the runs that settle the charge pump with VP held before each staircase and pump line.

## How a change is judged

A change is kept only when every figure that its bench prints at tt moves by less than that
figure's noise. The noise is the largest change of the figure between runs that are equally valid:

| bench | equally valid runs and windows |
|---|---|
| loop, handoff | demodulation window 180 instead of 200 ns, fits from 0.35 instead of 0.3 us, the first frequency window at 0.25 instead of 0.2 us, the late window 50 ns longer |
| handoff | also the same deck with the clock delayed by 250 ps, a quarter of the resonator's period |
| equilibrium, and the staircase of the model and handoff benches | each step's average moved back by one clock period, or shortened from 60 to 50 ns |
| pump line (model, handoff) | the held current's 100 ns window moved back by 100 or 200 ns |
| amplitude_step | the step response's window 180 or 220 ns instead of 200 ns |

Every figure in this note comes from the extracted amplifier with the schematics of the detector,
pump and bias at tt. The bench figures come from
`signoff sim signoff/apuro.toml BENCH --corner tt --samples 0 -j 1`. The variants of the
closed-loop step were run by hand with `ngspice -b` on the decks that those runs wrote, with only
the `tran` line changed (the `.options` line or the clock source for two of them), and measured
with the benches' own functions in `measure/`. Times are
user CPU time from `/usr/bin/time`, or the bench folder's span where a bench ran. The machine
carried other jobs (load 2 to 9 on 8 cores), so a time can be 15% off from one run to the next.

## Change: held pump settled in pieces

The equilibrium, model and handoff benches settle the pump with VP held for a fixed 2 us before
they read its net current or hand its node voltages to a staircase. At tt the mean net current over
100 ns windows was within 0.0003 uA of its 2 us value after 1 us at VP_eq, but at VP_eq + 1 V it was
still moving after 1 us. The held runs now go in 1 us pieces (`pump_state.settle_held`). A piece is
the last when the mean net current over its last 100 ns is within 1e-4 of that over 100 ns ending
300 ns earlier (`measure.step.drift_settled`). Otherwise the next piece starts from the node
voltages at the end of the one before, and the pieces stop at 2 us in all, so a slow pump never
runs shorter than before. At tt, pump_held and pump_low stop after one piece and pump_high takes two.

| bench | figure | before | after | noise |
|---|---|---|---|---|
| equilibrium | amplitude_vpp | 0.4895138 | 0.4895143 | 0.00017 |
| equilibrium | steepness | 14.16389 | 14.16401 | 0.06 |
| equilibrium | load_current_ua | 24.4360 | 24.4363 | 0.05 |
| model, handoff | vp_unloaded_v | 4.29793 | 4.29791 | 0.00005 |
| model, handoff | r_out_kohm | 96.1807 | 96.1788 | 0.0021 |
| model | phase_margin_deg | 73.4835 | 73.4832 | |
| model | crossover_khz | 1863.62 | 1863.66 | |
| model | amplitude_vpp | 0.49262 | 0.492621 | |
| handoff | ringdown_tau_us | 2.00905 | 2.00914 | 0.0002 |
| handoff | envelope_end_vpp | 0.486614 | 0.486617 | 0.00001 |
| handoff | envelope_change_pct | 1.4276 | 1.4274 | 0.33 |
| handoff | frequency_offset_ppm | -5.4570 | -5.4572 | 0.002 |
| handoff | power_mw | 2.84582 | 2.84583 | 0.00001 |
| handoff | thd_dbc | -35.825 | -35.816 | 0.009 |
| handoff | vp_swing_mv | 12.88 | 12.77 | 0.67 |
| handoff | vp_ripple_mv | 9.541 | 9.596 | 0.24 |
| handoff | hv_stress_v | 1.04736 | 1.04736 | 0.00005 |

The other figures of these benches print the same digits before and after. The model's own
figures have no window of their own. They move by 2e-5 of their value or less, which follows from
the moves of vp_unloaded_v and r_out_kohm, both inside their noise. The THD moves by as much as its
noise, the change seen when only the clock is delayed.

The pump_held run of the equilibrium bench fell from 19 to 9 s, and the model bench from 3.53 to
3.36 minutes. Over the 20 equilibrium runs, the 4 model runs and the 4 handoff runs this saves
about 5 CPU minutes.

The amplitude step bench settles its delivered current the same way in principle, but there the
step's overshoot moved from 0.542 to 0.563% with a delivered current 0.0003 uA higher, five times
the spread of 0.004 over its windows. That bench keeps its fixed 2 us run.

## Levers measured and not taken

**Largest step of the closed-loop runs.** The trapezoidal rule stretches a resonator's time
constants by 1 + (π f h)², which predicts a bare ringdown of 2.0334, 2.0351 and 2.0387 us at
10, 14 and 20 ps against an exact 2.0316 us. With the clock stopped the loop bench reads 2.0331,
2.0350 and 2.0386 us, so the older reading of 1.965 us at 20 ps is gone on this circuit, and the
bare resonator passes its 3% check at every step tried. The growth moves with the same stretch.
With the clock running, each clock breakpoint restarts the integration at first order, which damps
both resonators. That fits the bare ringdown of about 2.01 us there, 1% short of exact.

| loop deck at tt | 10 ps | 14 ps | 20 ps | noise |
|---|---|---|---|---|
| ringdown_tau_us | 2.03307 | 2.03501 | 2.03863 | 0.00001 |
| growth_tau_us | 0.489383 | 0.489778 | 0.490648 | 0.000001 |
| envelope_end_mv | 0.024417 | 0.024340 | 0.024173 | 0.0005 |
| tone_offset_ppm | -32.584 | -32.575 | -32.537 | 0.001 |
| CPU minutes of the closed loop | 7.9 | 5.3 | 4.0 | |

| handoff deck at tt | 10 ps | 10 ps, clock 250 ps later | 20 ps | 30 ps | 20 ps, reltol 1e-3 | noise |
|---|---|---|---|---|---|---|
| ringdown_tau_us | 2.00905 | 2.00886 | 2.01343 | 2.02406 | 1.9288 | 0.0002 |
| envelope_change_pct | 1.4275 | 1.4243 | 1.4201 | 1.4283 | 1.3943 | 0.33 |
| frequency_offset_ppm | -5.4570 | -5.4579 | -5.4493 | -5.4314 | -5.5955 | 0.002 |
| power_mw | 2.84582 | 2.84582 | 2.84580 | 2.84587 | 2.84405 | 0.00001 |
| thd_dbc | -35.825 | -35.816 | -35.845 | -35.888 | -35.868 | 0.009 |
| vp_ripple_mv | 9.541 | 9.303 | 9.469 | 9.559 | 7.767 | 0.24 |
| hv_stress_v | 1.04736 | 1.04731 | 1.04755 | 1.04739 | | 0.00005 |
| CPU minutes of the closed loop | 13.2 | 12.8 | 8.2 | 6.6 | 6.1 | |

At 20 ps the growth, the bare ringdown and the tone of the loop bench, and the bare ringdown, the
frequency, THD, power and hv stress of the handoff bench move by twice (THD, power) to over a
thousand times (growth) their noise. The moves are small against the limits (0.0013 us of
growth, 0.008 ppm of frequency, 0.02 dB of THD), but they are steady errors of the integration and
not noise, so both benches keep 10 ps. The handoff's closed loop would miss 5 minutes even at 30 ps, and reltol 1e-3 takes the bare
ringdown 5% from exact.

**Equilibrium staircase.** A 40 ps largest step (24% fewer points) moved the amplitude from
0.48951 to 0.49002 Vpp and the steepness from 14.16 to 14.39. Gear at reltol 1e-3 moved the
steepness to 13.63. Neither was taken. A shorter dwell is ruled out by the detector's slow tail:
at the 0.52 Vpp step the load current still rises from 40.66 to 40.91 uA between 60 and 120 ns
into the step, so the last 60 ns of a shorter step would read low.

**Drive gain runs.** The 60 ns runs at 0.06 and 0.6 Vpp (tia_ac, model and handoff) were tried at
40 ns, which saves about 5 s a pair. The compression moved by 0.00014 dB against a spread of
0.00002 dB over its windows, because the amplitude still creeps by 2e-5 to 3e-5 of its value
between 30 and 50 ns. At a 20 ps step the two amplitudes fell by 0.13 and 0.15%. Neither was taken.

**Saved vectors and solver.** A `save` line in the pump and amplifier decks gave the same numbers
and no time that stood out of the spread between runs. KLU was left out for the reason in the note
"Closed-loop benches: run time with the extracted amplifier".

**Order of the benches.** signoff starts the benches in the order of the locked rows, so tia_ac,
tia_step and the loop bench start first and the handoff fourth. The order sets the wall time of a
run at `-j N`, not its CPU time, and was left as it is.

## Result

The whole `signoff run signoff/apuro.toml -j 3` of this state ran on the same shared machine,
with `signoff run signoff/tia.toml -j 1` beside it for its first minutes. Its spec check took 65
minutes of wall time and ended OPEN with the five rows listed in signoff/pending. CPU minutes by
bench folder:

| bench | tt | ss_cold | ss_hot | ff_hot | mismatch samples at tt | total |
|---|---|---|---|---|---|---|
| handoff | 15.2 | 19.6 | 17.8 | 14.2 | | 66.8 |
| loop | 8.7 | 9.8 | 8.9 | 8.9 | | 36.3 |
| equilibrium | 1.8 | 2.1 | 2.3 | 1.5 | 27.8 (16, 1.6 to 2.0 each) | 35.4 |
| amplitude_step | 4.2 | 4.2 | 4.0 | 3.9 | | 16.3 |
| tia_ac | 1.0 | 0.9 | 0.9 | 0.8 | 12.3 (16, 0.7 to 0.9 each) | 15.9 |
| model | 3.3 | 3.6 | 3.7 | 2.8 | | 13.4 |
| detector | 0.9 | 0.9 | 0.9 | 0.9 | | 3.6 |
| bias | 0.7 | 0.7 | 0.6 | 0.6 | | 2.5 |
| pump (at -40 C, 1.08 V) | 0.5 | 0.5 | 0.5 | 0.6 | | 2.0 |
| tia_step | 0.2 | 0.2 | 0.3 | 0.2 | | 0.9 |
| tia_step of signoff/tia.toml | 0.5 | 0.2 | 0.6 | 0.6 | | 2.0 |
| all | | | | | | 195.2 |

That is 193.2 minutes for signoff/apuro.toml and 2.0 for signoff/tia.toml, against 186 for the
landed state. The change above saves about 5 minutes, less than the spread between whole runs on
this machine (the handoff bench took 14.4 to 16.6 minutes at tt in three runs made today with the
same closed loop). Both budgets are missed. The closed-loop ngspice runs alone took 7.0 to 8.4
minutes (loop) and 11.8 to 16.1 minutes (handoff) against 5, and the whole run about 195 minutes
against 110.

The closed-loop runs at a 10 ps step on the extracted amplifier set what is left. With the rule
above no step, tolerance or window of those runs can change, because each moves the growth, the
bare ringdown or the frequency by more than their noise. The budget can only be met by a cheaper
circuit to simulate (fewer extracted devices in the amplifier), by accepting the integration's
steady error of a 20 ps step against a stated bound on each figure, or by a larger budget.

## Whole CI run on the two-row layout

The run of `.ci/run` on a fresh clone of commit b7b0e34 (the amplifier drawn in two rows, the benches
as above, `signoff run -j 8` on 8 cores with nothing else running) took 32.0 minutes of wall time. It
ended SIGNOFF OPEN for apuro.toml with the six rows listed in signoff/pending, and SIGNOFF PASS for
tia.toml. CPU minutes by bench folder, read the same way:

| bench | tt | ss_cold | ss_hot | ff_hot | mismatch samples at tt | total |
|---|---|---|---|---|---|---|
| handoff | 16.1 | 20.7 | 18.1 | 15.2 | | 70.1 |
| loop | 9.2 | 10.6 | 10.4 | 9.4 | | 39.6 |
| equilibrium | 2.1 | 2.4 | 2.5 | 1.7 | 30.6 (16, 1.7 to 2.1 each) | 39.3 |
| tia_ac | 1.0 | 0.8 | 1.0 | 0.8 | 15.6 (16, 0.8 to 1.2 each) | 19.2 |
| amplitude_step | 4.6 | 4.9 | 4.7 | 4.5 | | 18.6 |
| model | 3.7 | 4.4 | 4.4 | 3.3 | | 15.8 |
| pump (at the corner and at -40 C, 1.08 V) | 1.3 | 1.2 | 1.1 | 1.1 | | 4.6 |
| detector | 0.9 | 0.9 | 0.9 | 0.9 | | 3.6 |
| bias | 0.7 | 0.6 | 0.5 | 0.7 | | 2.5 |
| tia_step | 0.3 | 0.2 | 0.2 | 0.2 | | 0.9 |
| tia_step of signoff/tia.toml | | | | | | 0.9 |
| all | | | | | | 215.0 |

Every bench took 5 to 21% longer than in the run above, which simulated the single-row layout at
-j 3. With eight single-thread runs on 8 cores each folder's span grows, so this table states the
cost on a busy machine and the one above the cost on a lighter one. Both miss the budget.
