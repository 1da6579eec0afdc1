"""Step response of a sampled waveform"""

import numpy as np

from .waveform import MeasureError, check_series


def clock_mean(time, signal, period):
    """Mean of the signal over the last `period` at each time point.

    The mean is taken from the trapezoidal integral on the simulator's own
    time points and starts one period into the record. A period equal to the
    clock's removes the clock ripple and all its harmonics.
    """
    check_series(time, signal)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if time[-1] - time[0] <= period:
        raise MeasureError("record shorter than one period")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (signal[1:] + signal[:-1]))])
    chosen = time >= time[0] + period
    ends = time[chosen]
    mean = (integral[chosen] - np.interp(ends - period, time, integral)) / period
    return ends, mean


def window_mean(time, signal, start, stop):
    """Time average of the signal between start and stop."""
    check_series(time, signal)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window outside the record")
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError("fewer than two samples in the averaging window")
    return np.trapezoid(signal[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0])


def step_levels(time, signal, step_time, window):
    """Level before the step (mean over `window` ahead of step_time) and final level (mean over the last `window`)."""
    check_series(time, signal)
    time = np.asarray(time, dtype=float)
    if window <= 0:
        raise MeasureError("window must be positive")
    if not time[0] + window <= step_time <= time[-1] - 2 * window:
        raise MeasureError("step time leaves no window before it or after it")
    before = window_mean(time, signal, step_time - window, step_time)
    final = window_mean(time, signal, time[-1] - window, time[-1])
    scale = max(abs(before), abs(final))
    if scale == 0 or abs(final - before) < 1e-6 * scale:
        raise MeasureError("the signal shows no step")
    return before, final


def overshoot_pct(time, signal, step_time, window):
    """Levels before and after the step, and the largest excursion past the final level in percent of the step."""
    before, final = step_levels(time, signal, step_time, window)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    change = final - before
    beyond = np.max(np.sign(change) * (signal[time >= step_time] - final))
    return before, final, 100 * max(beyond, 0.0) / abs(change)


def settling_time(time, signal, step_time, window, band=0.02):
    """Time after step_time from which the signal stays within `band` of the step around its final level.

    A signal still outside that band in the final window has not settled,
    and fails.
    """
    if not 0 < band < 1:
        raise MeasureError("band must lie between 0 and 1")
    before, final = step_levels(time, signal, step_time, window)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    outside = np.flatnonzero((time >= step_time) & (np.abs(signal - final) > band * abs(final - before)))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= time[-1] - window:
        raise MeasureError("the signal does not settle within the record")
    return time[last + 1] - step_time


def drift_settled(early, late, relative=1e-4, floor=1e-9):
    """True when two window means of a settling quantity agree.

    The tolerance is relative to the later mean, with an absolute floor for a
    quantity that settles near zero.
    """
    values = np.array([early, late], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("window mean is not finite")
    if relative <= 0 or floor < 0:
        raise MeasureError("tolerance must be positive")
    return bool(abs(late - early) <= max(relative * abs(late), floor))
