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

None yet. The isolbox instances stay out of the schematic, with the nMOS bulks at the stage inputs
and a note in the schematic that these nMOS need an isolated p-well in layout. Cold starts converge
at tt, ss_cold and ff_hot under gear without them. Leaving the wells out removed their capacitance
from n1 and n2, which raised the n1 ripple at the gate of M7 and the hv stress at tt from 3.16 to
3.34 V. The 0.29 pF reservoirs C7 and C8 on n1 and n2 brought it back to 3.09 V. With the wells in
place, runs from the operating point converged at tt (6.3 us to 1% of the final vp) and ff_hot
(5.5 us), so the open case is the cold operating point alone.

A third attempt put the three isolbox instances back and set `rshunt=1e13` (every node tied to
ground through 1e13 Ohm, 0.1 pA/V) in the decks that solve the macro or the pump from an operating
point: the amplifier's AC runs and the pump-alone settling of the closed-loop benches. At ss_cold
everything then ran (`signoff sim signoff/apuro.toml tia_ac`, `equilibrium`, `pump` and `loop`):
311.6 kOhm at 177.3 degrees after trim, 0.481 Vpp, 3.95 V unloaded, and a growth time constant of
0.707 us against 0.718 us without the wells. The pump bench held its rows at all four corners. But
the amplifier's AC operating point at ff_hot then failed in the reference npn: with the wells and
the shunt, six of the eight code runs failed; without the wells, with or without the shunt, all
eight ran. rshunt cannot go into the closed-loop runs either, because it damps the resonator's
motional branch (its capacitor has 1.2 GOhm of reactance at 940 MHz), and the bare ringdown fell
to 1.19 us. A shunt of 1e16 or 1e18 Ohm did not make the cold operating point converge. The wells
therefore stay out of the schematic. The next step is a switch arrangement that needs no isolated
well, or junction models that converge in forward bias.
