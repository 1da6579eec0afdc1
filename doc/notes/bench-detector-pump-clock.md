# Detector bench: the pump's clock and the wells' diodes

## What failed

With the pump's isolated wells in the schematic and the degenerated detector, the detector bench
at ff_hot did not end in a whole CI run: after 12 minutes its 950 ns deck was still near 0.3 ns,
with a step of about 0.08 ps. The same bench at the crossing ff 1.32 V 85 C with slow passives had
stalled the same way, and was stopped by hand after 25 minutes.

## Cause

The detector bench loads iload with the pump, holds vp at 1.5 V and started the pump's clock from
the operating point. In the first cycles the stage outputs fall below their inputs, so the p-well
to ring junctions (the kit's dantenna, D1 to D3) go forward. The kit models these diodes for
reverse bias only. Rerun by hand to 60 ns at ff_hot, the deck crawled as before with every diode
in place, and also without the ladder (R2 to R4) or without the substrate diodes (D4 to D6). It
ran at full speed with D1 to D3 taken out. The pump bench and the closed-loop benches start the
pump from its settled levels by `.ic`, so they do not see this.

## Fix

The detector bench keeps the pump as its load but stops its clock. The sink still loads iload, and
with the clock held low the ladder keeps each stage output above its input, so no junction goes
forward. At ff_hot the whole deck then ran in 48 s and gave an overshoot of 0.56% and a pole of
12.5 ns, against 0.50 to 0.59% and 12.5 to 14.5 ns at the four corners with the clock running
before the wells were added (note "Detector: the fast amplitude loop").

The figures come from the deck of `signoff sim signoff/apuro.toml detector --corner ff_hot`, rerun
by hand with `ngspice -b` on the schematic.

At the crossing ff 1.32 V 85 C with slow passives, where the run had also stalled, the bench then
ended and gave 0.45% and 15.9 ns (`signoff sim bench/crossings.toml detector --corner
ff_hot_slow_passives`), and the whole CI run passed the detector bench at the four corners.
