# Closed loop: the kick lost at tt

## What failed

With the degenerated detector of the note "Detector: the fast amplitude loop" in the schematic,
the loop bench did not oscillate at tt (`signoff sim signoff/apuro.toml loop --corner tt -j 1`).
The envelope decayed with a 2.25 us time constant to 40 nV at 2 us, and the strongest tone sat
3110 ppm below the bare resonator. The macro's loop gain in AC did not change with the detector.
An AC run of the macro with the resonator at 4.303 V, broken at the sense electrode, gave 5.79 at
940.1 MHz with either detector, equal to four digits.

## Cause

The kick's own response is about 1 uV at res_drive and 1 pA in the motional branch, while every
clock edge moves vdda, vssa and vp by about 10 mV p-p and res_drive by 7 mV p-p. Two effects of
the clock were found at that level.

The deck of the loop bench at tt was rerun to 1.2 us by hand with `ngspice -b`, changing one thing
at a time. The envelope of res_drive is fitted from 0.3 to 1.2 us, and the motional capacitor's
swing is read at 1.1 us.

| run | detector | clock | transducer | kick | reltol | envelope | motional swing at 1.1 us (mV) |
|---|---|---|---|---|---|---|---|
| A | degenerated | running | on from 0 | 1 mV | 1e-4 | decays, 2.6 us | 0.07 |
| B | degenerated | running | on from 0 | none | 1e-4 | grows, 0.37 us | 30.5 |
| C | degenerated | running | on from 0 | 1 mV, opposite sign | 1e-4 | grows, 0.38 us | 36.1 |
| D | degenerated | running | raised cosine over 0.2 us | none | 1e-4 | stays at the floor | 0.04 |
| E | degenerated | running | raised cosine over 0.2 us | 1 mV | 1e-4 | decays, 0.33 us | 0.04 |
| F | first | running | raised cosine over 0.2 us | 1 mV | 1e-4 | grows, 0.25 us | 7.2 |
| G | degenerated | stopped, vp held at 4.303 V by a source | on from 0 | 1 mV | 1e-4 | grows, 0.40 us | 15.7 |
| H | degenerated | running | raised cosine over 0.2 us | 1 mV | 1e-5 | grows, 0.40 us | 11.3 |

Run B shows that the macro's start kicks the resonator by itself. The first edge at t = 0 moves
vp by 15 mV and res_drive by 11 mV within 100 ps, and the motional capacitor then swings by
1.6 mV at 0.1 us, more than the 1 mV kick. Switching the transducer on slowly removes that
excitation (run D), but it does not bring the growth back (run E), so the phase between the start
and the kick is not the cause. A and C differ only in the kick's sign, yet A loses the growth and
C grows about as B does, so at this level the run is not linear in the kick. With the clock
stopped (run G) or with reltol at 1e-5 (run H) the kick grows with 0.40 us, near the 0.46 us that
the AC loop gain of 5.79 at -22 degrees gives with the bare 2.03 us. The loss therefore comes from
the solver. At reltol 1e-4 a node near 1 V may err by some 50 uV at each point, which is fifty
times the kick's response at res_drive. The first detector grew at reltol 1e-4 too (run F), but
with 0.25 us, so every growth figure taken at reltol 1e-4 carries the solver's error.

## Fix

The loop bench holds VP at the pump's unloaded output with a source through 10 Ohm and stops the
clock, so no edge moves the supplies or VP while the kick grows. The pump is still settled alone
first, with the clock running, to find that output. The growth is fitted from 0.3 us as before,
and the run keeps reltol 1e-4 and the 10 ps step. A first fix kept the clock running, switched
the resonator's transducer on over 0.2 us with a raised cosine, and ran at reltol 1e-5. It gave
the same growth on the schematic (0.399 us at tt, 0.696 us at ss_cold, 2.317 us at ss_hot,
0.320 us at ff_hot) but took 9 minutes for the 2 us deck at tt on one thread. With VP held, the
same deck at tt (schematic, the first detector) took 1.9 minutes at a 20 ps step and gave
0.400 us, and `signoff sim signoff/apuro.toml loop --corner ss_hot -j 1` gave 2.31 us with the
pump's wells in the schematic.

Two more failures came with the held run on the extracted amplifier:

- With the clock held low, the first step at ss_hot collapsed at vssp (time 0.33 ps), and with it
  held high the run at ss_cold stopped the same way at 167 ns. With the clock stopped the pump
  draws DC alone, so its supplies keep only their 0.2 Ohm there. Their 1 nH formed a lossless
  tank with the pump's static capacitance, and by hand the ss_cold deck ran with the inductors
  left out of vddp and vssp, or with abstol at 1e-14 A. The first was taken, because the kick's
  current is only about 1 pA.
- At a 20 ps step the bare resonator's ringdown read 1.965 us at tt and 1.954 us at ss_hot, more
  than 3% from 2.03 us, so the held run keeps the 10 ps step of the other closed-loop runs. On
  the present circuit it reads 2.039 us at 20 ps at tt (note "Sign-off run: CPU time by bench"),
  and 10 ps stays because the growth then moves by more than its noise.

The handoff bench starts at 0.5 Vpp, far above the solver's error, and keeps the clock running at
reltol 1e-4. The stress of the pump's hv devices during the growth is that of the unloaded pump,
which the pump bench measures with the clock running at every corner, so the loop bench no longer
prints it and the project row loop_stress is gone.

| corner | growth (us) | tone (ppm) | bare ringdown (us) |
|---|---|---|---|
| tt | 0.489 | -32.6 | 2.033 |
| ss_cold | 0.975 | 13.3 | 2.026 |
| ss_hot | 1.650 | -26.4 | 2.033 |
| ff_hot | 0.381 | -6.2 | 2.033 |

These come from the extracted amplifier with the degenerated detector,
`signoff sim signoff/apuro.toml loop --corner tt,ss_cold,ss_hot,ff_hot -j 4`.
