"""Closed-loop runs with the bare resonator beside the macro"""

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


def held_polarization(vp):
    """VP held by a source through 10 Ohm, which damps C_vp against the package inductance."""
    return f"vhold vp_hold 0 {vp:.6g}\nrhold vp vp_hold 10"


def deck(corner, code, initial, kick, extra_saves, step=STEP, running=True, length=LENGTH):
    """The macro closing the loop through the resonator, with a bare resonator beside."""
    saves = ["v(res_drive)", "v(vp)", "v.xbare.vmotion#branch", "i(vvdda)", "i(vvddp)"] + list(extra_saves)
    saves = list(dict.fromkeys(saves))
    return "\n".join([
        "Apuro closed loop",
        corner.preamble(),
        supplies(corner.vdd, pump_inductance=running),
        trim_pins(code, corner.vdd),
        # A stopped clock is held high: held low with VP held, the first time step at ss_hot
        # collapsed at vssp on the extracted amplifier, and held high it ran
        clock(corner.vdd, running, held_high=True),
        macro(),
        "xresonator res_drive res_sense vp resonator",
        "xbare 0 0 bare_vp resonator",
        f"vbare bare_vp 0 {BARE_VP}",
        initial,
        f".ic v(xresonator.kick)={-kick:.6g} v(xbare.kick)=-1m",
        # abstol sits a thousand times under the kick's 1 pA but above the rounding of the
        # mA supply currents, where 1e-18 A made Newton fail at random clock edges
        ".options method=trap abstol=1e-15 vntol=1e-12 reltol=1e-4",
        ".control",
        "save " + " ".join(saves),
        f"tran {step:.3g} {length:.4g} 0 {step:.3g}",
        "let finish = time[length(time)-1]",
        "echo run_end = $&finish",
        "wrdata loop.txt " + " ".join(saves),
        ".endc",
        ".end",
        "",
    ]), saves


def load_run(corner, saves, found, length=LENGTH):
    """Waveforms of a closed-loop run, failing one that stopped early."""
    end = found.get("run_end")
    if end is None or end < length * (1 - 1e-6):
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


def run(corner, name, code, state, kick, step=STEP, length=LENGTH, stress=True, timeout=3000):
    """Closed loop from a handed-over pump state and a motional kick, the clock running.

    Prints the bare ringdown and, with stress, the hv stress, and returns the
    time, the saved waveforms and the bare resonator's frequency.
    """
    saved, terms = pump_state.stress_vectors(corner) if stress else ([], [])
    text, saves = deck(corner, code, pump_state.handed_over(state), kick, saved, step, length=length)
    found = figures(corner.run(name, text, timeout=timeout))
    time, columns = load_run(corner, saves, found, length)
    ringdown, bare = bare_reference(time, columns)
    report("ringdown_tau_us", ringdown * 1e6)
    if stress:
        drain_source, gate_source = pump_state.worst_stress(columns, terms)
        report("hv_stress_v", max(drain_source, gate_source))
        report("hv_gate_stress_v", gate_source)
    return time, columns, bare


def run_held(corner, name, code, vp, kick, step=STEP):
    """Closed loop from a motional kick with the clock stopped and VP held.

    Prints the bare ringdown, and returns the time, the saved waveforms and
    the bare resonator's frequency.
    """
    text, saves = deck(corner, code, held_polarization(vp), kick, ["v.xresonator.vmotion#branch"], step,
                       running=False)
    found = figures(corner.run(name, text, timeout=3000))
    time, columns = load_run(corner, saves, found)
    ringdown, bare = bare_reference(time, columns)
    report("ringdown_tau_us", ringdown * 1e6)
    return time, columns, bare
