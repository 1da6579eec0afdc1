#!/usr/bin/env python3
"""Closed loop from the motional kick"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import amplifier, closed_loop, pump_state, simulate
from bench.simulate import report
from measure.envelope import demodulate, log_fit
from measure.spectrum import strongest_tone

KICK = 1e-3
PUMP_SETTLE = 4e-6


def body(corner):
    code, magnitude, phase = amplifier.trimmed(corner)
    print(f"trim code {code}: |Zt| {magnitude / 1e3:.4g} kOhm at {phase:.4g} deg", flush=True)

    # settle the pump alone, unloaded
    state, _ = pump_state.settle(corner, "pump_alone", length=PUMP_SETTLE)
    report("unloaded_vp_v", state["vp"])

    # Hold VP at the unloaded output with the clock stopped, because the kick's response is near
    # 1 uV at res_drive while each clock edge moves the supplies and VP by some 10 mV, and at
    # reltol 1e-4 the solver's error at those edges outweighed the kick. Held, the growth equals
    # that of a run at reltol 1e-5 with the clock running, at a quarter of the cost.
    time, columns, bare = closed_loop.run_held(corner, "loop", code, state["vp"], KICK)
    output = columns["v(res_drive)"]
    centres, amplitude, _ = demodulate(time, output, bare)

    # keep the envelope and VP for the start-up plot
    polarization = np.interp(centres, time, columns["v(vp)"])
    np.savetxt(corner.folder / "start.csv", np.column_stack([centres, amplitude, polarization]),
               fmt="%.6e", delimiter=",", header="time_s,envelope_v,vp_v", comments="")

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
