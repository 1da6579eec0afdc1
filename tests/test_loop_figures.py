"""Trim search, equilibrium and Leeson estimate"""

import numpy as np
import pytest

from measure.equilibrium import equilibrium_polarization, steepness, zero_crossing
from measure.noise import leeson_dbc_hz, loaded_q
from measure.trim import pick_code
from measure.waveform import MeasureError


def test_pick_code_nearest_180_in_both_orders():
    phases = [150.0, 160.0, 171.0, 178.0, 183.0, 192.0, 200.0, 210.0]
    assert pick_code(phases) == 3
    assert pick_code(phases[::-1]) == 4


def test_pick_code_wraps_round_the_circle():
    assert pick_code([-175.0, 160.0]) == 0
    assert pick_code([160.0, -175.0]) == 1


def test_zero_crossing_interpolates():
    amplitude = np.array([0.3, 0.4, 0.5, 0.6])
    net = np.array([30e-6, 20e-6, -10e-6, -40e-6])
    assert zero_crossing(amplitude, net) == pytest.approx(0.4 + 0.1 * 2 / 3)


def test_zero_crossing_takes_the_falling_edge():
    amplitude = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    net = np.array([-5e-6, 10e-6, 5e-6, -5e-6, -10e-6])
    assert zero_crossing(amplitude, net) == pytest.approx(0.35)
    with pytest.raises(MeasureError):
        zero_crossing(amplitude, -np.abs(net))


def test_steepness_of_a_power_law():
    amplitude = np.linspace(0.4, 0.6, 21)
    for power in (6.0, 12.0):
        load = 30e-6 * (amplitude / 0.5) ** power
        assert steepness(amplitude, load, 0.5) == pytest.approx(power, rel=1e-6)


def test_steepness_steps_over_the_dead_zone():
    amplitude = np.array([0.46, 0.48, 0.50, 0.52, 0.54])
    load = np.array([0.0, 0.0, 10e-6, 20e-6, 40e-6])
    expected = np.log(2.0) / np.log(0.52 / 0.50)
    assert steepness(amplitude, load, 0.49) == pytest.approx(expected)
    assert steepness(amplitude, load, 0.51) == pytest.approx(expected)
    with pytest.raises(MeasureError):
        steepness(amplitude, np.array([0.0, 0.0, 0.0, 0.0, 1e-6]), 0.47)


def test_equilibrium_polarization():
    assert equilibrium_polarization(196.5e3) == pytest.approx(2.5)
    assert equilibrium_polarization(4 * 196.5e3) == pytest.approx(1.25)


def test_leeson_far_and_near():
    far = leeson_dbc_hz(1e-16, 0.25, 1e9, 940e6, 6000)
    assert far == pytest.approx(10 * np.log10(1e-16 / 0.0625), abs=0.01)
    near = leeson_dbc_hz(1e-16, 0.25, 100e3, 940e6, 6000)
    ratio = 940e6 / (2 * 6000 * 100e3)
    assert near - far == pytest.approx(10 * np.log10(1 + ratio ** 2), abs=0.01)
    assert loaded_q(6000, 200e3, 1e3, 1e3) == pytest.approx(6000 * 200 / 202)


def test_bad_tables_fail():
    with pytest.raises(MeasureError):
        pick_code([])
    with pytest.raises(MeasureError):
        pick_code([180.0, float("nan")])
    with pytest.raises(MeasureError):
        zero_crossing([0.5, 0.4], [1.0, -1.0])
    with pytest.raises(MeasureError):
        steepness([0.4, 0.5], [0.0, 1e-6], 0.45)
    with pytest.raises(MeasureError):
        steepness([0.4, 0.5], [1e-6, 2e-6], 0.6)
    with pytest.raises(MeasureError):
        leeson_dbc_hz(-1.0, 0.25, 1e5, 940e6, 6000)
