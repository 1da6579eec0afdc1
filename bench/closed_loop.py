"""Closed-loop runs with the bare resonator beside the macro"""

import math

import numpy as np

from bench import pump_state
from bench.simulate import SimulationError, figures, report
from bench.sources import clock, macro, supplies, trim_pins
from measure.envelope import demodulate, log_fit, tone_frequency

LENGTH = 2e-6
STEP = 10e-12
RINGDOWN = 2.03e-6
NOMINAL = 940.1e6
BARE_VP = 2.5


def transducer(onset):
    """The resonator's polarization: vp itself, or vp switched on over a raised cosine."""
    if onset is None:
        return "xresonator res_drive res_sense vp resonator"
    return "\n".join([
        "xresonator res_drive res_sense resonator_vp resonator",
        f"bonset resonator_vp 0 v = v(vp) * (time < {onset:.6g} ? 0.5 - 0.5 * cos({math.pi:.15g} * time / {onset:.6g}) : 1)",
    ])


def deck(corner, code, initial, kick, extra_saves, onset=None):
    """The macro closing the loop through the resonator, with a bare resonator beside."""
    saves = ["v(res_drive)", "v(vp)", "v.xbare.vmotion#branch", "i(vvdda)", "i(vvddp)"] + list(extra_saves)
    saves = list(dict.fromkeys(saves))
    return "\n".join([
        "Apuro closed loop",
        corner.preamble(),
        supplies(corner.vdd),
        trim_pins(code, corner.vdd),
        clock(corner.vdd),
        macro(),
        transducer(onset),
        "xbare 0 0 bare_vp resonator",
        f"vbare bare_vp 0 {BARE_VP}",
        initial,
        f".ic v(xresonator.kick)={-kick:.6g} v(xbare.kick)=-1m",
        # abstol sits a thousand times under the kick's 1 pA but above the rounding of the
        # mA supply currents, where 1e-18 A made Newton fail at random clock edges
        ".options method=trap abstol=1e-15 vntol=1e-12 reltol=1e-4",
        ".control",
        "save " + " ".join(saves),
        f"tran {STEP:.3g} {LENGTH:.3g} 0 {STEP:.3g}",
        "let finish = time[length(time)-1]",
        "echo run_end = $&finish",
        "wrdata loop.txt " + " ".join(saves),
        ".endc",
        ".end",
        "",
    ]), saves


def load_run(corner, saves, found):
    """Waveforms of a closed-loop run, failing one that stopped early."""
    end = found.get("run_end")
    if end is None or end < LENGTH * (1 - 1e-6):
        raise SimulationError(f"run stopped early at {end}")
    time, columns = corner.data("loop.txt", len(saves))
    return time, dict(zip(saves, columns))


def bare_reference(time, columns):
    """Ringdown time constant and frequency of the bare resonator."""
    current = columns["v.xbare.vmotion#branch"]
    frequency = tone_frequency(time, current, NOMINAL, start=0.2e-6, stop=LENGTH - 0.1e-6)
    centres, amplitude, _ = demodulate(time, current, frequency)
    _, tau = log_fit(centres, amplitude, 0.3e-6, LENGTH)
    ringdown = -tau
    if abs(ringdown / RINGDOWN - 1) > 0.03:
        raise SimulationError(f"bare ringdown {ringdown * 1e6:.4g} us is more than 3% from 2.03 us")
    return ringdown, frequency


def supply_power(time, columns, vdd, start):
    """Mean power from vdda and vddp after start (W)."""
    chosen = time >= start
    current = -(columns["i(vvdda)"] + columns["i(vvddp)"])
    return vdd * np.trapezoid(current[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0])


def run(corner, name, code, state, kick):
    """Closed loop from a handed-over pump state and a motional kick.

    Prints the bare ringdown and the hv stress, and returns the time, the
    saved waveforms and the bare resonator's frequency.
    """
    saved, terms = pump_state.stress_vectors(corner)
    text, saves = deck(corner, code, pump_state.handed_over(state), kick, saved)
    found = figures(corner.run(name, text, timeout=3000))
    time, columns = load_run(corner, saves, found)
    ringdown, bare = bare_reference(time, columns)
    report("ringdown_tau_us", ringdown * 1e6)
    drain_source, gate_source = pump_state.worst_stress(columns, terms)
    report("hv_stress_v", max(drain_source, gate_source))
    report("hv_gate_stress_v", gate_source)
    return time, columns, bare
