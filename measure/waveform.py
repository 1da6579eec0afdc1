"""Waveform loading and resampling"""

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot be measured."""


def load_columns(path, columns):
    """Read an ngspice wrdata file and return (time, [signal, ...])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read waveform ({error})") from error
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows")

    # wrdata writes a time column before every vector
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    time = data[:, 0]
    signals = [data[:, 2 * k + 1] for k in range(columns)]
    check_series(time, *signals)
    return time, signals


def check_series(time, *signals):
    """Reject empty, non-finite, unsorted or mismatched series."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time must be a 1-D series of at least two points")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not sorted")
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a non-finite value")


def uniform(time, signal, step):
    """Resample onto a uniform grid of the given step."""
    check_series(time, signal)
    if step <= 0:
        raise MeasureError("step must be positive")
    grid = np.arange(time[0], time[-1], step)
    if grid.size < 2:
        raise MeasureError("record shorter than two steps")
    return grid, np.interp(grid, time, signal)


def ripple_pp(time, signal, period, start):
    """Peak-to-peak of a signal about its moving average over one period, after start.

    The average is taken on the simulator's own time points, so a slow
    drift or ringing of the level is left out and only the ripple at the
    period and its harmonics remains.
    """
    check_series(time, signal)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if time[-1] - max(start, time[0]) < 2 * period:
        raise MeasureError("record after start shorter than two periods")

    # integrate, then difference over one period for the moving average
    area = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    chosen = time >= max(start, time[0] + period)
    centre = time[chosen]
    average = (area[chosen] - np.interp(centre - period, time, area)) / period

    # compare with the signal at the middle of each averaging span
    middle = np.interp(centre - 0.5 * period, time, signal)
    residue = middle - average
    return float(np.max(residue) - np.min(residue))
