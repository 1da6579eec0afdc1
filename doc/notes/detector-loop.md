# Detector: the fast amplitude loop

The sense current is η times the motional velocity, with η = VP/2.5 V, so the drive amplitude
follows VP at once as well as through the slow growth of the resonator's envelope. The detector,
the pump's sink (mirrored 1:1 from iload) and C_vp (15 pF) therefore close a fast loop of their
own. With the envelope frozen, A is proportional to VP, and the load current moves by
dIload = S Iload dVP/VP. C_vp integrates that current, and the pump's output resistance adds a
pole near 110 kHz, well below the crossover. The loop gain is then close to an integrator,

    L(s) = S Iload / (VP s C_vp),   fc = S Iload / (2π VP C_vp),

followed by the detector's own poles. The first detector had S of 37 to 64, which put fc near
10 MHz at tt, among those poles, and overshot by 66% at tt and 68% at ff_hot (note "Detector:
underdamped fast amplitude loop").

## Design

The detector in the schematic lowers the loop's gain and shortens its own lag.

| device | first detector | now | reason |
|---|---|---|---|
| R16, R17 | none | 3.5 kOhm rppd in the sources of M16, M17, each body at its own source | the pair's current becomes a near-linear function of the gain stage's output, which flattens the Iload slope and lowers S |
| M21 | 20 units | 10 units | halves the ceiling of Iload and the loop's gain with it |
| C3, C6 | 0.2 pF | 0.1 pF (8.1 by 8.1 um) | halves the hold's time constant, which sits inside the fast loop |
| M13, M14 | 40/1 um | 20/0.5 um | same W/L, so the same gm in weak inversion, with a quarter of the gate load on the hold |

The threshold hardly moves, because the pair still turns on at about the same differential
input. The detector bench gives a pole of 12.5 to 14.5 ns over the corners, against 25 to 28.5 ns
with the 0.2 pF hold, and S at the equilibrium stays above its floor of 12 at every corner.

## Step response

The amplitude step bench runs the reduced loop: bias, detector and pump with the 100 MHz clock,
and the amplifier's output as a source behind its output resistance and C0, whose amplitude is a
fixed gain times V(vp). It settles the pump at VP_eq and at the load it delivers there, runs 1 us
of closed loop to find the amplitude the detector holds, rescales the gain so that this amplitude
falls at VP_eq, and then steps the gain by 3% after 0.3 us. VP is averaged over one clock period,
and the overshoot and the time to stay within 2% of the step are taken from that mean. The VP
ripple is the peak-to-peak of V(vp) against the bench ground over the last 0.2 us.

| corner | overshoot (%) | settling (us) | VP step (mV) | Iload before (uA) | Iload peak (uA) | VP ripple (mV p-p) |
|---|---|---|---|---|---|---|
| tt | 1.54 | 0.13 | -49.1 | 26.5 | 37.1 | 15.1 |
| ss_cold | 0.04 | 0.26 | -57.6 | 20.2 | 29.4 | 13.5 |
| ss_hot | 0.05 | 0.62 | -80.8 | 10.9 | 17.1 | 13.0 |
| ff_hot | 4.44 | 0.18 | -47.6 | 30.6 | 41.9 | 16.6 |
| ff_low_hot | 0.03 | 0.23 | -61.4 | 17.0 | 25.9 | 13.3 |
| tt_low_hot | 0.02 | 0.36 | -68.1 | 14.8 | 22.5 | 13.0 |
| ff_cold | 15.9 | 0.19 | -41.3 | 33.6 | 48.5 | 17.0 |
| ff_cold_slow_passives | 12.7 | 0.17 | -40.8 | 30.8 | 44.2 | 16.7 |
| ss_cold_fast_passives | 0.06 | 0.20 | -59.0 | 20.5 | 30.9 | 13.6 |
| ff_hot_slow_passives | 0.38 | 0.17 | -53.0 | 26.4 | 35.9 | 17.1 |

The limits are 18% and 1 us. Every figure comes from the schematic, run once at each corner
with `signoff sim signoff/apuro.toml amplitude_step --corner C --samples 0 -j 1` and at each
crossing with `signoff sim bench/crossings.toml amplitude_step --corner C --samples 0 -j 1`.

## Equilibrium and detector

| corner | S | amplitude (Vpp) | Iload (uA) | VP_eq (V) | detector overshoot (%) | attack (ns) | decay (ns) | pole (ns) | Iload at 0.6 Vpp (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 13.4 | 0.491 | 26.1 | 1.732 | 0.52 | 24.0 | 26.8 | 13.8 | 100 |
| ss_cold | 25.2 | 0.489 | 19.6 | 1.995 | 0.56 | 25.0 | 26.5 | 14.0 | 64.5 |
| ss_hot | 17.8 | 0.473 | 10.2 | 2.845 | 0.50 | 26.0 | 28.7 | 14.5 | 80.7 |
| ff_hot | 15.0 | 0.504 | 30.5 | 1.694 | 0.59 | 22.8 | 27.6 | 12.5 | 118 |

These figures come from the schematic, with `signoff sim signoff/apuro.toml equilibrium --corner C
--samples 0 -j 1` for S, amplitude, Iload and VP_eq, and `signoff sim signoff/apuro.toml detector
--corner C -j 1` for the rest. The threshold reference (bias bench) reads 0.1488 V at tt,
0.1479 V at ss_cold, 0.1489 V at ss_hot and 0.1535 V at ff_hot.

## Open points

The overshoot is largest at ff 1.32 V and -40 C (ff_cold, 15.9%, and 12.7% with slow passives),
where Iload/VP_eq is highest, and keeps 2.1 points of margin there. S at tt is 13.4, 12% above
its floor, and the crossings have not been run through the equilibrium bench with this detector. The closed loop from the kick is judged by the loop bench,
whose start and tolerance are described in the note "Closed loop: the kick lost at tt".
