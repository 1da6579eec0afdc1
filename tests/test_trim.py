"""Trim steps and phase shifts"""

import numpy as np
import pytest

from measure.trim import largest_step, shunt_phase_shift
from measure.waveform import MeasureError


def test_largest_step_in_both_orders():
    print("largest step: ascending and descending codes")
    phases = [150.0, 158.0, 167.0, 176.0, 180.0, 192.0, 200.0, 205.0]
    assert largest_step(phases) == pytest.approx(12.0)
    assert largest_step(phases[::-1]) == pytest.approx(12.0)


def test_largest_step_wraps_round_the_circle():
    print("largest step: across 360 degrees")
    assert largest_step([350.0, 356.0, 3.0]) == pytest.approx(7.0)


def test_largest_step_rejects_short_or_garbled_lists():
    print("largest step: bad inputs")
    with pytest.raises(MeasureError):
        largest_step([180.0])
    with pytest.raises(MeasureError):
        largest_step([170.0, np.inf, 190.0])


def test_shunt_phase_shift_of_a_resistive_port():
    print("shunt load: 10 fF across 1 kOhm at 940 MHz")
    expected = -np.degrees(np.arctan(2 * np.pi * 940e6 * 10e-15 * 1e3))
    assert shunt_phase_shift(1e3, 10e-15, 940e6) == pytest.approx(expected, rel=1e-9)
    assert shunt_phase_shift(1e3, 20e-15, 940e6) == pytest.approx(2 * expected, rel=0.01)
    assert expected == pytest.approx(-3.380, abs=0.001)


def test_shunt_phase_shift_follows_the_port_phase():
    print("shunt load: inductive and capacitive ports")
    assert shunt_phase_shift(-1j * 1e3, 10e-15, 940e6) == pytest.approx(0.0, abs=1e-9)
    inductive = shunt_phase_shift(1e3 + 1j * 1e3, 10e-15, 940e6)
    capacitive = shunt_phase_shift(1e3 - 1j * 1e3, 10e-15, 940e6)
    assert inductive < capacitive < 0


def test_shunt_phase_shift_rejects_bad_inputs():
    print("shunt load: bad inputs")
    with pytest.raises(MeasureError):
        shunt_phase_shift(complex(np.nan, 0), 10e-15, 940e6)
    with pytest.raises(MeasureError):
        shunt_phase_shift(1e3, -10e-15, 940e6)
    with pytest.raises((MeasureError, ValueError)):
        shunt_phase_shift("garbled", 10e-15, 940e6)
