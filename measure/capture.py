"""Capture figures, transistors against the model"""

import numpy as np

from measure.waveform import MeasureError, check_series


def window_mean(time, signal, centres, window):
    """Mean of a signal over a window about each centre, by the trapezoidal rule."""
    check_series(time, signal)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if window <= 0:
        raise MeasureError("window must be positive")
    if centres.size == 0 or centres.min() - window / 2 < time[0] or centres.max() + window / 2 > time[-1]:
        raise MeasureError("a window reaches outside the record")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    upper = np.interp(centres + window / 2, time, integral)
    lower = np.interp(centres - window / 2, time, integral)
    return (upper - lower) / window


def rise_time(time, amplitude, fraction=0.9):
    """First time the amplitude reaches a fraction of its final value."""
    reached = np.flatnonzero(amplitude >= fraction * amplitude[-1])
    return float(time[reached[0]])


def compare(time, drive, vp, model_drive, model_vp):
    """Figures of the transistors' capture beside the model's over the same time."""
    check_series(time, drive, vp, model_drive, model_vp)
    if drive[-1] <= 0 or model_drive[-1] <= 0:
        raise MeasureError("a capture ends without a drive amplitude")
    return {
        "final_vpp": float(drive[-1]),
        "model_final_vpp": float(model_drive[-1]),
        "final_change_pct": 100 * float(drive[-1] / model_drive[-1] - 1),
        "final_vp_v": float(vp[-1]),
        "model_final_vp_v": float(model_vp[-1]),
        "vp_min_v": float(np.min(vp)),
        "model_vp_min_v": float(np.min(model_vp)),
        "overshoot_pct": 100 * float(np.max(drive) / drive[-1] - 1),
        "model_overshoot_pct": 100 * float(np.max(model_drive) / model_drive[-1] - 1),
        "rise_us": 1e6 * rise_time(time, drive),
        "model_rise_us": 1e6 * rise_time(time, model_drive),
        "largest_difference_pct": 100 * float(np.max(np.abs(drive - model_drive)) / model_drive[-1]),
    }
