# Detector: the fast amplitude loop

The sense current is η times the motional velocity, with η = VP/2.5 V, so the drive amplitude
follows VP at once as well as through the slow growth of the resonator's envelope. The detector,
the pump's sink (mirrored 1:1 from iload) and C_vp (15 pF) therefore close a fast loop of their
own. With the envelope frozen, A is proportional to VP, and the load current moves by
dIload = S Iload dVP/VP. C_vp integrates that current, and the pump's output resistance (about
95 kOhm) adds a pole near 110 kHz, well below the crossover. The loop gain is then close to an
integrator,

    L(s) = S Iload / (VP s C_vp),   fc = S Iload / (2π VP C_vp),

followed by the detector's own poles. The plan wants fc at least twice the η zero (157 kHz at
Q 6000, 314 kHz at Q 3000) at the slowest corner and below a third of the detector pole at the
fastest, with 50 degrees of margin.

## Design change

The first detector had S of 37 to 64 and an Iload slope near 1.9 mA/Vpp at 0.5 Vpp, which put fc
near 10 MHz at tt. The transconductor pair (M16, M17) now has 3.5 kOhm of rppd in each source
(R16, R17), with each body tied to its own source, and the output mirror (M21) has 10 units
instead of 20. Degeneration makes the pair's current a near-linear function of the gain stage's
output, so the Iload slope falls to about 0.9 mA/Vpp and holds within ±15% over tt, ss_cold and
ff_hot. The shorter mirror halves the ceiling, which now lies at 65 uA at ss_cold, 105 uA at tt
and 145 uA at ff_hot, against the 10 to 40 uA that the pump delivers at VP_eq. These figures come
from a design sweep of the detector alone under a slow amplitude ramp, loaded by the pump's sink
diode. The threshold hardly moves, because the pair still turns on at about the same differential
input.

S = A (dIload/dA)/Iload falls as Iload rises, so the corner with the largest load current sets the
floor of S. With the slope fixed near 0.9 mA/Vpp, the steepness row (S of 12 or more) holds at
ff_hot with about 30% to spare.

## Fast loop estimate

The estimate uses S, Iload and VP_eq from the equilibrium bench. Its S is the log slope over the
staircase step that holds the crossing, which reads somewhat higher than the slope at the
crossing itself (17 against 22 at tt), so the estimate errs high.

| corner | S before | fc before (MHz) | S after | Iload (uA) | VP_eq (V) | fc after (MHz) |
|---|---|---|---|---|---|---|
FAST_ROWS

The slowest corner is ss_hot, where the amplifier's gain is least, VP_eq is highest and the pump
delivers least. There fc stays above 628 kHz, twice the η zero at Q 3000. At the fast corners fc
is 3 MHz, above a third of the detector's pole as the detector bench measures it (25 to 28 ns,
which gives 1.9 to 2.1 MHz). That pole is the 63% time of a large step, which the decay current
limits, and the small-signal pole is shorter. The step runs below measure the margin directly.

## Step response

The amplitude step bench (bench/amplitude_step.py) runs the reduced loop: bias, detector and pump
with the 100 MHz clock, and the amplifier's output as a source behind its output resistance and
C0, whose amplitude is a fixed gain times V(vp). It takes |Zt| and Ro of the trimmed amplifier,
computes VP_eq, settles the pump at VP_eq and the load it delivers there, and runs 1 us of closed
loop at the design gain to find the amplitude the detector holds. The gain is then rescaled so
that this amplitude falls at VP_eq, and a second run from the first run's end state steps the
gain by 3% after 0.3 us. VP is averaged over one clock period, and the overshoot and the time to
stay within 2% of the step are taken from that mean. The bench takes 3.5 to 5 minutes of CPU.

| corner | overshoot (%) | settling (us) | VP step (mV) | Iload peak (uA) | VP ripple (mV p-p) | S | amplitude (Vpp) | detector overshoot (%) | detector pole (ns) |
|---|---|---|---|---|---|---|---|---|---|
STEP_ROWS

Figures are from the schematic. The commands were, for each corner C:

| figure | command |
|---|---|
| overshoot, settling, VP step, Iload peak, VP ripple | `signoff sim bench/amplitude_step.toml amplitude_step --corner C -j 1` |
| S, amplitude, Iload, VP_eq | `signoff sim signoff/apuro.toml equilibrium --corner C --samples 0` (crossings: `bench/crossings.toml`) |
| detector overshoot and pole | `signoff sim signoff/apuro.toml detector --corner C` (crossings: `bench/crossings.toml`) |

MISMATCH_LINE

The VP ripple is the peak-to-peak of V(vp) against the bench ground over the last 0.2 us. It is
set by the bounce of vssp on the 1 nH package model at the clock edges, which VP follows (see
pump-design.md). The tones at 100 MHz and its harmonics stay below 0.5 mV at tt.

BEFORE_LINE

## Open points

The overshoot is within 16% at ss_cold, ss_hot and tt, but reaches OPEN_WORST. In a second-order
loop 16% is 50 degrees of margin. Two changes would close it. A larger C_vp in the pump lowers fc
in proportion, and 30 pF (C5 at 141 by 141 um) would put fc between 0.34 and 1.5 MHz, still above
twice the η zero at ss_hot and Q 6000, at the cost of a 2.9 us output time constant that slows
the capture after start-up. A faster gain stage (smaller M16 and M17, whose gates load the
60 kOhm gain-stage outputs) would cut the detector's phase lag at fc without lowering S.
