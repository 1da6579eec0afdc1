"""Envelope, growth and frequency"""

import numpy as np
import pytest

from measure.envelope import demodulate, log_fit, offset_ppm, tone_frequency
from measure.waveform import MeasureError, load_columns

F0 = 940e6
STEP = 10e-12


def tone(tau=None, amplitude=1e-3, frequency=F0, length=2e-6, clock=0.0):
    time = np.arange(0, length, STEP)
    envelope = amplitude * (np.exp(time / tau) if tau else np.ones_like(time))
    signal = envelope * np.cos(2 * np.pi * frequency * time + 0.3)
    signal += clock * np.cos(2 * np.pi * 900e6 * time)
    return time, signal


def test_demodulate_reads_peak_amplitude():
    time, signal = tone(amplitude=0.25)
    _, amplitude, _ = demodulate(time, signal, F0)
    assert amplitude == pytest.approx(0.25, rel=1e-3)


def test_clock_tone_forty_megahertz_away_is_rejected():
    time, signal = tone(amplitude=0.25, clock=0.25)
    _, amplitude, _ = demodulate(time, signal, F0)
    assert np.max(np.abs(amplitude - 0.25)) < 0.25 * 0.01


@pytest.mark.parametrize("tau", [0.5e-6, 1.5e-6, -2.03e-6])
def test_log_fit_recovers_time_constant_and_sign(tau):
    time, signal = tone(tau=tau)
    centres, amplitude, _ = demodulate(time, signal, F0)
    _, fitted = log_fit(centres, amplitude, 0.3e-6, 2e-6)
    assert fitted == pytest.approx(tau, rel=0.01)


def test_tone_frequency_and_offset_sign():
    for ppm in (+20.0, -20.0):
        time, signal = tone(frequency=F0 * (1 + ppm * 1e-6), tau=-2.03e-6)
        measured = tone_frequency(time, signal, F0)
        assert offset_ppm(measured, F0) == pytest.approx(ppm, abs=0.5)


def test_garbled_inputs_fail(tmp_path):
    time, signal = tone()
    with pytest.raises(MeasureError):
        demodulate(time, signal[:-1], F0)
    bad = signal.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        demodulate(time, bad, F0)
    with pytest.raises(MeasureError):
        log_fit(np.arange(5.0), np.zeros(5), 0, 5)
    with pytest.raises(MeasureError):
        load_columns(tmp_path / "missing.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        load_columns(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(MeasureError):
        load_columns(short, 1)


def test_microvolt_tone_on_a_large_dc_level():
    time, signal = tone(amplitude=1e-6)
    _, amplitude, _ = demodulate(time, signal + 0.6, F0 * (1 - 292e-6))
    assert np.all(np.abs(amplitude / 1e-6 - 1) < 0.02)
