"""Envelope demodulation, growth fit and frequency"""

import numpy as np

from .waveform import MeasureError, check_series


def demodulate(time, signal, frequency, window=200e-9, hop=10e-9):
    """Complex amplitude of the tone at `frequency` over sliding windows.

    Returns window centres, peak amplitude and phase (rad). A Hann window
    keeps the DC level of the output (a million times the kick's signal)
    and tones 40 MHz away from leaking in. The products are integrated by
    the trapezoidal rule on the simulator's own time points, because
    resampling would alias trapezoidal point-to-point ringing into a
    broadband floor of several microvolts.
    """
    check_series(time, signal)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if frequency <= 0 or window <= 0 or hop <= 0:
        raise MeasureError("frequency, window and hop must be positive")
    if time[-1] - time[0] < window:
        raise MeasureError("record shorter than one window")
    starts = np.arange(time[0], time[-1] - window + 0.5 * hop, hop)
    carrier = np.exp(-2j * np.pi * frequency * time)
    phasor = np.empty(starts.size, dtype=complex)
    for index, start in enumerate(starts):
        low, high = np.searchsorted(time, [start, start + window])
        high = min(high + 1, time.size)
        moments = time[low:high]
        if moments.size < 8:
            raise MeasureError("fewer than eight samples in a window")

        # weight the window, remove its mean, project on the carrier
        weight = 0.5 - 0.5 * np.cos(2 * np.pi * np.clip((moments - start) / window, 0.0, 1.0))
        area = np.trapezoid(weight, moments)
        piece = signal[low:high]
        piece = piece - np.trapezoid(weight * piece, moments) / area
        phasor[index] = 2.0 * np.trapezoid(weight * piece * carrier[low:high], moments) / area
    centres = starts + 0.5 * window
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


def envelope_change_pct(amplitude, handed):
    """Largest deviation of any window, the last included, from the handed-over amplitude (%)."""
    amplitude = np.asarray(amplitude, dtype=float)
    if amplitude.ndim != 1 or amplitude.size == 0:
        raise MeasureError("no envelope windows")
    if not np.all(np.isfinite(amplitude)):
        raise MeasureError("envelope holds a non-finite value")
    if not np.isfinite(handed) or handed <= 0:
        raise MeasureError("handed-over amplitude must be positive")
    return 100.0 * float(np.max(np.abs(amplitude / handed - 1.0)))
