Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic only,
from three sides: ordinary operation, limits and mode changes, and the budgets. Each
finding below was worked through a concrete case, the plan was changed, and no limit of
the specification was eased. The last column names the bench or run in this project that
covers the finding. A row whose covering figure is not met yet is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An nMOS source follower at the output cannot swing 0.5 Vpp.
     - At ss_cold the follower spans about 0.1 to 0.25 V, so the loop clips below the
       threshold and VP stays at its unloaded value, while an ideal-sine equilibrium
       bench still passes.
     - High
     - A complementary common-source stage with resistive feedback drives res_drive.
       The follower buffers the first stage and is AC-coupled into it.
     - ``tia_ac.compression_db`` (project row, 1 dB max at 0.6 Vpp) and ``handoff`` at
       every corner.
   * - 2
     - A regulated cascode with an nMOS booster needs two Vgs plus a Vdsat.
     - At ss_cold the booster needs 1.59 V from a 1.08 V supply, and 1.36 V from 1.2 V
       at tt.
     - High
     - A pMOS booster holds the input node low so the stack fits 1.08 V at -40 C.
     - ``tia_ac.headroom_mv`` (project row, 50 mV min).
   * - 3
     - The amplitude budget overruns at both extremes.
     - With S = 6 and a vdda-divider threshold, ff_hot settles at 0.64 Vpp and ss_cold
       at 0.39 Vpp.
     - High
     - The threshold comes from a supply-independent reference in the bias block, and
       the detector's steepness S is 12 or more.
     - ``equilibrium.amplitude_vpp`` at every corner, ``amplitude_mismatch``, and
       ``equilibrium.steepness`` (project row, 12 min).
   * - 4
     - A type-2 loop filter ignores the zero that the polarization term already gives.
     - At ff_hot the crossover reaches 4.3 MHz with 23 to 42 degrees of margin, and the
       ripple on VP is 100 to 156 mV p-p.
     - High
     - A single C_vp on VP, with the crossover between twice the zero at 2/tau_r and a
       third of the detector pole.
     - ``model.phase_margin_deg`` (locked row, every corner) and ``handoff.vp_ripple_mv``.
   * - 5
     - The large-signal capture after start-up is judged only by a model that lacks its
       nonlinearity.
     - At ff_hot VP must fall 3.5 V after the threshold, and a linear model drives it
       to 0 V.
     - Medium
     - The envelope model holds Zt(A), Iload(A, VP) with saturation, the sink's
       compliance, the pump's Vunl and Rout, and the polarization term.
     - ``make capture``, outside CI: the transistors from a kick at 5% of the settled drive
       to equilibrium at tt, ss_hot and ff_hot, beside the model from the same kick (design
       note "Capture from a kick, transistors beside the envelope model").
   * - 6
     - Trim switches are off at ss_cold, and trimming costs transimpedance.
     - Switches at the stage's Vgs see 0.37 V of gate drive, and at ss_cold the trimmed
       transimpedance can fall to 258 kOhm.
     - High
     - Trim segments are DC-decoupled and returned to vssa, and the trimmed pole sits
       near 540 MHz.
     - ``tia_ac`` prints transimpedance and phase for all 8 codes at every corner, and
       the transimpedance and phase rows.
   * - 7
     - A 1 uA input step saturates the amplifier.
     - A 1 uA step moves the output by 0.45 V or more within 0.1 ns, so settling would be
       timed to the rail.
     - Medium
     - The step keeps the output within 50 mV of its operating point, and every local
       loop's gain is simulated.
     - ``tia_step.settle_ns`` and the local loop margins (project rows, 50 degrees min).
   * - 8
     - hv devices are overstressed at the fast cold crossing.
     - An unclamped chain gives 5.6 to 6.4 V at ff, 1.32 V, -40 C, and the top sink
       device sees 4.7 V drain to source.
     - High
     - The sink stack takes its upper gates from pump taps, and Vunl is bounded to
       5.0 V.
     - ``pump``, ``loop`` and ``handoff`` print ``hv_stress_v`` (project rows, 3.6 V max
       and 3.3 V gate to source).
   * - 9
     - Start states and the integration method corrupt the 2 us runs.
     - ``ic=`` without ``uic`` is ignored, a handoff without pump state lets VP sag, and
       gear2 at 10 ps runs Q 6000 as about 3700.
     - High
     - The kick is set by ``.ic`` on node voltages without ``uic``, the pump's node
       voltages are handed over, and ``method=trap`` is pinned.
     - ``loop`` and ``handoff`` print the bare resonator's ``ringdown_tau_us`` and fail
       beyond 3% of 2.03 us or on a run that stops early.

Review of the first circuit
---------------------------

The first transistor circuit was reviewed by rerunning its benches at points inside the
specification's ranges and by short simulations of the detector, pump and bias. Each failing
case below was mended at its cause, and the last column names the row or run that now covers
it. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The amplifier holds its gain only at the three corners first run.
     - After trim, 150 kOhm at ss, 1.08 V, 85 C (code 7, headroom -29 mV, 1.06 dB of
       compression), 209 kOhm at tt, 1.08 V, 85 C.
     - High
     - The CS1 cascode gate comes from an rppd (RCGT) instead of a pMOS source, so every
       signal device keeps 50 mV or more at the four corners. The amplifier was then resized
       against the loads of its own extracted layout, which every bench now simulates. After
       trim the extracted amplifier gives 348.1, 246.4, 182.2 and 373.8 kOhm at tt, ss_cold,
       ss_hot and ff_hot. Four recorded attempts did not close ss_cold and ss_hot, and the row
       stays open.
     - Corner ss_hot in every row; ``tia_ac`` at the crossings (design note on the
       crossings); ``transimpedance_mismatch`` and ``phase_mismatch``.
   * - 11
     - The trim has no spare code at the extremes.
     - At ss_cold only code 5 lands inside 170 to 190 degrees, at ss_hot only code 7; steps
       run from 1.6 to 16.4 degrees.
     - High
     - The segments are built from one rppd unit. The steps (15.9 to 19.1 degrees on the
       extracted amplifier) and the missing spare code at ss_hot stay open, because the
       untrimmed phase spreads wider than the trim over the corners and crossings.
     - ``tia_ac`` prints every code's phase and the largest step at every corner.
   * - 12
     - The phase depends strongly on the capacitance at the amplifier's pins.
     - Rin of 1.14 to 1.54 kOhm at 940 MHz, so 10 fF at res_sense costs about 5 degrees.
     - Medium
     - Not met: Rin is 1.13 to 1.92 kOhm on the extracted amplifier, because the input
       follower's loop is too slow at 940 MHz. ``tia_ac`` prints the phase per 10 fF on each
       pin.
     - ``tia_ac`` prints ``input_resistance_ohm`` and the phase per 10 fF on each pin.
   * - 13
     - The pump's isolated p-wells are not simulated.
     - The hv nMOS bulks sit at the stage inputs, so each stage needs an isolated well whose
       junctions carry the stage voltages, and none of them was in any run.
     - Medium
     - Each stage's p-well to ring junction is a kit ``dantenna`` and each ring to substrate
       junction a ``dpantenna``, sized to the planned wells, and a 3 MOhm ladder of rhigh holds
       the idle chain at vddp, so the clock-held operating point converges at every corner. The
       kit's isolbox model, which is made for reverse bias, failed at -40 C. The pump bench
       prints the wells' least reverse bias (0.51 to 0.63 V at the corners).
     - ``pump`` and every macro bench with the wells in the schematic.
   * - 14
     - The closed loop is numerically fragile.
     - A fraction of a femtofarad between the resonator's electrodes stopped the loop at tt
       after 0.11 us, and the loop at ss_hot stopped at 0.395 us, both with 'timestep too
       small'.
     - High
     - The closed-loop runs set abstol to 1e-15 A instead of 1e-18 A, which lay below the
       rounding of the node sums. The loop runs to 2 us at ss_hot and with a 0.5 fF
       feedthrough variant of the resonator. Later the kick's growth was found to follow the
       solver's error at the clock edges at reltol 1e-4, so the loop bench now holds VP at the
       pump's unloaded output with the clock stopped.
     - ``loop`` at every corner; the variant in ``tests/cases/``, run once outside CI.
   * - 15
     - The fast amplitude loop, where VP acts on the drive at once, is underdamped.
     - With S of 37 to 64 its crossover sits near 9 MHz; VP rings at 4.67 MHz in handoff, a
       reduced loop overshoots 60% at tt and holds a 6.3 MHz limit cycle at ff, 1.32 V,
       -40 C.
     - High
     - The transconductor is degenerated, the output mirror has 10 units and the hold
       capacitors are 0.1 pF, which gives S of 13 to 25 and an overshoot of 4.4% or less at
       the corners and 15.9% at most at the crossings. The closed loop at tt that stopped
       growing with this detector was the solver's error, not the detector (row 14). C_vp
       returns to vssa, which cut VP's clock ripple in the pump bench to below 0.5 mV.
     - ``amplitude_step`` at every corner (project rows on overshoot and settling), run once
       at the crossings; ``vp_ripple`` (project row, 15 mV max at the clock).
   * - 16
     - The bias start-up stays partly on when cold.
     - At ff, 1.32 V, -40 C with slow passives the start-up node sits at 0.199 V and raises
       ibias by 7.3% and vref by 2.2%.
     - Medium
     - M10 is twice as wide, so it holds the start-up node below 23 mV at every corner and
       crossing, and the kick device is an hv nMOS, whose higher threshold keeps it off at
       85 C.
     - ``bias`` prints ``startup_node_v`` at every corner and crossing.
   * - 17
     - Benches load blocks with stand-ins instead of their next stage.
     - The detector bench loaded iload with a 4/0.5 um nMOS instead of the pump's 24/4 um
       sink diode; the bias outputs saw small diodes.
     - Medium
     - The detector bench loads iload with the pump, and the bias and equilibrium benches
       load the bias outputs with the amplifier and detector cells.
     - ``detector``, ``bias`` and ``equilibrium`` at every corner.
   * - 18
     - The threshold's mismatch spread is wider than the plan's budget.
     - 16 samples give -6.8% to +9.1% around 0.486 Vpp at tt, against the plan's 5% and
       inside the specification's 20%.
     - Low
     - Open. With the degenerated detector and the extracted amplifier 16 samples give
       0.457 to 0.536 Vpp at tt; the dominant pair has not been found by sensitivity yet.
     - ``amplitude_mismatch``.
   * - 19
     - The threshold reference can fail to start while every row passes.
     - ``startup_us`` checked only the bias current, so a vref stuck near 0 V would have
       passed, with the sink conducting and no oscillation.
     - High
     - vref was found to have no feedback loop and so no dead state of its own. The bench
       now takes the later of the bias currents and vref reaching their forced-start
       values on both ramps, and prints vref after the ramp.
     - ``bias_startup`` and ``threshold_reference`` (project row, 0.143 to 0.155 V) at every
       corner.
   * - 20
     - The handoff row could hide a model error above its 10% limit.
     - A model settled at 0.575 Vpp against transistors at 0.50 Vpp is a change of -13%, but
       measured from the first 200 ns window, which the loop has already pulled halfway, it
       reads about -6%.
     - Medium
     - The change is the largest deviation of any window, the last included, from the
       amplitude handed over.
     - ``handoff`` at every corner, from the envelope model's settled state fitted at that
       corner.
   * - 21
     - The amplifier's 180 degrees come from seven lags near 940 MHz, so its untrimmed
       phase spreads 70 degrees and the plan's dominant pole sits on a node that this
       design holds at low impedance.
     - At tt, code 4, the lag splits into 59.6 degrees in the input follower, 19.1 in the
       mirror, 13.7 in the cascode, 19.1 and 30.0 in the first stage, 20.1 in the follower
       and 22.8 in the output stage. The first stage alone spreads 35 degrees, and the
       cascode output feeds that stage's shunt-feedback input, whose resistance
       R_F/(1 + A) caps the node's lag.
     - High
     - Open. The plan now sets a lag budget by stage: the input and mirrors 20 degrees at
       most, the cascode output dominant (80 to 90 degrees) and loaded by a gate, the trim
       on a later stage, the follower and output stage 25 degrees together, and an
       untrimmed spread of 45 degrees at most. A first signal path in that order is
       recorded in the note "Sustaining amplifier: a signal path by lag budget, first
       attempt"; the present amplifier is unchanged.
     - ``transimpedance``, ``phase``, ``trim_spare`` and ``trim_step`` at every corner,
       and ``tia_ac`` once at the crossings.
   * - 22
     - The layout costs 40 to 47% of the transimpedance.
     - Schematic to extracted after trim: 589 to 348 kOhm at tt, 426 to 246 at ss_cold,
       344 to 182 at ss_hot and 571 to 374 at ff_hot. The devices stand in one row under
       13 full-width routing tracks (249 by 77 um, 691 fF of wiring).
     - High
     - Open. The amplifier is now drawn in two rows of groups in signal order facing a
       shared channel (note "Sustaining amplifier: layout"), with 566 fF of wiring against
       691 fF. After trim the extracted amplifier gives 419, 291, 202 and 423 kOhm at tt,
       ss_cold, ss_hot and ff_hot (tia_ac in the CI run of commit b7b0e34), still 26 to 41%
       below the schematic against the 12% asked, because most of
       what is left sits in the device cells and the MIM plates. Two bias lines still run
       84 and 109 um.
     - ``transimpedance`` on the extracted amplifier at every corner, against
       ``tia_ac`` on the schematic (``--schematic``); the note "Sustaining amplifier:
       layout".
   * - 23
     - The oscillator does not tolerate a user's bond pads.
     - The datasheet's own table allows 2 fF on res_sense and 3 fF on res_drive. With
       80 fF on each pin the last code gives 149 degrees at tt and 98 at ss_hot, and a
       resonator with pads, a lower Q and feedthrough settles 89 ppm off at tt and does
       not oscillate at ss_hot.
     - High
     - Open. Rin and Ro of about 0.5 kOhm at 940 MHz are needed. ``tia_ac`` now picks the
       code again with 50 fF more on each pin, and a project row judges that phase.
     - ``pad_phase`` (project row, 170 to 190 degrees at every corner), with
       ``input_resistance`` and ``tia_ac.output_resistance_ohm``.
   * - 24
     - The sign-off costs more CPU time than a small machine can give CI.
     - 186 CPU minutes for the whole run, 27 minutes on 8 cores: handoff 12.9 to 17.5
       minutes a corner and loop 8.1 to 9.5. A machine of 2 cores needs over 90 of CI's
       120 minutes, and a start from en at a 10 ps step would add 20 to 44 minutes a
       corner.
     - High
     - Each closed-loop run at most 5 CPU minutes and the whole run at most 150, with the
       mode changes of the enable pin on short transients and the restart of the
       oscillation from the model.
     - The CPU minutes of every bench folder of a whole ``signoff run``, recorded in the
       note "Sign-off run: CPU time by bench".
