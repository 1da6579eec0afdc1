"""Trim search"""

import numpy as np

from .waveform import MeasureError


def wrap_degrees(phase):
    """Phase folded into [0, 360)."""
    return np.mod(np.asarray(phase, dtype=float), 360.0)


def pick_code(phases, target=180.0):
    """Index of the phase nearest the target, counted round the circle.

    On a tie the lower code wins.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0:
        raise MeasureError("need a list of phases, one per code")
    if not np.all(np.isfinite(phases)):
        raise MeasureError("a phase is not finite")
    error = np.abs((phases - target + 180.0) % 360.0 - 180.0)
    return int(np.argmin(error))
