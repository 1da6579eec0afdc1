# Design notes

Each note records a design failure met while the first transistor circuit was built, with its
cause and fix. Every figure in them comes from the schematic, either from the project's benches
(named in the note) or from design sweeps of the block that are not part of the project. No
layout is drawn yet, and no figure comes from the envelope model.

| note | block |
|---|---|
| budgets-at-typical.md | the plan's budgets against the circuit at tt |
| tia-design.md | sustaining amplifier |
| tia-phase-spread.md, tia-trim-steps.md, tia-hot-low-supply.md, tia-input-resistance.md | sustaining amplifier at the locked corners and the crossings |
| tia-third-attempt.md | sustaining amplifier, stage-by-stage lag over supply, temperature and passives, and the changes tried against the spread |
| tia-ac-operating-point.md | amplifier AC bench at ff_hot |
| detector-gain-headroom.md, detector-rectifier-temperature.md | envelope detector |
| bias-design.md, bias-supply-rejection.md, bias-npn-self-heating.md, bias-startup-kick.md | bias and reference |
| pump-design.md, pump-gate-drive.md, pump-sink-mirror.md, pump-cold-start.md, pump-bench-runtime.md | charge pump |
| bench-envelope-floor.md, bench-strongest-tone.md, bench-pump-first-guess.md | closed-loop benches |
| bench-bias-slow-ramp.md | bias bench |
| bench-steepness-dead-zone.md | equilibrium bench |
