#!/usr/bin/env python3
"""Settled state handed to the transistors"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from bench import closed_loop, pump_state, simulate
from bench import model as envelope
from bench.simulate import report
from measure.envelope import demodulate, envelope_change_pct, offset_ppm, tone_frequency
from measure.model_fit import settled_state
from measure.spectrum import thd_dbc
from measure.waveform import ripple_pp

QUALITY = 6000
CLOCK_PERIOD = 10e-9


def body(corner):
    # settled point of the model fitted at this corner
    parameters, context = envelope.static_fit(corner)
    settled = settled_state(parameters)
    report("model_amplitude_vpp", settled["amplitude"])
    report("model_vp_v", settled["vp"])
    report("model_load_ua", settled["load"])

    # pump state at that VP and load
    state, _ = pump_state.settle(corner, "pump_loaded", held_vp=settled["vp"], load=settled["load"] * 1e-6,
                                 length=1e-6, initial=context["pump"])
    state["vp"] = settled["vp"]

    # motional capacitor voltage for the settled drive amplitude
    eta = settled["vp"] / closed_loop.BARE_VP
    kick = eta * (settled["amplitude"] / 2) * QUALITY
    time, columns, bare = closed_loop.run(corner, "handoff", context["code"], state, kick)
    output = columns["v(res_drive)"]
    centres, amplitude, _ = demodulate(time, output, bare)
    start = amplitude[np.argmin(np.abs(centres - 0.2e-6))]
    report("envelope_start_vpp", 2 * start)
    report("envelope_end_vpp", 2 * amplitude[-1])

    # largest deviation of any window from the handed-over amplitude, not from the first
    # window, which the loop has already moved
    report("envelope_change_pct", envelope_change_pct(amplitude, settled["amplitude"] / 2))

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
