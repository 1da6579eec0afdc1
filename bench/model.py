#!/usr/bin/env python3
"""Envelope model fitted at the corner"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from bench import amplifier, equilibrium, pump_state, simulate
from bench.simulate import SimulationError, figures, need, report
from bench.sources import clock, supplies
from bench.tia_ac import drive_gain
from measure.equilibrium import equilibrium_polarization, steepness, zero_crossing
from measure.model_fit import (capacitance, half_gain_amplitude, load_curve, phase_margin, pump_line,
                               settled_state, settling_time, sink_compliance, step_poles)
from measure.waveform import MeasureError
from measure.step import overshoot_pct

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/envelope.osdi"

SMALL_VPP, LARGE_VPP = 0.06, 0.6
PUMP_RISE = 1.0
STEP = 0.03
STEP_DWELL = 200e-9
REST_FREQUENCY = 100e3

# resonator bench model at 2.5 V, and the kick across its motional capacitor
RM0, LM0, CM0 = 196.5e3, 0.1996, 0.1436e-18
KICK = 1e-3
CARRIER = 940e6

KICK_LENGTH = 100e-6
FROZEN_LENGTH = 3e-6
FROZEN_STEP = 1e-6
STATES = ["motion", "amplitude", "vp", "held", "stage", "load"]


def amplifier_parameters(corner):
    """Trim code, small-signal |Zt| and the compression's half-gain amplitude."""
    code, magnitude, phase = amplifier.trimmed(corner)
    print(f"trim code {code}: |Zt| {magnitude / 1e3:.4g} kOhm at {phase:.4g} deg", flush=True)
    small = drive_gain(corner, code, SMALL_VPP / 2 / magnitude, "small")
    large = drive_gain(corner, code, LARGE_VPP / 2 / magnitude, "large")
    half = half_gain_amplitude(small, large, SMALL_VPP, LARGE_VPP)
    report("zt0_kohm", magnitude / 1e3)
    report("zt_half_vpp", half)
    return code, magnitude, half


def pump_parameters(corner, vp_eq):
    """Pump line from two held VP, and its state at VP_eq."""
    state, low = pump_state.settle_held(corner, "pump_low", vp_eq)
    _, high = pump_state.settle_held(corner, "pump_high", vp_eq + PUMP_RISE)
    unloaded, resistance = pump_line(vp_eq, low, vp_eq + PUMP_RISE, high)
    report("vp_unloaded_v", unloaded)
    report("r_out_kohm", resistance / 1e3)
    return state, unloaded, resistance


def rest_deck(corner, vp_eq, load):
    """Pump with its clock held: sink against VP with and without load, and the admittance at VP_eq."""
    steps = max(int(round(vp_eq / 0.05)), 2)
    return "\n".join([
        "Apuro pump at rest",
        corner.preamble(),
        supplies(corner.vdd),
        clock(corner.vdd, running=False),
        "xpump vddp vssp clk iload vp vssa pump",
        f"iload 0 iload {load:.6g}",
        f"vhold vp 0 dc {vp_eq:.6g} ac 1",
        ".control",
        f"dc vhold 0.05 {0.05 * steps:.6g} 0.05",
        "wrdata loaded.txt i(vhold)",
        "alter iload dc=0",
        f"dc vhold 0.05 {0.05 * steps:.6g} 0.05",
        "wrdata unloaded.txt i(vhold)",
        f"alter iload dc={load:.6g}",
        f"ac lin 1 {REST_FREQUENCY:g} {REST_FREQUENCY:g}",
        "let yreal = real(-i(vhold))",
        "let yimag = imag(-i(vhold))",
        "echo yreal = $&yreal",
        "echo yimag = $&yimag",
        ".endc",
        ".end",
        "",
    ])


def sink_parameters(corner, vp_eq, load):
    """C_vp, the sink's ratio to iload at VP_eq and its compliance below."""
    found = figures(corner.run("pump_rest", rest_deck(corner, vp_eq, load)))
    real, imag = need(found, "yreal", "yimag")
    vp, loaded = corner.data("loaded.txt", 1)
    _, unloaded = corner.data("unloaded.txt", 1)
    # the sink draws current out of vhold, which ngspice counts negative
    sink = unloaded[0] - loaded[0]
    full = float(np.interp(vp_eq, vp, sink))
    knee, soft = sink_compliance(vp, sink, full)
    c_vp = capacitance(complex(real, imag), REST_FREQUENCY)
    report("c_vp_pf", c_vp * 1e12)
    report("sink_gain", full / load)
    report("sink_knee_v", knee)
    return c_vp, full / load, knee, soft


def detector_static(corner, vp_eq, output, level, initial):
    """Load current against amplitude on the equilibrium staircase, with the crossing it gives."""
    text = equilibrium.deck(corner, vp_eq, output.real, level, initial)
    found = figures(corner.run("staircase", text))
    if found.get("run_end", 0) < len(equilibrium.SOURCE_VPP) * equilibrium.DWELL * (1 - 1e-6):
        raise SimulationError("staircase run stopped early")
    time, (drive, held, load) = corner.data("steps.txt", 3)
    amplitude, net, load_current = equilibrium.step_values(time, drive, held, load)
    crossing = zero_crossing(amplitude, net)
    ceiling, middle, width = load_curve(amplitude, load_current * 1e6)
    report("staircase_amplitude_vpp", crossing)
    report("staircase_steepness", steepness(amplitude, load_current, crossing))
    report("load_max_ua", ceiling)
    report("load_mid_vpp", middle)
    report("load_width_vpp", width)
    return crossing, float(np.interp(crossing, amplitude, load_current)), ceiling, middle, width


def detector_dynamics(corner, vp_eq, output, level, initial, amplitude):
    """Attack, decay and chain poles from a 3% amplitude step up and back down."""
    low, high = amplitude / 2, amplitude * (1 + STEP) / 2
    up, down, end = STEP_DWELL, 2 * STEP_DWELL, 3 * STEP_DWELL
    envelope = " ".join([
        "0 0", f"5n {low:.5g}", f"{up:.6g} {low:.5g}", f"{up + 1e-9:.6g} {high:.5g}",
        f"{down:.6g} {high:.5g}", f"{down + 1e-9:.6g} {low:.5g}", f"{end:.6g} {low:.5g}",
    ])
    text = equilibrium.deck(corner, vp_eq, output.real, level, initial, envelope, end)
    found = figures(corner.run("detector_steps", text))
    if found.get("run_end", 0) < end * (1 - 1e-6):
        raise SimulationError("detector step run stopped early")
    time, (_, _, load) = corner.data("steps.txt", 3)
    rising = time < down
    attack, chain = step_poles(time[rising], load[rising], up)
    falling = time >= up + 0.9 * STEP_DWELL
    decay, _ = step_poles(time[falling], load[falling], down, chain_tau=chain)
    report("tau_attack_ns", attack * 1e9)
    report("tau_decay_ns", decay * 1e9)
    report("tau_chain_ns", chain * 1e9)
    return attack, decay, chain


def static_fit(corner):
    """Parameters of the settled point from block runs at this corner.

    Returns them with what the dynamic fits and the handoff reuse: the trim
    code, VP_eq, the amplifier's output, the pump's state and the crossing.
    """
    code, magnitude, half = amplifier_parameters(corner)
    output, level = amplifier.output_impedance(corner, code)
    vp_eq = equilibrium_polarization(magnitude)
    report("vp_eq_v", vp_eq)
    state, unloaded, resistance = pump_parameters(corner, vp_eq)
    state.pop("vp")
    initial = ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items())
    crossing, load, ceiling, middle, width = detector_static(corner, vp_eq, output, level, initial)
    c_vp, gain, knee, soft = sink_parameters(corner, vp_eq, max(load, 1e-6))
    parameters = {
        "rm0": RM0, "lm0": LM0, "zt0": magnitude, "zt_half": half,
        "load_max": ceiling, "load_mid": middle, "load_width": width,
        "vp_unloaded": unloaded, "r_out": resistance, "c_vp": c_vp,
        "sink_gain": gain, "sink_knee": knee, "sink_soft": soft,
    }
    context = {"code": code, "vp_eq": vp_eq, "output": output, "level": level, "initial": initial,
               "pump": state, "crossing": crossing}
    return parameters, context


def fitted_parameters(corner):
    """Every model parameter from block runs at this corner."""
    parameters, context = static_fit(corner)
    attack, decay, chain = detector_dynamics(corner, context["vp_eq"], context["output"], context["level"],
                                             context["initial"], context["crossing"])
    parameters.update(tau_attack=attack, tau_decay=decay, tau_stage=chain, tau_load=chain)
    return parameters


def model_deck(parameters, control, initial="", nodeset=""):
    """One run of the envelope model."""
    if not MODEL.is_file():
        raise SimulationError(f"{MODEL} is missing; run make model")
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return "\n".join([
        "Apuro envelope model",
        f".model envelope_model envelope {values}",
        "nenvelope motion amplitude vp held stage load load_in envelope_model",
        "vbreak load_in load dc 0 ac 1",
        initial,
        nodeset,
        ".control",
        f"pre_osdi {MODEL}",
        control,
        ".endc",
        ".end",
        "",
    ])


def kick(corner, parameters, name, voltage=KICK, length=KICK_LENGTH):
    """Model run from a kick on the motional capacitor with VP unloaded: time and every state."""
    current = 2 * np.pi * CARRIER * CM0 * voltage
    initial = (f".ic v(motion)={np.log(current):.8g} v(vp)={parameters['vp_unloaded']:.8g} "
               "v(held)=0 v(stage)=0 v(load)=0 v(amplitude)=0")
    control = "\n".join([
        f"tran 10n {length:.6g} uic",
        f"wrdata {name}.txt " + " ".join(f"v({state})" for state in STATES),
    ])
    corner.run(name, model_deck(parameters, control, initial))
    time, columns = corner.data(f"{name}.txt", len(STATES))
    return time, dict(zip(STATES, columns))


def settled_nodeset(state):
    """Nodeset at the settled point from the model's equations."""
    values = {"motion": state["motion"], "amplitude": state["amplitude"], "vp": state["vp"],
              "held": state["amplitude"], "stage": state["load"], "load": state["load"],
              "load_in": state["load"]}
    return ".nodeset " + " ".join(f"v({node})={value:.8g}" for node, value in values.items())


def loop_margin(corner, parameters, state):
    """Phase margin and crossover of the amplitude loop, linearised at the settled state."""
    control = "\n".join([
        "op",
        "ac dec 100 100 1g",
        "let loop = -v(load)/v(load_in)",
        "wrdata loop.txt real(loop) imag(loop)",
    ])
    corner.run("margin", model_deck(parameters, control, nodeset=settled_nodeset(state)))
    frequency, (real, imag) = corner.data("loop.txt", 2)
    return phase_margin(frequency, real + 1j * imag)


def frozen_step(corner, parameters, state):
    """VP's overshoot after a 3% gain step with the envelope held at the settled state."""
    frozen = dict(parameters, frozen=1, motion_hold=state["motion"], gain_step=STEP,
                  step_time=FROZEN_STEP)
    control = "\n".join([
        f"tran 1n {FROZEN_LENGTH:.6g}",
        "wrdata frozen.txt v(vp)",
    ])
    corner.run("frozen", model_deck(frozen, control, nodeset=settled_nodeset(state)))
    time, (vp,) = corner.data("frozen.txt", 1)
    return overshoot_pct(time, vp, FROZEN_STEP, 0.2e-6)[2]


def body(corner):
    parameters = fitted_parameters(corner)

    # settled point and the loop linearised there
    state = settled_state(parameters)
    report("amplitude_vpp", state["amplitude"])
    report("vp_v", state["vp"])
    report("load_ua", state["load"])
    margin, crossover = loop_margin(corner, parameters, state)
    report("phase_margin_deg", margin)
    report("crossover_khz", crossover / 1e3)
    report("step_overshoot_pct", frozen_step(corner, parameters, state))

    # Kick at Q 6000. An amplitude still moving at the end leaves settling unmeasured, and so failed.
    time, states = kick(corner, parameters, "kick")
    settled = states["amplitude"][-1]
    report("kick_final_vpp", settled)
    try:
        report("settling_us", settling_time(time, states["amplitude"]) * 1e6)
    except MeasureError as error:
        print(f"no settling time: {error}", flush=True)

    # Q 3000: the motional resistance doubles. A run still moving at its end gives no shift.
    half_q = dict(parameters, rm0=2 * RM0)
    lower_time, lower = kick(corner, half_q, "kick_q3000")
    try:
        settling_time(lower_time, lower["amplitude"])
    except MeasureError as error:
        print(f"no Q 3000 shift: {error}", flush=True)
    else:
        report("q_shift_pct", 100 * abs(lower["amplitude"][-1] / settled - 1))


if __name__ == "__main__":
    simulate.main(body)
