"""Tests of the envelope model's parameter fits"""

import numpy as np
import pytest

from measure.model_fit import (capacitance, half_gain_amplitude, load_curve, phase_margin, pump_line,
                               settled_state, settling_time, sink_compliance, step_poles, _hold_chain)
from measure.waveform import MeasureError


# compression
def test_half_gain_amplitude_known():
    half = 1.2
    gain = lambda vpp: 1 / (1 + (vpp / half) ** 2)
    assert half_gain_amplitude(gain(0.06), gain(0.6), 0.06, 0.6) == pytest.approx(half, rel=1e-9)


def test_half_gain_amplitude_no_compression():
    assert half_gain_amplitude(1.0, 1.0, 0.06, 0.6) == float("inf")


def test_half_gain_amplitude_garbled():
    with pytest.raises(MeasureError):
        half_gain_amplitude(1.0, 0.9, 0.6, 0.06)
    with pytest.raises(MeasureError):
        half_gain_amplitude(float("nan"), 0.9, 0.06, 0.6)


# detector static curve
def test_load_curve_known():
    amplitude = np.linspace(0.40, 0.60, 15)
    load = 80 / (1 + np.exp(-(amplitude - 0.49) / 0.015))
    ceiling, mid, width = load_curve(amplitude, load)
    assert ceiling == pytest.approx(80, rel=0.02)
    assert mid == pytest.approx(0.49, abs=1e-3)
    assert width == pytest.approx(0.015, rel=0.03)


def test_load_curve_garbled():
    with pytest.raises(MeasureError):
        load_curve([0.4, 0.5, 0.6], [0.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        load_curve([0.6, 0.5, 0.4], [1.0, 2.0, 3.0])


# pump
def test_pump_line_known():
    unloaded, resistance = 4.3, 95e3
    delivered = lambda vp: (unloaded - vp) / resistance
    assert pump_line(1.7, delivered(1.7), 2.7, delivered(2.7)) == pytest.approx((unloaded, resistance))


def test_pump_line_garbled():
    with pytest.raises(MeasureError):
        pump_line(2.7, 10e-6, 1.7, 20e-6)
    with pytest.raises(MeasureError):
        pump_line(1.7, 10e-6, 2.7, 20e-6)


def test_capacitance_known():
    assert capacitance(complex(1e-9, 2 * np.pi * 1e5 * 15e-12), 1e5) == pytest.approx(15e-12)


def test_capacitance_garbled():
    with pytest.raises(MeasureError):
        capacitance(complex(1e-6, -1e-6), 1e5)


def test_sink_compliance_known():
    vp = np.linspace(0.1, 1.5, 30)
    sink = 20e-6 * (1 - np.exp(-np.clip(vp - 0.3, 0, None) / 0.12))
    knee, soft = sink_compliance(vp, sink, 20e-6)
    assert knee == pytest.approx(0.3, abs=1e-6)
    assert soft == pytest.approx(0.12, rel=1e-6)


def test_sink_compliance_garbled():
    with pytest.raises(MeasureError):
        sink_compliance([0.1, 0.2], [20e-6, 20e-6], 20e-6)


# detector dynamics
def test_step_poles_known():
    time = np.linspace(0, 400e-9, 4001)
    step_time = 100e-9
    drive = (time >= step_time).astype(float)
    response = 10 + 2 * _hold_chain(time, drive, np.array([30e-9]), np.array([8e-9]))[0]
    hold, chain = step_poles(time, response, step_time)
    assert hold == pytest.approx(30e-9, rel=0.1)
    assert chain == pytest.approx(8e-9, rel=0.15)


def test_step_poles_falling_step_given_chain():
    time = np.linspace(0, 600e-9, 6001)
    step_time = 100e-9
    drive = (time >= step_time).astype(float)
    response = 10 - 2 * _hold_chain(time, drive, np.array([120e-9]), np.array([8e-9]))[0]
    hold, chain = step_poles(time, response, step_time, chain_tau=8e-9)
    assert hold == pytest.approx(120e-9, rel=0.1)
    assert chain == 8e-9


def test_step_poles_garbled():
    time = np.linspace(0, 400e-9, 100)
    with pytest.raises(MeasureError):
        step_poles(time, np.ones(100), 100e-9)
    with pytest.raises(MeasureError):
        step_poles(time, np.ones(99), 100e-9)


# settling and margin
def test_settling_time_known():
    time = np.linspace(0, 10e-6, 10001)
    amplitude = 0.5 * (1 - np.exp(-time / 1e-6))
    # within 2% once exp(-t/tau) < 0.02
    assert settling_time(time, amplitude) == pytest.approx(1e-6 * np.log(50), rel=1e-3)


def test_settling_time_unsettled():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        settling_time(time, 0.1 + time)
    with pytest.raises(MeasureError):
        settling_time(time, -np.ones(101))


def test_phase_margin_integrator_and_pole():
    frequency = np.geomspace(1e3, 1e9, 2000)
    s = 2j * np.pi * frequency
    crossover, pole = 1e6, 1e6
    loop = 2 * np.pi * crossover * np.sqrt(2) / s / (1 + s / (2 * np.pi * pole))
    margin, found = phase_margin(frequency, loop)
    assert found == pytest.approx(crossover, rel=0.01)
    assert margin == pytest.approx(45, abs=0.5)


def test_phase_margin_sign():
    frequency = np.geomspace(1e3, 1e9, 500)
    loop = 1e5 / (2j * np.pi * frequency)
    assert phase_margin(frequency, loop)[0] == pytest.approx(90, abs=0.5)
    # positive feedback reads as a margin near -90 degrees
    assert phase_margin(frequency, -loop)[0] == pytest.approx(-90, abs=0.5)


def test_phase_margin_no_crossing():
    frequency = np.geomspace(1e3, 1e6, 50)
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.full(50, 0.5 + 0j))


# settled point
PARAMETERS = {"rm0": 196.5e3, "zt0": 400e3, "zt_half": 2.5, "load_max": 150.0, "load_mid": 0.55,
              "load_width": 0.03, "vp_unloaded": 4.3, "r_out": 95e3, "sink_gain": 1.0,
              "sink_knee": 0.0, "sink_soft": 0.1}


def test_settled_state_balances():
    state = settled_state(PARAMETERS)
    eta = state["vp"] / 2.5
    zt = PARAMETERS["zt0"] / (1 + (state["amplitude"] / PARAMETERS["zt_half"]) ** 2)
    assert eta ** 2 * zt == pytest.approx(PARAMETERS["rm0"], rel=1e-9)
    delivered = (PARAMETERS["vp_unloaded"] - state["vp"]) / PARAMETERS["r_out"]
    assert delivered == pytest.approx(state["load"] * 1e-6, rel=1e-6)
    # A = 2 Zt eta i gives the motional current back
    assert 2 * zt * eta * np.exp(state["motion"]) == pytest.approx(state["amplitude"], rel=1e-9)
    assert 1.7 < state["vp"] < 2.0 and 0.4 < state["amplitude"] < 0.6


def test_settled_state_more_gain_lower_vp():
    weak = settled_state(PARAMETERS)
    strong = settled_state(dict(PARAMETERS, zt0=800e3))
    assert strong["vp"] < weak["vp"]


def test_settled_state_no_sustain():
    with pytest.raises(MeasureError):
        settled_state(dict(PARAMETERS, zt0=50e3))
    with pytest.raises(MeasureError):
        settled_state({k: v for k, v in PARAMETERS.items() if k != "r_out"})
