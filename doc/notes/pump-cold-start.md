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

## Cause

At start-up and with the clock held, each stage output sits below its input, so the p-well to ring
junction is forward biased. The kit's isolbox model is made for reverse bias. At -40 C its inner
diode has a saturation current of about 4e-23 A behind 500 kOhm, and the model's leakage diodes
have emission coefficients of 30 and 100 with temperature exponents of 700 and 2200. The failure is
one of ill conditioning, not of one element: the operating point at ss_cold converges when either
leakage diode (dinrevh or dinrevlside) is removed, or the isolbox of stage 2 or stage 3, but not
when the isolbox of stage 1 is removed. A nodeset of the chain at its unloaded levels did not make
the macro's operating point converge, and neither did a 1e12 Ohm shunt on every node.

## Fix

The three isolbox instances are in the schematic. The decks that solve the macro or the pump from
an operating point with the clock held or from a first guess (the amplifier's AC runs and the
pump-alone settling of the closed-loop benches) set `rshunt=1e13`, which ties every node to ground
through 1e13 Ohm (0.1 pA/V, under a millionth of the pump's smallest current). With it the
operating point at ss_cold converges, and so does the pump-alone settling run, which had stopped at
6.6 us with 'timestep too small' at vssp. Then, at ss_cold (`signoff sim signoff/apuro.toml tia_ac`,
`equilibrium`, `pump` and `loop --corner ss_cold`): 311.6 kOhm at 177.3 degrees after trim,
0.481 Vpp at S 64, 3.95 V unloaded, and the loop grows with a 0.707 us time constant (0.718 us
without the wells). The closed-loop runs themselves do not set rshunt: it damps the resonator's
motional branch, whose capacitor has 1.2 GOhm of reactance at 940 MHz, and with it the bare ringdown
fell to 1.19 us. A shunt of 1e16 or 1e18 Ohm did not make the operating point converge.
