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

The bench starts above the loop bench's kick by choice, and its first runs failed in three ways.

- From the 1 mV kick of the loop bench the drive starts near 1 uV, where the solver's error at each
  clock edge outweighs it (note "Closed loop: the kick lost at tt"), and at ss_hot the run would
  last about 26 us, by the model's settling from that kick. The capture therefore starts at 5% of the model's settled drive. The
  small-signal growth below that level is the loop bench's figure.
- The kick was first sized with the handoff's relation (motional capacitor voltage η Q A/2), which
  holds only where the loop gain is one. At the unloaded VP the loop gain is 2.3 to 6.4, so the
  drive started at 11 to 32% of its settled value. The kick is now sized from the small-signal drive
  A = 2 Zt0 η i, with the motional capacitor at Q Rm0 i.
- The run first lasted until the model's amplitude had settled. At ff_hot VP was then still
  falling, 1.99 V at 3 us against its settled 1.84 V, while the amplitude stood within 1% of its
  final value in both the model and the transistors. The run now also waits for VP.
- The first ss_hot run stopped after its 9 us closed loop with "a window reaches outside the
  record". The last demodulation window can end up to half a hop (5 ns) past the record, and VP's
  window mean over the same centres refused it. The bench now drops the centres whose window ends
  past the record, and the ss_hot run was repeated from the start with that fix.

## Results

Transistors on the extracted amplifier with the schematics of the other blocks, beside the model
fitted at the same corner, from `make capture`. Rise is the first time the drive reaches 90% of its
final value, and the largest difference is that of the drive at any window, against the model's
final drive.

| figure | tt | tt model | ss_hot | ss_hot model | ff_hot | ff_hot model |
|---|---|---|---|---|---|---|
| kick on the motional capacitor (V) | 24.3 | | 49.0 | | 21.9 | |
| run length (us) | 6 | | 9 | | 6 | |
| rise (us) | 1.43 | 1.41 | 4.94 | 4.81 | 1.12 | 1.11 |
| drive overshoot (%) | 13.4 | 13.4 | 4.5 | 5.7 | 14.1 | 13.8 |
| drive settling within 2% (us) | 2.09 | 2.10 | 6.12 | 6.36 | 1.70 | 1.72 |
| VP settling within 2% (us) | 4.12 | 4.29 | not settled at 9 us | 7.15 | 3.93 | 4.08 |
| drive at the end (Vpp) | 0.4867 | 0.4927 | 0.4642 | 0.4743 | 0.5033 | 0.5080 |
| VP at the end (V) | 1.928 | 1.914 | 2.744 | 2.701 | 1.864 | 1.850 |
| largest drive difference (%) | 4.9 | | 7.2 | | 3.6 | |
| bare ringdown (us) | 2.014 | | 2.027 | | 2.006 | |

The model follows the transistors through the threshold, the overshoot and VP's fall. At tt and
ff_hot its drive stays within 5% and its rise within 0.02 us. At ss_hot its drive grows slightly
faster, reaches the threshold about 0.1 us earlier and overshoots by 5.7% against 4.5%, so the
largest difference is 7.2% there. It ends 1 to 2.1% above the transistors' drive, about what the
handoff bench measures from the model's settled state. VP falls without a dip, so the sink keeps
its compliance through the capture. At ss_hot the transistors' VP still moves at 9 us, 43 mV above
the model's.

The transistor runs took 39 minutes at tt, 70 at ss_hot and 37 at ff_hot of one core each (wall
time of the closed-loop run, with other ngspice jobs on the machine). The tt and ff_hot runs come from
`signoff sim bench/capture.toml capture --corner tt,ff_hot --samples 0 -j 2`, and the ss_hot run from
`signoff sim bench/capture.toml capture --corner ss_hot --samples 0 -j 1`, each of the state that
`make capture` now runs.
