"""Clock mean, overshoot and settling"""

import numpy as np
import pytest

from measure.step import clock_mean, drift_settled, overshoot_pct, settling_time, window_mean
from measure.waveform import MeasureError

STEP_AT = 0.4e-6
WINDOW = 0.2e-6


def uneven_time(stop=2.4e-6, points=60000, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def second_order(time, before, change, damping, natural=2 * np.pi * 3e6):
    elapsed = np.clip(time - STEP_AT, 0.0, None)
    damped = natural * np.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * natural * elapsed)
    shape = 1 - decay * (np.cos(damped * elapsed) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))
    return before + change * shape


def first_order(time, before, change, constant):
    elapsed = np.clip(time - STEP_AT, 0.0, None)
    return before + change * (1 - np.exp(-elapsed / constant))


def test_clock_mean_removes_the_clock_and_its_harmonics():
    print("clock mean of a level with 100 and 300 MHz ripple")
    time = uneven_time(stop=0.5e-6)
    signal = 1.5 + 0.02 * np.sin(2 * np.pi * 100e6 * time) + 0.01 * np.sin(2 * np.pi * 300e6 * time + 1)
    ends, mean = clock_mean(time, signal, 10e-9)
    assert ends[0] >= 10e-9
    assert np.max(np.abs(mean - 1.5)) < 2e-5


def test_clock_mean_of_a_ramp_lags_half_a_period():
    print("clock mean of a ramp")
    time = uneven_time(stop=0.2e-6)
    ends, mean = clock_mean(time, 3e6 * time, 10e-9)
    assert mean == pytest.approx(3e6 * (ends - 5e-9), abs=1e-6)


def test_overshoot_of_a_second_order_step_in_both_directions():
    time = uneven_time()
    for damping in (0.5, 0.25):
        expected = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
        for change in (-0.05, 0.05):
            print(f"overshoot at damping {damping}, step {change} V")
            signal = second_order(time, 1.7, change, damping)
            before, final, overshoot = overshoot_pct(time, signal, STEP_AT, WINDOW)
            assert before == pytest.approx(1.7, abs=1e-9)
            assert final == pytest.approx(1.7 + change, abs=1e-5)
            assert overshoot == pytest.approx(expected, abs=0.05)


def test_overshoot_of_a_first_order_step_is_zero():
    print("overshoot of a first-order step")
    time = uneven_time()
    _, _, overshoot = overshoot_pct(time, first_order(time, 1.2, 0.04, 100e-9), STEP_AT, WINDOW)
    assert overshoot == pytest.approx(0.0, abs=1e-3)


def test_settling_of_a_first_order_step_in_both_directions():
    time = uneven_time()
    for constant in (100e-9, 200e-9):
        for change in (0.04, -0.04):
            print(f"settling of a {constant * 1e9:.0f} ns lag, step {change} V")
            signal = first_order(time, 1.2, change, constant)
            assert settling_time(time, signal, STEP_AT, WINDOW) == pytest.approx(constant * np.log(50), rel=2e-3)


def test_settling_of_a_second_order_step():
    print("settling at damping 0.5")
    time = uneven_time()
    signal = second_order(time, 1.7, -0.05, 0.5)
    dense = np.linspace(STEP_AT, 2.4e-6, 2000001)
    error = np.abs(second_order(dense, 1.7, -0.05, 0.5) - 1.65)
    expected = dense[np.flatnonzero(error > 0.001)[-1]] - STEP_AT
    assert settling_time(time, signal, STEP_AT, WINDOW) == pytest.approx(expected, abs=2e-9)


def test_a_sustained_ring_never_settles():
    print("settling of a limit cycle")
    time = uneven_time()
    signal = 1.4 + 0.05 * (time > STEP_AT) * np.sin(2 * np.pi * 6.3e6 * time)
    signal = signal - 0.04 * (time > STEP_AT)
    with pytest.raises(MeasureError):
        settling_time(time, signal, STEP_AT, WINDOW)


def test_missing_or_garbled_input_fails():
    print("garbled inputs")
    time = uneven_time()
    signal = first_order(time, 1.2, 0.04, 100e-9)
    with pytest.raises(MeasureError):
        overshoot_pct(time, np.full(time.size, 1.2), STEP_AT, WINDOW)
    with pytest.raises(MeasureError):
        overshoot_pct(time, signal[:-1], STEP_AT, WINDOW)
    with pytest.raises(MeasureError):
        overshoot_pct(time, np.where(time > 1e-6, np.nan, signal), STEP_AT, WINDOW)
    with pytest.raises(MeasureError):
        settling_time(time, signal, 2.3e-6, WINDOW)
    with pytest.raises(MeasureError):
        settling_time(time[::-1], signal, STEP_AT, WINDOW)
    with pytest.raises(MeasureError):
        window_mean(time, signal, 2e-6, 3e-6)
    with pytest.raises(MeasureError):
        clock_mean(time[:5], signal[:5], 10e-9)


def test_drift_settled_against_the_later_mean():
    assert drift_settled(25.0e-6, 25.001e-6)
    assert drift_settled(25.001e-6, 25.0e-6)
    assert not drift_settled(25.0e-6, 25.01e-6)
    assert not drift_settled(25.01e-6, 25.0e-6)
    # just inside and just outside the relative bound
    assert drift_settled(1.0, 1.0 + 0.9e-4)
    assert not drift_settled(1.0, 1.0 + 1.1e-4)
    assert not drift_settled(-25.0e-6, 25.0e-6)


def test_drift_settled_floor_near_zero():
    assert drift_settled(0.4e-9, -0.4e-9)
    assert not drift_settled(2e-9, -1e-9)


def test_drift_settled_rejects_bad_input():
    with pytest.raises(MeasureError):
        drift_settled(float("nan"), 1.0)
    with pytest.raises(MeasureError):
        drift_settled(1.0, float("inf"))
    with pytest.raises(MeasureError):
        drift_settled(1.0, 1.0, relative=0)
