"""Tests of the capture figures"""

import numpy as np
import pytest

from measure.capture import compare, rise_time, window_mean
from measure.waveform import MeasureError


# window means
def test_window_mean_removes_ripple():
    time = np.linspace(0, 1e-6, 20001)
    signal = 2.0 + 0.3 * np.sin(2 * np.pi * 100e6 * time)
    assert window_mean(time, signal, [0.3e-6, 0.7e-6], 200e-9) == pytest.approx([2.0, 2.0], abs=1e-6)


def test_window_mean_of_a_ramp_is_its_centre():
    time = np.linspace(0, 1e-6, 1001)
    signal = 3.0 * time / 1e-6
    assert window_mean(time, signal, [0.25e-6, 0.5e-6], 100e-9) == pytest.approx([0.75, 1.5], rel=1e-9)


def test_window_mean_outside_record():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        window_mean(time, np.ones(101), [0.05e-6], 200e-9)


def test_window_mean_garbled():
    time = np.linspace(0, 1e-6, 101)
    signal = np.ones(101)
    signal[40] = np.nan
    with pytest.raises(MeasureError):
        window_mean(time, signal, [0.5e-6], 200e-9)


# rise and comparison
def test_rise_time_known():
    time = np.linspace(0, 10e-6, 1001)
    amplitude = np.minimum(time / 5e-6, 1.0)
    assert rise_time(time, amplitude) == pytest.approx(4.5e-6, abs=1e-8)


def capture(final, overshoot, delay):
    time = np.linspace(0, 20e-6, 2001)
    rise = np.clip((time - delay) / 4e-6, 0, None)
    drive = final * np.minimum(rise, 1.0) * (1 + overshoot * np.exp(-((time - delay - 6e-6) / 1e-6) ** 2))
    vp = 4.0 - 2.0 * np.minimum(rise, 1.0)
    return time, drive, vp


def test_compare_known():
    time, drive, vp = capture(0.5, 0.04, 1e-6)
    _, model_drive, model_vp = capture(0.45, 0.0, 2e-6)
    found = compare(time, drive, vp, model_drive, model_vp)
    assert found["final_change_pct"] == pytest.approx(100 * (0.5 / 0.45 - 1), rel=1e-6)
    assert found["overshoot_pct"] == pytest.approx(4.0, abs=0.05)
    assert found["model_overshoot_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["rise_us"] == pytest.approx(4.6, abs=0.02)
    assert found["model_rise_us"] == pytest.approx(5.6, abs=0.02)
    assert found["final_vp_v"] == pytest.approx(2.0)
    assert found["vp_min_v"] == pytest.approx(2.0)


def test_compare_both_orders():
    time, drive, vp = capture(0.5, 0.0, 1e-6)
    _, other, other_vp = capture(0.45, 0.0, 1e-6)
    one = compare(time, drive, vp, other, other_vp)
    two = compare(time, other, other_vp, drive, vp)
    assert one["final_change_pct"] == pytest.approx(11.111, abs=1e-3)
    assert two["final_change_pct"] == pytest.approx(-10.0, abs=1e-6)
    assert one["largest_difference_pct"] == pytest.approx(11.111, abs=1e-3)
    assert two["largest_difference_pct"] == pytest.approx(10.0, abs=1e-6)


def test_compare_garbled():
    time, drive, vp = capture(0.5, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        compare(time, drive, vp, drive[:-1], vp)
    with pytest.raises(MeasureError):
        compare(time, np.zeros_like(drive), vp, drive, vp)
