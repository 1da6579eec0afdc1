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
     - ``model.phase_margin_deg`` (pending until the envelope model exists) and
       ``handoff.vp_ripple_mv``.
   * - 5
     - The large-signal capture after start-up is judged only by a model that lacks its
       nonlinearity.
     - At ff_hot VP must fall 3.5 V after the threshold, and a linear model drives it
       to 0 V.
     - Medium
     - The envelope model holds Zt(A), Iload(A, VP) with saturation, the sink's
       compliance, the pump's Vunl and Rout, and the polarization term.
     - A recorded transistor capture compared with the model (pending with the model).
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
