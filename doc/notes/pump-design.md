# Charge pump design

The pump is a three-stage cross-coupled charge pump in sg13_hv devices, driven from vddp by two
complementary lv phases. Each stage holds two hv nMOS that refill its flying capacitors from the
stage input and two hv pMOS that pass the charge on to the stage output. The gate of every switch
is driven by the opposite flying node, so a stage adds one boosted swing with no threshold loss and
no device in the chain sees more than about one supply between any two terminals. The nMOS bulks
are tied to the stage input and the pMOS wells to the stage output, so neither device has body
effect. Without this the hv nMOS threshold rises by 0.33 V at 2 V of source voltage and by 0.56 V
at 4 V, which a 1.08 V gate drive cannot overcome in the top stage. The nMOS of each stage therefore
sit in an isolated p-well at the stage input, inside an n-type ring at the stage output, and the
schematic holds both junctions of each well (see "Isolated wells" below). Small reservoirs on n1
and n2 (C7, C8, 0.29 pF) steady n1, which biases the sink.

The core output n3 drives vp through a 78 kOhm rppd (R1) into C_vp (C5, 15 pF), which returns to vssa, the analog ground (see the note "Pump: VP following the pump's ground bounce"). The core itself is
stiff (0.6 pF flying capacitors, about 17 kOhm of output resistance), so R1 sets most of Rout. This
keeps the pump current linear in vp down to the sink's compliance, keeps the per-stage droop small
enough that the cross-coupled gate drive holds, and filters the clock ripple on vp to below 0.5 mV.
It also keeps the core above vddp when vp is pulled below vddp, so the switches never run backwards.

## Isolated wells

Each planned well holds the stage's two 10 um nMOS, in two 5 um fingers each (active 5 by 1.96 um),
with a p-tap between them and about 0.6 um to the ring. That gives a p-well of 7.5 by 6.9 um inside
a 1.05 um ring, an outline of 9.6 by 9.0 um. The kit's isolbox model does not converge here (see
the note "Pump: isolbox model and cold start"), so the two junctions of each well are drawn with
the kit's antenna diodes at these sizes.

| device | model | anode | cathode | size | at 0 V |
|---|---|---|---|---|---|
| D1, D2, D3 | dantenna | p-well: vddp, n1, n2 | ring: n1, n2, n3 | 7.5 by 6.9 um | 49 fF |
| D4, D5, D6 | dpantenna | substrate (vssp) | ring: n1, n2, n3 | 9.6 by 9.0 um | 73 fF |

The p-well to ring junction has nearly the isolbox's capacitance (61 fF), while the ring to
substrate junction is overstated against the isolbox's 29 fF. In operation the p-well junction is
reverse biased by one stage step (a vddp, up to 1.2 V) and the ring junction by the stage output
(up to 4.7 V on n3), far below the models' breakdowns of 11.6 and 12.1 V.

With the clock stopped nothing but leakage would set n1 to n3, which left the macro's operating
point without a solution at -40 C. Three 1 MOhm rhigh resistors (R2 to R4, 0.5 by 338 um) run from
vddp through n1 and n2 to n3 and hold the chain at vddp then, with the p-well junctions at zero
bias. While the pump runs they return about 1 uA from n3 to vddp. With the ladder and the junctions the
unloaded output is 10 to 35 mV lower and the unloaded power 2 to 4 uW higher than without them.

## Unloaded output

The unloaded output is set by the stage count, Vunl = vddp (1 + 3a), where a is the share of the
phase swing that reaches a flying node (0.86 to 0.9 here, set by the switch and wire capacitance
against the 0.6 pF flying capacitors). No clamp is used. This gives 3.9 V at 1.08 V and at most
4.72 V at 1.32 V, -40 C with slow passives, inside the 3.3 V to 5.0 V window.

## Load sink

The detector's current enters iload and is received by M4, an lv nMOS diode of L = 4 um. M5 mirrors
it at 1:1. M6 (hv, gate at vddp) holds the drain of M5 near 0.25 to 0.6 V, and M7 (hv, gate at n1)
takes the swing of vp. Because n1 stays at vddp (1 + a) under load, M7 keeps its drain to source
voltage near 3 V at the highest vp and its gate to source voltage below 2.6 V at the lowest. The
sink holds its current with vp down to 0.5 V at ss_cold and ff_hot. With iload at zero the gate of
M4 discharges to vssp and the sink is off.

## Ports and internal nodes

| pin | direction | description |
|---|---|---|
| vddp, vssp | supply | 1.2 V pump supply (1.08 to 1.32 V) |
| clk | input | 100 MHz clock at vddp levels |
| iload | input | load current from the detector, received by a diode to vssp at 0.31 to 0.47 V |
| vp | output | polarization voltage, 0.5 V to Vunl |

When you hand a settled pump to a closed-loop bench, set these nodes with `.ic` (no `uic`). The
levels below are the unloaded ones with clk low (phi1 low, phi2 high), where a is about 0.87.

| node | meaning | unloaded level |
|---|---|---|
| n1, n2, n3 | stage outputs (n3 is the core output ahead of R1) | vddp (1 + a), vddp (1 + 2a), vddp (1 + 3a) |
| f1a, f2a, f3a | flying nodes driven by phi1 | vddp, n1, n2 |
| f1b, f2b, f3b | flying nodes driven by phi2 | n1, n2, n3 |
| vp | output on C_vp | n3 less 78 kOhm times the load current |
| phi1, phi2 | driver phases (phi1 in phase with clk) | driven, need no `.ic` |
| s1, s2 | sink stack nodes (drain of M6, drain of M5) | set by the sink |

Under load, n3 sits about 17 kOhm times the load current below its unloaded level, and n1 and n2
drop by a third and two thirds of that.

## Testbench

Run the bench with `signoff sim signoff/apuro.toml pump --corner tt`, which runs it at 1.08 V and
-40 C for the locked row, and add `--at temp=27 --at vdd=1.2` for the nominal point. The resonator
body on vp draws no current in the bench model, so the bench leaves it out. It starts the chain near its
unloaded levels with `.ic`, runs 1.2 us unloaded, then steps the load to 10, 30 and 60 uA for 1 us
each. Because the output time constant Rout C_vp (1.2 to 1.7 us) is longer than a step, each step's
settled level is extrapolated from three equal windows by Aitken's method, and a 200 uA kick at the
start of the 10 and 30 uA steps moves C_vp most of the way first. At ff, slow passives, 1.32 V,
-40 C, a 4 us run at a constant 30 uA settled at 1.488 V against the extrapolated 1.486 V. The
bench takes about 35 s of CPU.

| figure | meaning |
|---|---|
| unloaded_v | settled vp with no load |
| vp_10ua_v, vp_30ua_v, vp_60ua_v | settled vp at each load (the 60 uA line reports when vp cannot stay above 0.7 V) |
| rout_kohm | slope of vp between 10 and 30 uA |
| tau_us | output time constant at the 10 uA step |
| ripple_mv | peak-to-peak vp against the analog ground at 30 uA, drift removed (against vssp in the table below, run before C_vp moved to vssa) |
| vssp_bounce_mv | peak-to-peak vssp against the bench ground at 30 uA, from the 1 nH package |
| power_mw, power_unloaded_mw | supply power at 30 uA and unloaded |
| iload_pin_v | iload pin voltage at 30 uA |
| hv_stress_v | largest gate, drain or source voltage difference of any hv device |
| hv_gate_stress_v | largest gate to source or gate to drain voltage of any hv device |
| well_reverse_min_v | least reverse bias of the six well junctions over the run |

The stress figures do not include the junctions to the wells and the substrate, which
well_reverse_min_v covers.

## Results

Schematic, with wire estimates and the isolated wells' junctions. The four corners come from
`signoff sim signoff/apuro.toml pump --corner CORNER` and the crossings from
`signoff sim bench/crossings.toml pump --corner CORNER`. Each of these runs also runs the bench at
-40 C and 1.08 V with the corner's process and passives, for the row on the unloaded output, and
that figure is in the first line. Power is at 30 uA. At 60 uA the pump could not hold vp above
0.7 V at any corner.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_low_hot | tt_low_hot | ff_cold | ff_cold_slow_passives | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|---|---|---|---|---|---|
| unloaded_v at -40 C, 1.08 V (V) | 3.89 | 3.94 | 3.94 | 3.81 | 3.81 | 3.89 | 3.81 | 3.89 | 3.88 | 3.89 |
| unloaded_v (V) | 4.28 | 3.94 | 3.91 | 4.58 | 3.77 | 3.85 | 4.61 | 4.70 | 3.88 | 4.68 |
| vp at 10 uA (V) | 3.25 | 2.94 | 2.84 | 3.55 | 2.80 | 2.83 | 3.60 | 3.55 | 2.99 | 3.50 |
| vp at 30 uA (V) | 1.33 | 0.87 | 0.79 | 1.70 | 0.97 | 0.89 | 1.77 | 1.47 | 0.77 | 1.40 |
| rout_kohm | 95.7 | 103.5 | 102.9 | 92.5 | 91.5 | 97.0 | 91.1 | 103.8 | 111.0 | 105.3 |
| tau_us | 1.43 | 1.70 | 1.73 | 1.24 | 1.23 | 1.47 | settled | 1.65 | 1.28 | 1.69 |
| ripple_mv | 0.15 | 0.27 | 0.35 | 0.22 | 0.19 | 0.27 | 0.26 | 0.22 | 0.22 | 0.22 |
| vssp_bounce_mv | 10.2 | 6.2 | 7.2 | 16.1 | 12.6 | 7.7 | 18.0 | 10.0 | 12.0 | 9.7 |
| power_mw | 0.247 | 0.176 | 0.176 | 0.323 | 0.221 | 0.197 | 0.319 | 0.294 | 0.188 | 0.298 |
| power_unloaded_mw | 0.124 | 0.091 | 0.093 | 0.169 | 0.107 | 0.099 | 0.164 | 0.162 | 0.093 | 0.166 |
| iload_pin_v (V) | 0.36 | 0.41 | 0.39 | 0.31 | 0.31 | 0.35 | 0.34 | 0.34 | 0.41 | 0.31 |
| hv_stress_v (V) | 3.08 | 2.92 | 2.91 | 3.20 | 2.74 | 2.84 | 3.19 | 3.24 | 2.89 | 3.25 |
| hv_gate_stress_v (V) | 2.19 | 1.96 | 1.96 | 2.43 | 1.98 | 1.96 | 2.43 | 2.41 | 1.96 | 2.40 |
| well_reverse_min_v (V) | 0.62 | 0.51 | 0.59 | 0.63 | 0.49 | 0.55 | 0.62 | 0.76 | 0.29 | 0.76 |
| well_reverse_min_v at -40 C, 1.08 V (V) | 0.49 | 0.51 | 0.51 | 0.44 | 0.44 | 0.49 | 0.44 | 0.60 | 0.29 | 0.60 |

At ff_cold the 10 uA step moved by less than the bench's 1 mV test between its last two windows, so
no time constant was extrapolated. At ss_cold_fast_passives the least well bias comes at the 60 uA
step, where vp falls to 0.07 V and R1 draws the most the core can give. The largest hv stress is the
drain to source voltage of M7 during the bench's 210 uA kick at the highest vp, a harder case than
any detector current. At the equilibrium levels of vp (1.0 to 1.9 V)
the pump delivers (Vunl - vp)/Rout, 25 to 34 uA at tt, 20 to 28 uA at ss_cold and 29 to 39 uA at
ff_hot.

Settling from cold (all nodes from the operating point, clock started at 0, unloaded, to within 1%
of the final vp) takes 6.2 us at tt, 7.9 us at ss_cold and 5.4 us at ff_hot. These runs are the
pump bench's deck without its `.ic` and load, run for 14 us under gear with reltol 1e-3, and are not
part of the testbench. In them the p-well junction of stage 1 is forward biased by up to 0.10 V at
tt, 0.48 V at ss_cold and 0.21 V at ff_hot during the first 0.1 to 0.5 us, and every well junction
is reverse biased by 0.59 V or more after 0.5 us.

## Known limits

- The pump cannot hold vp above 0.7 V at 60 uA at any corner. It delivers (Vunl - 0.7 V)/Rout,
  31 to 42 uA, there, and vp then falls to the sink's compliance.
- The isolated wells are modeled by antenna diodes, not by the isolbox, so the ring to substrate
  capacitance is overstated (73 against 29 fF per well) and the isolbox's own leakage terms are left
  out. The n-wells of the hv pMOS, also at the stage outputs, have no junction to the substrate in
  the schematic.
- The ladder R2 to R4 loads the core by about 1 uA while it runs.
- The bounce of vssp against the bench ground (6 to 18 mV peak to peak) is set by the 1 nH supply
  model and the clock edges. vp no longer follows it, because C_vp returns to vssa.
- Sink ratio is 0.94 to 0.95 at ss_cold and 1.03 to 1.07 at ff_hot.
