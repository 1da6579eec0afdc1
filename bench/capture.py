#!/usr/bin/env python3
"""Capture to equilibrium, transistors beside the envelope model"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from bench import amplifier, closed_loop, pump_state, simulate
from bench import model as envelope
from bench.simulate import report
from measure.capture import compare, window_mean
from measure.envelope import demodulate
from measure.model_fit import settled_state, settling_time
from measure.waveform import MeasureError

QUALITY = 6000
PUMP_SETTLE = 4e-6

# The capture starts at 5% of the settled drive. From the 1 mV kick the drive is near 1 uV,
# where the solver's error at each clock edge outweighs it (the loop bench holds VP for that
# reason), and the small-signal growth up to 5% is the loop bench's own figure.
START = 0.05
MARGIN = 1.5e-6
ROW_STEP = 50e-9
WINDOW = 200e-9


def body(corner):
    code, magnitude, phase = amplifier.trimmed(corner)
    print(f"trim code {code}: |Zt| {magnitude / 1e3:.4g} kOhm at {phase:.4g} deg", flush=True)

    # fit the model at this corner and find its settled point
    parameters = envelope.fitted_parameters(corner)
    settled = settled_state(parameters)
    report("model_settled_vpp", settled["amplitude"])
    report("model_settled_vp_v", settled["vp"])

    # settle the pump alone, unloaded
    state, _ = pump_state.settle(corner, "pump_alone", length=PUMP_SETTLE)
    report("unloaded_vp_v", state["vp"])

    # Size one kick for both from the small-signal drive at the unloaded VP, where the motional
    # current i gives a drive of Zt0 eta i and the motional capacitor holds Q Rm0 i.
    eta = state["vp"] / closed_loop.BARE_VP
    current = START * settled["amplitude"] / 2 / (parameters["zt0"] * eta)
    kick = QUALITY * parameters["rm0"] * current
    report("kick_v", kick)

    # run the model first, so the transistors run until its amplitude and VP have settled
    model_time, states = envelope.kick(corner, parameters, "model_capture", voltage=kick)
    model_settling = settling_time(model_time, states["amplitude"])
    report("model_settling_us", model_settling * 1e6)
    model_vp_settling = settling_time(model_time, states["vp"])
    report("model_vp_settling_us", model_vp_settling * 1e6)
    length = np.ceil((max(model_settling, model_vp_settling) + MARGIN) / 1e-6) * 1e-6
    print(f"transistor capture over {length * 1e6:.0f} us", flush=True)

    time, columns, bare = closed_loop.run(corner, "capture", code, state, kick, length=length, stress=False,
                                          timeout=6 * 3600)
    centres, amplitude, _ = demodulate(time, columns["v(res_drive)"], bare, window=WINDOW)

    # The last demodulation window may end up to half a hop past the record
    inside = centres + WINDOW / 2 <= time[-1]
    centres, drive = centres[inside], 2 * amplitude[inside]
    vp = window_mean(time, columns["v(vp)"], centres, WINDOW)

    # compare over the same time
    model_drive = np.interp(centres, model_time, states["amplitude"])
    model_vp = np.interp(centres, model_time, states["vp"])
    for name, value in compare(centres, drive, vp, model_drive, model_vp).items():
        report(name, value)
    for name, series in (("settling_us", drive), ("vp_settling_us", vp)):
        try:
            report(name, settling_time(centres, series) * 1e6)
        except MeasureError as error:
            print(f"no transistor {name}: {error}", flush=True)

    # rows every 50 ns for the plots
    rows = np.arange(centres[0], centres[-1], ROW_STEP)
    table = np.column_stack([rows, np.interp(rows, centres, drive), np.interp(rows, centres, vp),
                             np.interp(rows, model_time, states["amplitude"]),
                             np.interp(rows, model_time, states["vp"])])
    np.savetxt(corner.folder / "capture.txt", table, fmt="%.6e",
               header="time_s transistor_vpp transistor_vp_v model_vpp model_vp_v")
    print(f"wrote {corner.folder / 'capture.txt'}", flush=True)


if __name__ == "__main__":
    simulate.main(body)
