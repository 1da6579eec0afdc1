"""Envelope demodulation, growth fit and frequency"""

import numpy as np

from .waveform import MeasureError, check_series, uniform


def demodulate(time, signal, frequency, window=200e-9, hop=10e-9, step=None):
    """Complex amplitude of the tone at `frequency` over sliding windows.

    Returns window centres, peak amplitude and phase (rad). A Hann window
    keeps the DC level of the output (a million times the kick's signal)
    and tones 40 MHz away from leaking in.
    """
    check_series(time, signal)
    if frequency <= 0 or window <= 0 or hop <= 0:
        raise MeasureError("frequency, window and hop must be positive")
    if step is None:
        step = 1.0 / (frequency * 64)
    grid, values = uniform(time, signal, step)
    span = int(round(window / step))
    stride = max(1, int(round(hop / step)))
    if span < 8 or span > grid.size:
        raise MeasureError("record shorter than one window")

    # weight each window and project it on the carrier
    weight = np.hanning(span)
    weight /= weight.sum()
    starts = np.arange(0, grid.size - span + 1, stride)
    carrier = np.exp(-2j * np.pi * frequency * grid)
    phasor = np.empty(starts.size, dtype=complex)
    for index, start in enumerate(starts):
        piece = values[start:start + span]
        phasor[index] = 2.0 * np.dot(weight, (piece - piece.mean()) * carrier[start:start + span])
    centres = grid[starts] + 0.5 * (span - 1) * step
    return centres, np.abs(phasor), np.angle(phasor)


def log_fit(centres, amplitude, start, stop):
    """Straight-line fit of ln(amplitude) between start and stop.

    Returns (rate per second, time constant in seconds). A growing
    envelope has a positive rate and time constant, a decaying one negative.
    """
    centres = np.asarray(centres, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    check_series(centres, amplitude)
    chosen = (centres >= start) & (centres <= stop)
    if np.count_nonzero(chosen) < 3:
        raise MeasureError("fewer than three envelope points in the fit window")
    if np.any(amplitude[chosen] <= 0):
        raise MeasureError("envelope is zero inside the fit window")
    rate, _ = np.polyfit(centres[chosen], np.log(amplitude[chosen]), 1)
    if rate == 0:
        raise MeasureError("flat envelope has no time constant")
    return rate, 1.0 / rate


def tone_frequency(time, signal, guess, start=None, stop=None, window=200e-9):
    """Frequency of the tone near `guess` from the slope of its phase."""
    centres, amplitude, phase = demodulate(time, signal, guess, window=window)
    chosen = np.ones(centres.size, dtype=bool)
    if start is not None:
        chosen &= centres >= start
    if stop is not None:
        chosen &= centres <= stop
    if np.count_nonzero(chosen) < 3:
        raise MeasureError("fewer than three windows for the frequency fit")
    if np.any(amplitude[chosen] <= 0):
        raise MeasureError("no tone inside the frequency window")
    slope, _ = np.polyfit(centres[chosen], np.unwrap(phase[chosen]), 1)
    return guess + slope / (2 * np.pi)


def offset_ppm(frequency, reference):
    """Frequency offset in ppm from a reference."""
    if reference <= 0:
        raise MeasureError("reference frequency must be positive")
    return (frequency - reference) / reference * 1e6
