"""Strongest tone and THD"""

import numpy as np
import pytest

from measure.spectrum import harmonics, strongest_tone, thd_dbc
from measure.waveform import MeasureError

F0 = 940e6


def waveform(second=0.0, third=0.0, length=1e-6):
    time = np.arange(0, length, 10e-12)
    phase = 2 * np.pi * F0 * time
    return time, 0.25 * np.cos(phase) + second * np.cos(2 * phase) + third * np.cos(3 * phase)


def test_thd_of_known_harmonics():
    time, signal = waveform(second=0.025, third=0.0)
    assert thd_dbc(time, signal, F0) == pytest.approx(-20.0, abs=0.05)
    time, signal = waveform(second=0.0125, third=0.0125 * np.sqrt(3))
    assert thd_dbc(time, signal, F0) == pytest.approx(-20.0, abs=0.05)


def test_harmonic_amplitudes_are_peak_values():
    time, signal = waveform(second=0.05)
    amplitudes = harmonics(time, signal, F0, count=3)
    assert amplitudes == pytest.approx([0.25, 0.05, 0.0], abs=1e-4)


def test_strongest_tone_picks_the_larger_in_both_orders():
    time = np.arange(0, 1e-6, 20e-12)
    low, high = 935e6, 945e6
    for big, small in ((low, high), (high, low)):
        signal = np.cos(2 * np.pi * big * time) + 0.3 * np.cos(2 * np.pi * small * time)
        assert strongest_tone(time, signal, 930e6, 950e6) == pytest.approx(big, rel=1e-4)


def test_bad_inputs_fail():
    time, signal = waveform()
    garbled = signal.copy()
    garbled[5] = np.inf
    with pytest.raises(MeasureError):
        thd_dbc(time, garbled, F0)
    with pytest.raises(MeasureError):
        strongest_tone(time, signal, 950e6, 930e6)
    with pytest.raises(MeasureError):
        harmonics(time[:100], signal[:100], F0)


def test_strongest_tone_ignores_point_to_point_ringing():
    generator = np.random.default_rng(7)
    steps = 10e-12 * (0.6 + 0.4 * generator.random(100000))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < 1e-6]
    ringing = 1e-3 * (-1.0) ** np.arange(time.size)
    signal = 5e-6 * np.cos(2 * np.pi * 939.8e6 * time) + ringing + 0.47
    assert strongest_tone(time, signal, 930.6e6, 949.4e6) == pytest.approx(939.8e6, rel=50e-6)
