# Capture from a kick, transistors beside the envelope model

The capture bench (`bench/capture.py`, run by `make capture` from `bench/capture.toml`, outside CI)
fits the envelope model at its corner exactly as the model bench does, settles the pump alone and
unloaded for 4 us, and runs the whole macro in closed loop with the clock running, from a kick on
the motional capacitor, with the bare resonator in the same netlist. The model runs from the same
kick with VP at its fitted unloaded output. The transistor run lasts until 1.5 us after the later of
the model's amplitude and VP settling within 2%, rounded up to the next microsecond. The envelope is
demodulated over 200 ns windows as in the other closed-loop benches, and VP is averaged over the
same windows, which removes its clock ripple.

## What failed

Three first attempts at the bench did not give a fair comparison.

- From the 1 mV kick of the loop bench the drive starts near 1 uV, where the solver's error at each
  clock edge outweighs it (note "Closed loop: the kick lost at tt"), and at ss_hot the run would
  last about 26 us. The capture therefore starts at 5% of the model's settled drive. The
  small-signal growth below that level is the loop bench's figure.
- The kick was first sized with the handoff's relation (motional capacitor voltage η Q A/2), which
  holds only where the loop gain is one. At the unloaded VP the loop gain is 2.3 to 6.4, so the
  drive started at 11 to 32% of its settled value. The kick is now sized from the small-signal drive
  A = 2 Zt0 η i, with the motional capacitor at Q Rm0 i.
- The run first lasted until the model's amplitude had settled. At ff_hot VP was then still
  falling, 1.99 V at 3 us against its settled 1.84 V, while the amplitude stood within 1% of its
  final value in both the model and the transistors. The run now also waits for VP.

## Results
