# Detector: the fast amplitude loop

The degenerated detector described below was taken out of the schematic again, because with it
the closed loop at tt stopped oscillating (note "Detector: underdamped fast amplitude loop"). The
schematic holds the first detector, and the step bench's figures below are those of the
degenerated one. They are kept as the record of the first attempt at the fast loop.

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
output, so the Iload slope falls to about 0.9 mA/Vpp and holds within about ±10% over tt, ss_cold
and ff_hot between 20 and 35 uA. The shorter mirror halves the ceiling, which now lies at 65 uA
at ss_cold, 105 uA at tt and 145 uA at ff_hot, against the 10 to 40 uA that the pump delivers at VP_eq. These figures come
from a design sweep of the detector alone under a slow amplitude ramp, loaded by the pump's sink
diode. The threshold hardly moves, because the pair still turns on at about the same differential
input.

S = A (dIload/dA)/Iload falls as Iload rises, so the corners with the largest load current set
the floor of S. With the slope near 0.9 mA/Vpp, S is 15.1 at the lowest (ff 1.32 V -40 C), 26%
above the limit of 12.

## Fast loop estimate

The estimate uses S, Iload and VP_eq from the equilibrium bench. Its S is the log slope over the
staircase step that holds the crossing, which reads somewhat higher than the slope at the
crossing itself (17 from a slow ramp against 22 at tt), so the estimate errs high.

| corner | S before | fc before (MHz) | S after | Iload (uA) | VP_eq (V) | fc after (MHz) |
|---|---|---|---|---|---|---|
| tt | 61.18 | 9.6 | 21.8 | 25.9 | 1.74 | 3.43 |
| ss_cold | 64.28 | 6.8 | 24.2 | 19.7 | 1.99 | 2.55 |
| ss_hot | not run |  | 18.4 | 9.9 | 2.86 | 0.68 |
| ff_hot | 37.64 | 7.0 | 15.9 | 30.2 | 1.73 | 2.95 |
| ff 1.32 V -40 C (ff_cold) | not run |  | 15.1 | 33.5 | 1.50 | 3.58 |
| ff 1.08 V 85 C (ff_low_hot) | not run |  | 18.5 | 16.7 | 2.21 | 1.48 |
| tt 1.08 V 85 C (tt_low_hot) | not run |  | 22.4 | 14.4 | 2.43 | 1.41 |
| ff 1.32 V -40 C, slow passives | not run |  | 26.1 | 31.2 | 1.45 | 5.98 |
| ss 1.08 V -40 C, fast passives | not run |  | 18.1 | 20.2 | 2.06 | 1.89 |
| ff 1.32 V 85 C, slow passives | not run |  | 15.4 | 26.3 | 1.87 | 2.29 |

The columns before the change use the S of the first detector with the same Iload and VP_eq,
since both are set by the amplifier and the pump. The slowest corner is ss_hot, where the
amplifier's gain is least, VP_eq is highest and the pump delivers least. There fc is 0.68 MHz,
above 628 kHz, twice the η zero at Q 3000. At the fast corners fc is 3 to 6 MHz, above a third of
the detector's pole as the detector bench measures it (22 to 33 ns, 1.6 to 2.4 MHz). That pole is
the 63% time of a large step, which the decay current limits, so it overstates the small-signal
lag. The step runs below measure the margin directly.

## Step response

The amplitude step bench (bench/amplitude_step.py) runs the reduced loop: bias, detector and pump
with the 100 MHz clock, and the amplifier's output as a source behind its output resistance and
C0, whose amplitude is a fixed gain times V(vp). It takes |Zt| and Ro of the trimmed amplifier,
computes VP_eq, settles the pump at VP_eq and the load it delivers there, and runs 1 us of closed
loop at the design gain to find the amplitude the detector holds. The gain is then rescaled so
that this amplitude falls at VP_eq, and a second run from the first run's end state steps the
gain by 3% after 0.3 us. VP is averaged over one clock period, and the overshoot and the time to
stay within 2% of the step are taken from that mean. The bench takes 2.9 to 4.7 minutes of CPU
on one thread.

| corner | overshoot (%) | settling (us) | VP step (mV) | Iload peak (uA) | VP ripple (mV p-p) | S | amplitude (Vpp) | detector overshoot (%) | detector pole (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 13.9 | 0.26 | -49.7 | 36.2 | 20.3 | 21.8 | 0.490 | 0.24 | 27.6 |
| ss_cold | 2.5 | 0.29 | -58.1 | 28.8 | 18.2 | 24.2 | 0.487 | 0.24 | 27.6 |
| ss_hot | 0.0 | 0.54 | -81.8 | 16.7 | 17.8 | 18.4 | 0.472 | 0.25 | 28.5 |
| ff_hot | 19.5 | 0.33 | -48.8 | 40.6 | 32.3 | 15.9 | 0.504 | 0.28 | 25.0 |
| ff 1.32 V -40 C (ff_cold) | 35.4 | 0.34 | -42.0 | 46.7 | 34.5 | 15.1 | 0.491 | 0.27 | 26.8 |
| ff 1.08 V 85 C (ff_low_hot) | 5.6 | 0.31 | -62.2 | 25.3 | 23.1 | 18.5 | 0.496 | 0.28 | 25.1 |
| tt 1.08 V 85 C (tt_low_hot) | 0.8 | 0.25 | -68.7 | 22.2 | 18.2 | 22.4 | 0.483 | 0.26 | 27.2 |
| ff 1.32 V -40 C, slow passives | 36.1 | 0.40 | -40.7 | 44.1 | 24.2 | 26.1 | 0.486 | 0.23 | 33.2 |
| ss 1.08 V -40 C, fast passives | 3.9 | 0.25 | -58.7 | 30.5 | 18.8 | 18.1 | 0.494 | 0.28 | 22.0 |
| ff 1.32 V 85 C, slow passives | 9.9 | 0.33 | -54.3 | 34.5 | 23.9 | 15.4 | 0.488 | 0.29 | 31.9 |

Figures are from the schematic. The commands were, for each corner C:

| figure | command |
|---|---|
| overshoot, settling, VP step, Iload peak, VP ripple | `signoff sim signoff/apuro.toml amplitude_step --corner C --samples 0 -j 1` (crossings: `bench/crossings.toml`) |
| S, amplitude, Iload, VP_eq | `signoff sim signoff/apuro.toml equilibrium --corner C --samples 0` (crossings: `bench/crossings.toml`) |
| detector overshoot and pole | `signoff sim signoff/apuro.toml detector --corner C` (crossings: `bench/crossings.toml`) |

MISMATCH_LINE

The VP ripple is the peak-to-peak of V(vp) against the bench ground over the last 0.2 us. It is
set by the bounce of vssp on the 1 nH package model at the clock edges, which VP follows (see
pump-design.md). It is above the plan's 15 mV at every corner, but the tones at 100 MHz and its
harmonics stay below 0.5 mV at tt, and the pump's own ripple, vp against vssp, is 0.16 to 0.37 mV
in the pump bench.

The same bench on the detector before this change (the schematic of the previous commit) gave an
overshoot of 65% and a settling time of 0.77 us at tt, with Iload swinging between 16 and 48 uA
after the step. The reduced loop reported in the Design review of the plan (section Review of the
first circuit) gave 60% there, so the bench reproduces the failure.

## Open points

The overshoot is within 16%, which is 50 degrees of margin in a second-order loop, at tt, ss_cold,
ss_hot and four of the six crossings. It is 19.5% at ff_hot and 35 to 36% at ff 1.32 V -40 C with
either passives, where fc is 3.6 to 6 MHz. The limit cycle there is gone, and VP settles within
0.55 us at every corner.

The spread of fc over the corners (0.68 to 6 MHz) is wider than the plan's window allows (628 kHz
at the slowest corner to a third of the detector pole at the fastest, about a factor of 3). Most
of it comes from Iload/VP_eq (3.5 to 23 uS), which the amplifier's gain and the pump set. A larger
C_vp in the pump lowers fc at every corner in proportion: 30 pF (C5 at 141 by 141 um) would give
1.5 to 3 MHz at the fast corners but 0.34 MHz at ss_hot, below twice the η zero at Q 3000, and it
doubles the pump's output time constant to about 2.9 us, which slows the capture after start-up.
So C_vp alone cannot close the window. The detector still has two ways to narrow it. A faster gain
stage (smaller M16 and M17, whose gates load the 60 kOhm gain-stage outputs) cuts the phase lag
at the fast corners without lowering S. An Iload slope that falls as Iload rises would lower S
where Iload is large, but S is already within 26% of its floor of 12 at ff 1.32 V -40 C.
