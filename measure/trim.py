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


def phase_shift(after, before):
    """Change from one phase to another in degrees, folded into [-180, 180)."""
    after, before = float(after), float(before)
    if not (np.isfinite(after) and np.isfinite(before)):
        raise MeasureError("a phase is not finite")
    return (after - before + 180.0) % 360.0 - 180.0


def largest_step(phases):
    """Largest phase change between neighbouring codes (deg)."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2:
        raise MeasureError("need at least two codes")
    if not np.all(np.isfinite(phases)):
        raise MeasureError("a phase is not finite")
    steps = (np.diff(phases) + 180.0) % 360.0 - 180.0
    return float(np.max(np.abs(steps)))
