#!/usr/bin/env python3
"""Settled state handed to the transistors"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from bench import amplifier, closed_loop, pump_state, simulate
from bench.simulate import report
from measure.envelope import demodulate, envelope_change_pct, offset_ppm, tone_frequency
from measure.equilibrium import equilibrium_polarization
from measure.spectrum import thd_dbc
from measure.waveform import ripple_pp

# The detector's design threshold sets the settled amplitude until the
# envelope model gives the state.
SETTLED_VPP = 0.5
QUALITY = 6000
CLOCK_PERIOD = 10e-9


def body(corner):
    code, magnitude, phase = amplifier.trimmed(corner)
    vp_eq = equilibrium_polarization(magnitude)
    report("vp_eq_v", vp_eq)

    # pump state at the settled load
    _, delivered = pump_state.settle(corner, "pump_delivered", held_vp=vp_eq, length=2e-6)
    state, _ = pump_state.settle(corner, "pump_loaded", held_vp=vp_eq, load=max(delivered, 0.0), length=1e-6)
    state["vp"] = vp_eq
    report("settled_load_ua", delivered * 1e6)

    # motional capacitor voltage for the settled drive amplitude
    eta = vp_eq / 2.5
    kick = eta * (SETTLED_VPP / 2) * QUALITY
    time, columns, bare = closed_loop.run(corner, "handoff", code, state, kick)
    output = columns["v(res_drive)"]
    centres, amplitude, _ = demodulate(time, output, bare)
    start = amplitude[np.argmin(np.abs(centres - 0.2e-6))]
    report("envelope_start_vpp", 2 * start)
    report("envelope_end_vpp", 2 * amplitude[-1])

    # The handoff row judges the envelope model's state, so the change from
    # the design-equation state is printed under its own name. It is the
    # largest deviation of any window from the handed-over amplitude, not
    # from the first window, which the loop has already pulled halfway.
    report("envelope_change_design_pct", envelope_change_pct(amplitude, SETTLED_VPP / 2))

    frequency = tone_frequency(time, output, bare, start=0.2e-6)
    report("frequency_offset_ppm", offset_ppm(frequency, bare))
    report("power_mw", 1e3 * closed_loop.supply_power(time, columns, corner.vdd, 1e-6))
    late = time >= closed_loop.LENGTH - 0.5e-6
    report("thd_dbc", thd_dbc(time[late], output[late], frequency))

    # VP's whole swing late in the run, and its ripple at the clock about its moving level
    vp = columns["v(vp)"]
    report("vp_swing_mv", 1e3 * (np.max(vp[late]) - np.min(vp[late])))
    report("vp_ripple_mv", 1e3 * ripple_pp(time, vp, CLOCK_PERIOD, closed_loop.LENGTH - 0.5e-6))


if __name__ == "__main__":
    simulate.main(body)
