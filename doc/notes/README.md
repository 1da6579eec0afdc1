# Design notes

Each note records a design failure met while the circuit was built or taken through the corners,
with its cause and fix. Every figure in them comes from the schematic, either from the project's
benches (named in the note) or from design sweeps of the block that are not part of the project,
except where a note says that its figures come from the extracted layout of the amplifier, which
every bench of the main configuration now simulates (tia-layout.md, tia-extracted-sizing.md,
crossings.md, bench-loop-kick.md, bench-closed-loop-cost.md and bench-cpu-budget.md), and in envelope-model.md, whose
figures come from the envelope model fitted at each corner. capture.md sets the extracted amplifier's
closed loop beside the model.

| note | block |
|---|---|
| budgets-at-typical.md | the plan's budgets against the circuit at tt |
| crossings.md | every block's shortest bench at the crossings of the specification's ranges |
| tia-design.md | sustaining amplifier |
| tia-phase-spread.md, tia-trim-steps.md, tia-hot-low-supply.md, tia-input-resistance.md | sustaining amplifier at the locked corners and the crossings |
| tia-third-attempt.md | sustaining amplifier, stage-by-stage lag over supply, temperature and passives, and the changes tried against the spread |
| tia-lag-budget-first-attempt.md | sustaining amplifier, lag by stage from the design bench, and a first signal path with the follower ahead of the trimmed stage |
| tia-pad-phase.md | sustaining amplifier, phase with 50 fF more on each resonator pin |
| tia-ac-operating-point.md | amplifier AC bench at ff_hot |
| tia-layout.md | sustaining amplifier layout |
| tia-extracted-sizing.md | sustaining amplifier resized against its extracted loads, and what is still short |
| detector-gain-headroom.md, detector-rectifier-temperature.md, detector-fast-loop.md | envelope detector |
| detector-loop.md | the fast amplitude loop through the detector, the sink and C_vp |
| bias-design.md, bias-supply-rejection.md, bias-npn-self-heating.md, bias-startup-kick.md | bias and reference |
| pump-design.md, pump-gate-drive.md, pump-sink-mirror.md, pump-cold-start.md, pump-bench-runtime.md, pump-vp-ripple.md | charge pump |
| bench-envelope-floor.md, bench-strongest-tone.md, bench-pump-first-guess.md, bench-loop-tolerance.md, bench-loop-kick.md, bench-closed-loop-cost.md | closed-loop benches |
| bench-cpu-budget.md | CPU time of the whole sign-off run by bench and corner |
| envelope-model.md | the envelope model, its parameters and the model bench |
| capture.md | the capture bench, transistors beside the envelope model from a kick |
| bench-bias-slow-ramp.md | bias bench |
| bench-steepness-dead-zone.md, bench-staircase-top.md | equilibrium bench |
| bench-bias-load.md | equilibrium, detector and amplitude step benches |
| bench-detector-pump-clock.md | detector bench with the pump's wells |
