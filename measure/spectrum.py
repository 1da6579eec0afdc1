"""Spectral figures"""

import numpy as np

from .waveform import MeasureError, check_series, uniform


def strongest_tone(time, signal, low, high, step=None):
    """Frequency of the strongest tone between low and high (Hann window)."""
    check_series(time, signal)
    if not 0 < low < high:
        raise MeasureError("band must satisfy 0 < low < high")
    if step is None:
        step = 1.0 / (8 * high)
    grid, values = uniform(time, signal, step)
    values = values - np.mean(values)
    padded = 8 * 2 ** int(np.ceil(np.log2(values.size)))
    spectrum = np.abs(np.fft.rfft(values * np.hanning(values.size), padded))
    frequencies = np.fft.rfftfreq(padded, step)
    band = np.flatnonzero((frequencies >= low) & (frequencies <= high))
    if band.size < 3:
        raise MeasureError("band holds fewer than three bins")
    peak = band[np.argmax(spectrum[band])]
    if spectrum[peak] == 0:
        raise MeasureError("no tone in the band")

    # refine the peak by a parabola through three bins
    if 0 < peak < spectrum.size - 1:
        left, centre, right = np.log(spectrum[peak - 1:peak + 2] + 1e-300)
        shift = 0.5 * (left - right) / (left - 2 * centre + right)
    else:
        shift = 0.0
    return (peak + shift) * (frequencies[1] - frequencies[0])


def harmonics(time, signal, fundamental, count=5, periods=None):
    """Peak amplitudes of the fundamental and its harmonics over whole periods."""
    check_series(time, signal)
    if fundamental <= 0 or count < 2:
        raise MeasureError("need a positive fundamental and at least two harmonics")
    span = time[-1] - time[0]
    if periods is None:
        periods = int(np.floor(span * fundamental))
    if periods < 4:
        raise MeasureError("record holds fewer than four periods")
    length = periods / fundamental
    step = 1.0 / (fundamental * 64 * count)
    grid, values = uniform(time, signal, step)
    chosen = grid >= grid[-1] - length
    grid, values = grid[chosen], values[chosen]
    amplitudes = []
    for order in range(1, count + 1):
        carrier = np.exp(-2j * np.pi * order * fundamental * grid)
        amplitudes.append(2.0 * abs(np.mean(values * carrier)))
    return np.array(amplitudes)


def thd_dbc(time, signal, fundamental, count=5):
    """Total harmonic distortion in dBc, harmonics 2 to count."""
    amplitudes = harmonics(time, signal, fundamental, count)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2))
    if distortion == 0:
        raise MeasureError("no harmonic content to express in dB")
    return 20 * np.log10(distortion / amplitudes[0])
