# Pump: isolbox model and cold start

## What failed

With an isolbox instance under each stage's nMOS (p-well at the stage input, ring at the stage
output), a run from the operating point without `.ic` stopped with "timestep too small". At tt and
ff_hot it stopped within the first 15 ns, at the supply nodes, under gear. At -40 C (ss_cold and
tt) the operating point itself failed, with the isolbox's inner diode (dinner) named.

A second attempt placed three isolbox instances of the planned outline (9.6 by 9.0 um, D1 to D3).
The pump bench, which starts the chain from its unloaded levels by `.ic`, then ran at the four
corners and the six crossings, and the closed-loop bench ran at tt. The loop bench at ss_cold
stopped in its trim search, whose AC operating point of the whole macro (pump clock held) failed
with "timestep too small" and the reference npn named, and nodes of the pump at NaN. The same
operating point converges without the isolbox instances.

A third attempt kept the isolbox instances and set `rshunt=1e13` (every node tied to ground
through 1e13 Ohm, 0.1 pA/V) in the decks that solve the macro or the pump from an operating point.
At ss_cold everything then ran, with a growth time constant of 0.707 us against 0.718 us without
the wells. But the amplifier's AC operating point at ff_hot then failed in the reference npn in six
of its eight code runs, and rshunt cannot go into the closed-loop runs, because it damps the
resonator's motional branch (its capacitor has 1.2 GOhm of reactance at 940 MHz) and the bare
ringdown fell to 1.19 us. A shunt of 1e16 or 1e18 Ohm did not make the cold operating point
converge either.

## Cause

At start-up and with the clock held, nothing but junction leakage sets the stage outputs, and each
one sits below its input, so the p-well to ring junction is forward biased. The kit's isolbox model
is made for reverse bias. At -40 C its inner diode has a saturation current of about 4e-23 A behind
500 kOhm, and the model's leakage diodes have emission coefficients of 30 and 100 with temperature
exponents of 700 and 2200. The failure is one of ill conditioning, not of one element: the
operating point at ss_cold converges when either leakage diode (dinrevh or dinrevlside) is removed,
or the isolbox of stage 2 or stage 3, but not when the isolbox of stage 1 is removed. A nodeset of
the chain at its unloaded levels did not help, and neither did a 1e12 Ohm shunt on every node.

## Fix

Each well's two junctions are now drawn with the kit's antenna diodes, whose models are plain
junctions (emission coefficient near 1, no leakage branches), and a resistor ladder defines the
stage outputs when the clock is held.

| device | model | anode | cathode | size | at 0 V |
|---|---|---|---|---|---|
| D1, D2, D3 | dantenna | p-well, at the stage input (vddp, n1, n2) | ring, at the stage output (n1, n2, n3) | 7.5 by 6.9 um (51.75 um2, 28.8 um) | 49 fF |
| D4, D5, D6 | dpantenna | substrate (vssp) | ring (n1, n2, n3) | 9.6 by 9.0 um (86.4 um2, 37.2 um) | 73 fF |
| R2, R3, R4 | rhigh, 1 MOhm | vddp to n1, n1 to n2, n2 to n3 | | 0.5 by 338 um | |

The dantenna (n+ into p-well) has nearly the isolbox's area capacitance for the p-well to ring
junction, 0.94 against 0.97 fF/um2. None of the kit's diode devices matches a ring over the lightly doped
substrate, so the dpantenna overstates that junction: 73 fF against the isolbox's 29 fF for the same outline.
Both junctions are reverse biased in operation, the p-well by one stage step and the ring by the
stage output, up to 4.7 V against the models' 11.6 and 12.1 V breakdowns.

With the clock held, the ladder pulls n1 to n3 to vddp, so the p-well junctions sit at zero bias
and no node of the chain floats. At ff_hot the sink's off-state leakage (about 0.12 uA with iload
at 4 mV) flows from vddp through the ladder and R1, so the stage outputs step down by 0.12 V each
and every p-well junction is 0.12 V forward, which passes about 1.5 pA in each. In operation the
ladder returns about 1 uA from n3 to vddp. With the ladder and the junctions, the unloaded output is
10 to 35 mV lower and the unloaded power 2 to 4 uW higher than without them.

The pump bench now prints `well_reverse_min_v`, the least reverse bias of the six junctions over
the whole run, and the project row pump_well_reverse needs it at 0 V or more.

## Results

Schematic, with the wells and the ladder.

| run | figures |
|---|---|
| `signoff sim signoff/apuro.toml pump --corner C` at tt, ss_cold, ss_hot, ff_hot | every row met: unloaded 3.89, 3.94, 3.94, 3.81 V at -40 C and 1.08 V, hv stress 3.08, 2.92, 2.91, 3.20 V, gate stress 2.19, 1.96, 1.96, 2.43 V, least well bias 0.62, 0.51, 0.59, 0.63 V |
| `signoff sim bench/crossings.toml pump --corner C` at the six crossings | every row met, including ff_cold, ff_cold_slow_passives and ss_cold_fast_passives at -40 C, least well bias 0.29 V (ss_cold_fast_passives), hv stress 3.25 V at most |
| `signoff sim signoff/apuro.toml tia_ac --corner C --samples 0 -j 1` at tt, ss_cold, ss_hot, ff_hot | all eight code runs at every corner, 409.3, 308.7, 151.7 and 428.1 kOhm after trim (codes 4, 5, 7, 3), the same as without the wells |
| `signoff sim signoff/apuro.toml loop --corner ss_cold -j 1` | oscillates, growth 0.745 us, unloaded vp 3.947 V, bare ringdown 2.026 us, loop stress 2.54 V |
| `signoff sim signoff/apuro.toml loop --corner ss_hot -j 1` | oscillates, growth 4.43 us against the limit of 3 us, unloaded vp 3.918 V, bare ringdown 2.026 us |

The least well bias of 0.29 V comes at the bench's 60 uA step, where vp falls to 0.07 V. The full
pump table and the cold starts from the operating point are in "Charge pump design" under Results.

The growth figure at ss_hot does not measure the wells. There the 1 mV kick leaves an envelope of
0.13 to 0.45 uV over the whole run, under the bench's floor of about 1 uV, and the fit follows the
floor. The loop deck of that run, rerun by hand with ngspice, gave 2.52 us with the wells' six
diodes and three resistors taken out of the netlist and the same `.ic`. With the kick raised to
10 mV in both decks, the envelope grows from 2 to 4.5 uV and the growth reads 2.33 us with the
wells and 2.27 us without, so the wells and the ladder slow the growth by about 3%.

Without `rshunt` in the amplifier deck, a plain operating point of the clock-held macro at ss_cold
fails in the reference npn with or without the wells, so the amplifier deck keeps its shunt. With
it, the ff_hot operating point that failed with the isolbox now converges in all eight code runs.
