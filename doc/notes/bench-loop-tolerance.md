# Closed loop: 'timestep too small' at clock edges

## What failed

The loop bench stopped at ss_hot after 0.395 us with 'timestep too small' at vtrim1#branch, the
step collapsing to 1.25e-23 s (`signoff sim signoff/apuro.toml loop --corner ss_hot`). A fraction
of a femtofarad between the resonator's electrodes stopped the same bench at tt after 0.11 us, at
the reference npn's emitter. Each stop fell on an edge of the pump clock, so the clock looked like
the cause.

## Cause

The closed-loop runs set abstol to 1e-18 A, to resolve the kick's motional current of about 1 pA.
That is below the rounding of the node sums, where supply currents of a few mA meet, so Newton's
current test could fail on rounding alone. A clock edge cuts the step and restarts the
integration at first order, which is where it showed.

The ss_hot deck of the failed run was rerun to 0.6 us in two variants, by hand with `ngspice -b`:

| variant | clock | abstol | result |
|---|---|---|---|
| A | pulse, 100 ps edges | 1e-15 A | ran to 0.6 us |
| B | tanh of a sine, 100 ps edges, no breakpoints | 1e-18 A | stopped at 0.455 us at xresonator.kick, between edges |

## Fix

The closed-loop benches set abstol to 1e-15 A, a thousand times under the kick's current and well
above the rounding. The pulse clock stays.

| run | result |
|---|---|
| `signoff sim signoff/apuro.toml loop --corner ss_hot` | runs to 2 us, bare ringdown 2.028 us, growth 4.12 us with the first amplifier (150 kOhm after trim there) |
| `APURO_RESONATOR=tests/cases/resonator_feedthrough.spice signoff sim signoff/apuro.toml loop --corner tt` | runs to 2 us, bare ringdown 2.022 us |
| the same with the feedthrough set to 0.1 fF in a copy of that file | runs to 2 us, bare ringdown 2.017 us, oscillates, growth 0.97 us, tone -139 ppm |

The variant in tests/cases/ adds 0.5 fF between the electrodes. With it the loop at tt does not
grow (the envelope decays with a 249 us time constant and the strongest tone sits 891 ppm below
the bare resonator), because 0.5 fF is 339 kOhm at 940 MHz, a path in parallel with the motional
branch (66 kOhm at the unloaded 4.3 V) that leads it by 90 degrees. At 0.1 fF the loop still
grows, at less than half the rate. The resonator's own feedthrough must therefore stay well under
0.5 fF. All three runs were made once, outside CI, on the schematic with the first amplifier.

## A second stop, at a trim pin

With abstol at 1e-15 A, the whole CI run still stopped the loop at ss_cold after 1.795 us with
'timestep too small' at vtrim0#branch. A trim pin's voltage source carries only the switch's gate
current, a few fA, so its branch is checked against abstol alone. The deck of that run was rerun
to 1.9 us by hand: with itl4=100 it still stopped, and with each trim pin driven by a current
source beside 50 Ohm (the same Norton equivalent of the pin's 50 Ohm source) it ran through. The
benches now drive the trim pins that way.
