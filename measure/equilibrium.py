"""Equilibrium of the amplitude loop"""

import numpy as np

from .waveform import MeasureError


def _checked(amplitude, *series):
    amplitude = np.asarray(amplitude, dtype=float)
    if amplitude.ndim != 1 or amplitude.size < 2:
        raise MeasureError("need at least two amplitudes")
    if not np.all(np.isfinite(amplitude)) or np.any(np.diff(amplitude) <= 0):
        raise MeasureError("amplitudes must be finite and rising")
    checked = [amplitude]
    for values in series:
        values = np.asarray(values, dtype=float)
        if values.shape != amplitude.shape or not np.all(np.isfinite(values)):
            raise MeasureError("each series must match the amplitudes and be finite")
        checked.append(values)
    return checked


def zero_crossing(amplitude, net_current):
    """Amplitude where the net pump current first falls through zero.

    The pump delivers positive net current at small amplitude and the
    detector's load takes over above the threshold.
    """
    amplitude, net_current = _checked(amplitude, net_current)
    sign = np.sign(net_current)
    falls = np.flatnonzero((sign[:-1] > 0) & (sign[1:] <= 0))
    if falls.size == 0:
        raise MeasureError("net current never falls through zero")
    k = falls[0]
    a0, a1 = amplitude[k], amplitude[k + 1]
    i0, i1 = net_current[k], net_current[k + 1]
    return a0 + (a1 - a0) * i0 / (i0 - i1)


def steepness(amplitude, load_current, at):
    """S = d ln(Iload) / d ln(A) over the step that holds amplitude `at`.

    Below the detector's dead zone the load current is zero and its log has
    no slope, so when the lower end of that step carries no current the
    next step up with current at both ends is taken. That reads S low,
    never high, because S falls as the current rises.
    """
    amplitude, load_current = _checked(amplitude, load_current)
    if not amplitude[0] <= at <= amplitude[-1]:
        raise MeasureError("amplitude outside the swept range")
    k = int(np.clip(np.searchsorted(amplitude, at) - 1, 0, amplitude.size - 2))
    while k < amplitude.size - 1 and min(load_current[k], load_current[k + 1]) <= 0:
        k += 1
    if k >= amplitude.size - 1:
        raise MeasureError("no step above the amplitude carries load current at both ends")
    return (np.log(load_current[k + 1] / load_current[k])
            / np.log(amplitude[k + 1] / amplitude[k]))


def equilibrium_polarization(transimpedance, rm_nominal=196.5e3, vp_nominal=2.5):
    """VP where the loop gain |Zt|/Rm(VP) is one."""
    if transimpedance <= 0:
        raise MeasureError("transimpedance must be positive")
    return vp_nominal * np.sqrt(rm_nominal / transimpedance)
