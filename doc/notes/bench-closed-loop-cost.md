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
  closed-loop run keeps 10 ps. On the extracted amplifier of the note "Sign-off run: CPU time by
  bench" the bare ringdown reads 2.039 us at 20 ps with the clock stopped, but the growth, the
  frequency and THD then move by more than their noise, so 10 ps stays for that reason.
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

## Second and third attempts

The envelope model's benches added work. The handoff bench now fits the model at its corner before
its closed loop (about 4 minutes of block runs), and the model bench runs the same fits. Against
that, the runs that do not close the loop were shortened:

- The equilibrium staircase dwells 120 ns a step and averages the last 60 ns (six clock periods),
  against 200 and 100 ns. The detector's poles are 5 to 9 ns. At tt the amplitude moved from
  0.48935 to 0.48951 Vpp and the steepness from 14.12 to 14.16, and the staircase ran in 91 s
  against about 160 s.
- The detector step of the model bench dwells 200 ns against 400 ns. At tt the phase margin moved
  from 73.3 to 73.5 degrees, the settling stayed at 6.94 us, and the model bench took 205 s against
  332 s.

In the whole run of .ci/run on a fresh clone of commit 01ab973, the equilibrium benches took 2687 s
of one core in all against 4083 s and the model benches 984 s against 1419 s, while the handoff
benches took 4897 s against 3726 s. The spec check took 1894 s and the whole run 37.6 minutes, with
one capture run (one ngspice job) beside it for the whole time.

That run also showed that signoff starts the benches in the order of the rows that use them, so the
four amplitude step runs (about 250 s each) started last, after the sixteen mismatch samples of the
amplifier, and left cores idle at the end. The fast loop's rows now come before the mismatch rows
among the project's rows.

The whole run of .ci/run on a fresh clone of commit 32414cc, with nothing else on the machine,
took 31.8 minutes on 8 cores (the spec check 1636 s, the planted faults 238 s) against the aim of
30. Of one core's time, the handoff benches took 4384 s in all, the loop benches 2616 s and the
equilibrium benches 2503 s. The next run, on a fresh clone of commit 5d845c9 (the same benches, the
model bench then leaving out an unsettled Q 3000 shift), took 27.7 minutes (the spec check 1412 s,
the faults 223 s) with every bench 12 to 16% faster, which is the spread between runs on this
machine. The aim is met in the last run and missed by 1.8 minutes in the one before. What remains
is set by the closed-loop runs, 2 us each at a 10 ps step on the extracted amplifier, which the
architecture fixes, and by the model's fits, which the model bench and the handoff bench each run
at their own corner.

The CPU time of the whole run, summed over the bench folders, is taken up in the note "Sign-off
run: CPU time by bench". There the held pump runs of the equilibrium, model and handoff benches
stop after 1 us when the pump's net current has settled.
