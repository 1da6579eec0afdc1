"""Pump settled alone, its node voltages and hv stress"""

import re

import numpy as np

from bench.netlist import hv_devices, internal_nodes
from bench.simulate import SimulationError, figures, need
from bench.sources import clock, supplies
from measure.step import drift_settled

STAGE = re.compile(r"^n(\d+)$")
FLYING = re.compile(r"^f(\d+)([ab])$")
PORTS_ON_BENCH = {"vddp": "vddp", "vssp": "vssp", "clk": "clk", "iload": "iload", "vp": "vp", "vssa": "vssa"}
HELD_PIECE = 1e-6
HELD_LONGEST = 2e-6
DRIFT_GAP = 300e-9


def pump_nodes(corner):
    ports, nodes = internal_nodes(corner.netlist.read_text(), "pump")
    if ports != list(PORTS_ON_BENCH):
        raise SimulationError(f"pump ports are {ports}, expected {list(PORTS_ON_BENCH)}")
    return nodes


def first_guess(nodes, vdd, gain=0.87):
    """Unloaded Dickson levels: stage k output at vdd (1 + gain k), its flying nodes a step apart."""
    guess = {}
    stages = [int(match.group(1)) for node in nodes if (match := STAGE.match(node))]
    for node in nodes:
        stage = STAGE.match(node)
        flying = FLYING.match(node)
        if stage:
            guess[f"xpump.{node}"] = vdd * (1 + gain * int(stage.group(1)))
        elif flying:
            level = int(flying.group(1)) - (1 if flying.group(2) == "a" else 0)
            guess[f"xpump.{node}"] = vdd * (1 + gain * level)
    if stages:
        guess["vp"] = vdd * (1 + gain * max(stages))
    return guess


def settle(corner, name, held_vp=None, load=0.0, length=8e-6, initial=None):
    """Run the pump alone and return its node voltages at the end of a clock period.

    held_vp holds vp with an ideal source and also returns the net current it takes.
    """
    state, held, _ = run_alone(corner, name, held_vp, load, length, initial)
    return state, held


def settle_held(corner, name, held_vp, load=0.0, initial=None):
    """Pump with vp held, run in 1 us pieces until its net current stops drifting.

    Returns the node voltages and the net current, as settle does. Each piece
    starts from the node voltages at the end of the one before, and the runs
    stop after 2 us in all whether or not the current has settled.
    """
    elapsed = 0.0
    piece = name
    while True:
        state, held, early = run_alone(corner, piece, held_vp, load, HELD_PIECE, initial)
        elapsed += HELD_PIECE
        if drift_settled(early, held):
            return state, held
        print(f"{piece}: net current moved from {early * 1e6:.6g} to {held * 1e6:.6g} uA", flush=True)
        if elapsed >= HELD_LONGEST - 1e-12:
            return state, held
        initial = state
        piece = f"{name}_more"


def run_alone(corner, name, held_vp, load, length, initial):
    """One run of the pump alone: node voltages, and with vp held the mean net current over
    the last 100 ns and over 100 ns ending 300 ns earlier."""
    nodes = pump_nodes(corner)
    if initial is None:
        initial = first_guess(nodes, corner.vdd)
    if held_vp is not None:
        initial = {node: value for node, value in initial.items() if node != "vp"}
    lines = [
        "Apuro pump alone",
        corner.preamble(),
        supplies(corner.vdd),
        clock(corner.vdd),
        "xpump vddp vssp clk iload vp vssa pump",
        f"iload 0 iload {load}",
    ]
    if held_vp is not None:
        lines.append(f"vhold vp 0 {held_vp}")
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()
                                      if node.startswith("xpump.") or node == "vp"))
    period_end = round(length / 10e-9) * 10e-9
    saved = [f"v(xpump.{node})" for node in nodes] + ["v(vp)", "v(iload)"]
    control = [
        f"tran 20p {period_end:.6g} 0 50p",
        *[f"let final_{k} = {vector}[length({vector})-1]" for k, vector in enumerate(saved)],
        *[f"echo final_{k} = $&final_{k}" for k in range(len(saved))],
    ]
    if held_vp is not None:
        window = f"{period_end - 100e-9:.6g}"
        early_end = period_end - DRIFT_GAP
        control += [
            f"meas tran net_current avg i(vhold) from={window} to={period_end:.6g}",
            "echo held_current = $&net_current",
            f"meas tran early_current avg i(vhold) from={early_end - 100e-9:.6g} to={early_end:.6g}",
            "echo held_early = $&early_current",
        ]
    lines += [".options method=gear reltol=1e-3", ".control", *control, ".endc", ".end", ""]
    found = figures(corner.run(name, "\n".join(lines)))
    values = need(found, *[f"final_{k}" for k in range(len(saved))])
    state = {f"xpump.{node}": value for node, value in zip(nodes, values)}
    state["vp"] = values[len(nodes)]
    state["iload"] = values[len(nodes) + 1]
    held, early = need(found, "held_current", "held_early") if held_vp is not None else (None, None)
    return state, held, early


def handed_over(state, prefix="xapuro."):
    """An .ic line placing a settled pump state into the macro."""
    entries = []
    for node, value in state.items():
        target = node if node == "vp" else prefix + node
        entries.append(f"v({target})={value:.6g}")
    return ".ic " + " ".join(entries)


def stress_vectors(corner, prefix="xapuro."):
    """Saved vectors and the expressions of every hv device's |Vgs| and |Vds|."""
    text = corner.netlist.read_text()
    on_bench = dict(PORTS_ON_BENCH, iload=prefix + "iload" if prefix else "iload")
    def node(name):
        if name in on_bench:
            return f"v({on_bench[name]})"
        if name == "0":
            return "0"
        return f"v({prefix}xpump.{name})"
    terms = []
    for instance, drain, gate, source in hv_devices(text, "pump"):
        terms.append((instance, node(drain), node(gate), node(source)))
    if not terms:
        raise SimulationError("no hv device found in the pump")
    saved = sorted({vector for term in terms for vector in term[1:] if vector != "0"})
    return saved, terms


def worst_stress(columns, terms):
    """Largest |Vds| and |Vgs| over a run, from a dict of node waveforms."""
    def value(vector):
        return 0.0 if vector == "0" else columns[vector]
    drain_source = max(np.max(np.abs(value(d) - value(s))) for _, d, _, s in terms)
    gate_source = max(np.max(np.abs(value(g) - value(s))) for _, _, g, s in terms)
    return float(drain_source), float(gate_source)
