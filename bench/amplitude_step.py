#!/usr/bin/env python3
"""Amplitude step of the fast loop"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from bench import amplifier, pump_state, simulate
from bench.netlist import internal_nodes
from bench.simulate import figures, need, report
from bench.sources import clock, supplies
from measure.equilibrium import equilibrium_polarization
from measure.step import clock_mean, overshoot_pct, settling_time, window_mean

FREQUENCY = 940e6
CLOCK_PERIOD = 10e-9
DESIGN_VPP = 0.5
FIND_LENGTH = 1.0e-6
STEP_AT = 0.3e-6
LENGTH = 1.5e-6
STEP = 1.03
WINDOW = 0.2e-6


def deck(corner, gain, source_resistance, level, initial, length, step_at):
    """Bias, detector and pump closing the fast loop through a source whose amplitude is gain V(vp)."""
    if step_at is None:
        envelope = "venvelope envelope 0 1"
    else:
        envelope = f"venvelope envelope 0 pwl(0 1 {step_at:.6g} 1 {step_at + 5e-9:.6g} {STEP})"
    nodes = state_nodes(corner)
    return "\n".join([
        "Apuro amplitude step",
        corner.preamble(),
        supplies(corner.vdd),
        clock(corner.vdd),
        "xbias vdda vssa ibias_tia ibias_det vref bias",
        "xdetector vdda vssa res_drive vref ibias_det iload_detector detector",
        "vsense iload_detector iload 0",
        "xpump vddp vssp clk iload vp vssa pump",
        "* the amplifier's bias input diode, the exact device of its cell, loads ibias_tia",
        "xmirror ibias_tia ibias_tia vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
        "* amplifier output as a source behind its output resistance, its amplitude following vp",
        envelope,
        f"bsource drive_source 0 v = {level:.6g} + {gain:.6g}*v(envelope)*v(vp)*sin(2*pi*{FREQUENCY:.6g}*time)",
        f"rsource drive_source res_drive {source_resistance:.6g}",
        "cdrive res_drive 0 13.35f",
        initial,
        ".options method=gear reltol=1e-4",
        ".control",
        "save v(vp) i(vsense) " + " ".join(f"v({node})" for node in nodes),
        f"tran 20p {length:.6g} 0 25p",
        "let finish = time[length(time)-1]",
        "echo run_end = $&finish",
        *[f"let final_{k} = v({node})[length(time)-1]" for k, node in enumerate(nodes)],
        *[f"echo final_{k} = $&final_{k}" for k in range(len(nodes))],
        "wrdata step.txt v(vp) i(vsense)",
        ".endc",
        ".end",
        "",
    ])


def state_nodes(corner):
    """Internal nodes of the detector and the pump, as bench vectors."""
    text = corner.netlist.read_text()
    nodes = []
    for cell, prefix in (("detector", "xdetector"), ("pump", "xpump")):
        _, internal = internal_nodes(text, cell)
        nodes += [f"{prefix}.{node}" for node in internal]
    return nodes


def initial_line(state, vp):
    """An .ic line from a state of bench vectors, with vp set apart."""
    entries = [f"v({node})={value:.6g}" for node, value in state.items() if node != "vp"]
    return ".ic " + " ".join(entries + [f"v(vp)={vp:.6g}"])


def run(corner, name, gain, output, level, initial, length, step_at=None):
    """One run of the reduced loop: its waveforms and the state at its end."""
    text = deck(corner, gain, output.real, level, initial, length, step_at)
    found = figures(corner.run(name, text))
    if found.get("run_end", 0) < length * (1 - 1e-6):
        raise simulate.SimulationError(f"{name} run stopped early")
    nodes = state_nodes(corner)
    values = need(found, *[f"final_{k}" for k in range(len(nodes))])
    time, (vp, load) = corner.data("step.txt", 2)
    return time, vp, load, dict(zip(nodes, values))


def body(corner):
    code, magnitude, phase = amplifier.trimmed(corner)
    output, level = amplifier.output_impedance(corner, code)
    vp_eq = equilibrium_polarization(magnitude)
    report("vp_eq_v", vp_eq)
    report("source_resistance_ohm", output.real)

    # settle the pump at VP_eq and at the load it delivers there
    _, delivered = pump_state.settle(corner, "pump_delivered", held_vp=vp_eq, length=2e-6)
    state, _ = pump_state.settle(corner, "pump_loaded", held_vp=vp_eq, load=max(delivered, 0.0), length=1e-6)
    state = {node: value for node, value in state.items() if node.startswith("xpump.")}
    report("delivered_ua", delivered * 1e6)

    # find the amplitude the loop holds with the design gain
    design_gain = DESIGN_VPP / 2 / vp_eq
    time, vp, _, found_state = run(corner, "find", design_gain, output, level,
                                   initial_line(state, vp_eq), FIND_LENGTH)
    ends, vp_mean = clock_mean(time, vp, CLOCK_PERIOD)
    vp_found = window_mean(ends, vp_mean, FIND_LENGTH - WINDOW, FIND_LENGTH)
    amplitude = 2 * design_gain * vp_found
    report("amplitude_vpp", amplitude)

    # rescale the gain so that this amplitude falls at VP_eq, then step it by 3%
    gain = amplitude / 2 / vp_eq
    time, vp, load, _ = run(corner, "step", gain, output, level,
                            initial_line(found_state, vp_eq), LENGTH, STEP_AT)

    # measure the response on the clock-period mean of VP and Iload
    ends, vp_mean = clock_mean(time, vp, CLOCK_PERIOD)
    late = time >= LENGTH - WINDOW
    report("vp_ripple_mv", 1e3 * (np.max(vp[late]) - np.min(vp[late])))
    load_ends, load_mean = clock_mean(time, load, CLOCK_PERIOD)
    response = load_ends >= STEP_AT
    report("iload_before_ua", 1e6 * window_mean(load_ends, load_mean, STEP_AT - WINDOW, STEP_AT))
    report("iload_min_ua", 1e6 * np.min(load_mean[response]))
    report("iload_max_ua", 1e6 * np.max(load_mean[response]))

    before, final, overshoot = overshoot_pct(ends, vp_mean, STEP_AT, WINDOW)
    report("vp_before_v", before)
    report("vp_step_mv", 1e3 * (final - before))
    report("overshoot_pct", overshoot)
    report("settle_us", 1e6 * settling_time(ends, vp_mean, STEP_AT, WINDOW))


if __name__ == "__main__":
    simulate.main(body)
