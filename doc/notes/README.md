# Design notes

Each note records a design failure met while the first transistor circuit was built, with its
cause and fix. Every figure in them comes from the schematic, either from the project's benches
(named in the note) or from design sweeps of the block that are not part of the project. No
layout is drawn yet, and no figure comes from the envelope model.

| note | block |
|---|---|
| budgets-at-typical.md | the plan's budgets against the circuit at tt |
| tia-design.md | sustaining amplifier |
| detector-gain-headroom.md, detector-rectifier-temperature.md, detector-fast-loop.md | envelope detector |
| detector-loop.md | the fast amplitude loop through the detector, the sink and C_vp |
| bias-supply-rejection.md, bias-npn-self-heating.md | bias and reference |
| pump-design.md, pump-gate-drive.md, pump-sink-mirror.md, pump-cold-start.md, pump-bench-runtime.md | charge pump |
| bench-envelope-floor.md, bench-strongest-tone.md, bench-pump-first-guess.md | closed-loop benches |
| bench-steepness-dead-zone.md | equilibrium bench |
| bench-bias-load.md | equilibrium, detector and amplitude step benches |
