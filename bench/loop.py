#!/usr/bin/env python3
"""Closed loop from the motional kick"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import amplifier, closed_loop, pump_state, simulate
from bench.simulate import SimulationError, figures, report
from measure.envelope import demodulate, log_fit
from measure.spectrum import strongest_tone

KICK = 1e-3

# Switch the transducer on over this time, after the clock's first edges, because those edges
# kick the resonator about as hard as the 1 mV kick does.
ONSET = 0.2e-6

# Tighten reltol for this run, because at 1e-4 a node near 1 V may err by some 50 uV, fifty
# times the kick's response at res_drive, and the kick then decayed at tt.
SHARED_OPTIONS = "reltol=1e-4"
KICK_OPTIONS = "reltol=1e-5"


def run_from_kick(corner, code, state):
    """The shared closed-loop run with the transducer switched on late and a tighter reltol."""
    saved, terms = pump_state.stress_vectors(corner)
    text, saves = closed_loop.deck(corner, code, pump_state.handed_over(state), KICK, saved, ONSET)
    if text.count(SHARED_OPTIONS) != 1:
        raise SimulationError(f"closed-loop deck does not hold '{SHARED_OPTIONS}' exactly once")
    text = text.replace(SHARED_OPTIONS, KICK_OPTIONS)
    found = figures(corner.run("loop", text, timeout=3000))
    time, columns = closed_loop.load_run(corner, saves, found)
    ringdown, bare = closed_loop.bare_reference(time, columns)
    report("ringdown_tau_us", ringdown * 1e6)
    drain_source, gate_source = pump_state.worst_stress(columns, terms)
    report("hv_stress_v", max(drain_source, gate_source))
    report("hv_gate_stress_v", gate_source)
    return time, columns, bare


def body(corner):
    code, magnitude, phase = amplifier.trimmed(corner)
    print(f"trim code {code}: |Zt| {magnitude / 1e3:.4g} kOhm at {phase:.4g} deg", flush=True)

    # settle the pump alone, unloaded
    state, _ = pump_state.settle(corner, "pump_alone")
    report("unloaded_vp_v", state["vp"])

    time, columns, bare = run_from_kick(corner, code, state)
    output = columns["v(res_drive)"]
    centres, amplitude, _ = demodulate(time, output, bare)
    rate, tau = log_fit(centres, amplitude, 0.3e-6, closed_loop.LENGTH)

    # A decaying envelope has no growth time constant, so the row stays unmeasured
    if rate > 0:
        report("growth_tau_us", tau * 1e6)
    else:
        print(f"envelope decays with a time constant of {-tau * 1e6:.4g} us", flush=True)
    report("envelope_end_mv", amplitude[-1] * 1e3)

    # judge the tone over the second half, where the oscillation stands above the start-up transient
    late = time >= closed_loop.LENGTH / 2
    tone = strongest_tone(time[late], output[late], 0.99 * 940e6, 1.01 * 940e6)
    offset = (tone - bare) / bare * 1e6
    report("tone_offset_ppm", offset)
    report("oscillates", 1 if rate > 0 and abs(offset) <= 1000 else 0)


if __name__ == "__main__":
    simulate.main(body)
