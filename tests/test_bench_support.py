"""Netlist reading, hv stress and log figures of the command benches"""

from pathlib import Path

import numpy as np
import pytest

from bench.netlist import hv_devices, internal_nodes
from bench.pump_state import first_guess, worst_stress
from bench.simulate import SimulationError, figures, need

CASE = (Path(__file__).parent / "cases" / "pump_cells.spice").read_text()


def test_internal_nodes_and_ports():
    ports, nodes = internal_nodes(CASE, "pump")
    assert ports == ["vddp", "vssp", "clk", "iload", "vp", "vssa"]
    assert nodes == ["clkb", "f1a", "f1b", "n1", "s1"]


def test_hv_devices_with_continuation_lines():
    devices = hv_devices(CASE, "pump")
    assert [device[0] for device in devices] == ["XM1a", "XM1c", "XM7"]
    assert devices[-1] == ("XM7", "vp", "n1", "s1")


def test_missing_cell_fails():
    with pytest.raises(SimulationError):
        internal_nodes(CASE, "detector")


def test_worst_stress_in_both_orders():
    columns = {"d": np.array([3.0, 1.0]), "g": np.array([0.5, 2.5]), "s": np.array([0.0, 0.0])}
    low = ("XA", "g", "d", "s")
    high = ("XB", "d", "g", "s")
    assert worst_stress(columns, [low, high]) == (3.0, 3.0)
    assert worst_stress(columns, [high, low]) == (3.0, 3.0)
    columns["d"] = np.array([-3.2, 0.0])
    assert worst_stress(columns, [high]) == (3.2, 2.5)


def test_first_guess_levels():
    guess = first_guess(["n1", "n3", "f1a", "f1b", "s1"], 1.0)
    assert guess["xpump.n1"] == pytest.approx(1.87)
    assert guess["xpump.f1a"] == pytest.approx(1.0)
    assert guess["xpump.f1b"] == pytest.approx(1.87)
    assert guess["vp"] == pytest.approx(1.0 + 3 * 0.87)
    assert "xpump.s1" not in guess


def test_figures_and_missing_ones():
    found = figures("ringdown_tau_us = 2.03\nnoise line\nzmag_0 = 6.5e5\nbad = x\n")
    assert found == {"ringdown_tau_us": 2.03, "zmag_0": 6.5e5}
    assert need(found, "zmag_0") == [6.5e5]
    with pytest.raises(SimulationError):
        need(found, "zphase_0")


def test_pad_adds_to_c0_on_both_pins():
    from bench.amplifier import C0, loads
    plain = loads().splitlines()
    padded = loads(pad=50e-15).splitlines()
    assert plain[0] == f"csense res_sense 0 {C0:.6g}"
    assert padded[0] == f"csense res_sense 0 {C0 + 50e-15:.6g}"
    assert padded[1] == f"cdrive res_drive 0 {C0 + 50e-15:.6g}"
    assert padded[2:] == plain[2:]
