"""Spectral figures"""

import numpy as np

from .waveform import MeasureError, check_series, uniform


def strongest_tone(time, signal, low, high, resolution=None):
    """Frequency of the strongest tone between low and high (Hann window).

    The spectrum is integrated by the trapezoidal rule on the simulator's own
    time points over a grid of frequencies, because resampling a closed-loop
    waveform aliases its point-to-point ringing and clock edges into the band.
    """
    check_series(time, signal)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not 0 < low < high:
        raise MeasureError("band must satisfy 0 < low < high")
    span = time[-1] - time[0]
    if span * low < 8:
        raise MeasureError("record holds fewer than eight periods")
    if resolution is None:
        resolution = 0.05 / span
    frequencies = np.arange(low, high + resolution, resolution)

    # weight the record and project it on each frequency
    weight = 0.5 - 0.5 * np.cos(2 * np.pi * (time - time[0]) / span)
    centred = signal - np.trapezoid(weight * signal, time) / np.trapezoid(weight, time)
    weighted = weight * centred
    magnitude = np.empty(frequencies.size)
    for start in range(0, frequencies.size, 64):
        chunk = frequencies[start:start + 64, None]
        products = weighted[None, :] * np.exp(-2j * np.pi * chunk * time[None, :])
        magnitude[start:start + 64] = np.abs(np.trapezoid(products, time, axis=1))
    peak = int(np.argmax(magnitude))
    if magnitude[peak] == 0:
        raise MeasureError("no tone in the band")

    # refine the peak by a parabola through three points
    shift = 0.0
    if 0 < peak < magnitude.size - 1:
        left, centre, right = np.log(magnitude[peak - 1:peak + 2])
        curvature = left - 2 * centre + right
        if curvature < 0:
            shift = 0.5 * (left - right) / curvature
    return frequencies[peak] + shift * resolution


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
