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


def largest_step(phases):
    """Largest phase change between neighbouring codes (deg)."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2:
        raise MeasureError("need at least two codes")
    if not np.all(np.isfinite(phases)):
        raise MeasureError("a phase is not finite")
    steps = (np.diff(phases) + 180.0) % 360.0 - 180.0
    return float(np.max(np.abs(steps)))


def shunt_phase_shift(impedance, capacitance, frequency):
    """Phase change (deg) of a port's signal when a capacitance is added across the port.

    impedance is the port's own complex impedance at that frequency. A linear network
    driven from one source scales the port voltage by 1/(1 + j w C Z), so the loaded
    run need not be simulated.
    """
    impedance = complex(impedance)
    if not (np.isfinite(impedance.real) and np.isfinite(impedance.imag)):
        raise MeasureError("the port impedance is not finite")
    if not (capacitance >= 0 and frequency > 0):
        raise MeasureError("need a capacitance of zero or more and a positive frequency")
    factor = 1.0 / (1.0 + 2j * np.pi * frequency * capacitance * impedance)
    return float(np.degrees(np.angle(factor)))
