# Closed-loop benches: run time with the extracted amplifier

## What failed

With the extracted amplifier in every bench, a whole `signoff run` of an earlier state took 49
minutes on 8 cores, against 30. The loop bench at ss_hot and the handoff bench at ss_cold and
ss_hot ran past their 20-minute limit. The extracted netlist holds each finger as its own device
(147 instances against about 70 in the schematic) and 552 capacitors, so every time point costs
about twice as much.

Run alone on one thread, with the amplifier as drawn before its resize against the extracted
loads:

| run | schematic | extracted |
|---|---|---|
| loop at tt, whole bench | 12 min | 14.5 min |
| handoff at ss_hot, whole bench | | 16 min |

## Fix

The closed-loop runs themselves were made cheaper, and what they check was kept.

- The loop bench holds VP at the pump's unloaded output with the clock stopped (note "Closed
  loop: the kick lost at tt"), so no clock edge forces small steps. A 20 ps largest step was tried
  first. With the clock running it cut the run at tt from 6.0 to 4.1 minutes and moved the growth
  from 0.402 to 0.413 us, and the loop's tone 14 ppm against the bare resonator. With the clock
  stopped, the bare ringdown then read 1.965 us at tt, more than 3% from 2.03 us, so every
  closed-loop run keeps 10 ps.
- The pump settles alone for 4 us instead of 8 us before the loop bench, which saves about 80 s.
- The equilibrium staircase was cut to ten steps. At tt the amplitude moved from 0.48568 to
  0.48565 Vpp and the run from 3.2 to 2.0 minutes. Two top steps then came back (note
  "Equilibrium bench: steps at the top of the staircase"), so it has twelve. The model bench uses
  the same staircase.
- ngspice's KLU solver ran a 0.3 us loop deck 15% faster, but on a handoff deck it warned of a
  singular matrix, so the runs keep the default solver.

The figures come from `signoff sim signoff/apuro.toml BENCH --corner C -j 1` and from the same
decks rerun by hand with `ngspice -b`.

## Result

The whole `.ci/run` on a fresh clone of this state took 37.7 minutes on 8 cores (the spec check
1883 s, the planted faults 344 s, the drawn amplifier's configuration under a minute), against
the aim of 30. The handoff runs at ss_cold and ss_hot are the longest, about 15 minutes each, and
the loop runs about 9 to 10 minutes. The aim is still missed by 7.7 minutes.
