"""Lag of each stage of a chain at one frequency"""

import numpy as np

from .waveform import MeasureError


def stage_lags(signals, names, signs):
    """Magnitude and lag (deg) of each step along a chain of probed signals.

    signals maps a probe name to its complex response at the frequency of interest. Each
    stage is the ratio of a probe to the one before it, and signs holds each stage's own
    inversion (+1 or -1), so the lag is what the stage adds beyond it: 0 for a flat stage,
    positive when the stage lags, in (-180, 180].
    """
    if len(names) < 2:
        raise MeasureError("need at least two probes for a stage")
    if len(signs) != len(names) - 1 or any(sign not in (1, -1) for sign in signs):
        raise MeasureError("need a sign of +1 or -1 for every stage")
    missing = [name for name in names if name not in signals]
    if missing:
        raise MeasureError(f"missing probes: {', '.join(missing)}")
    stages = []
    for before, after, sign in zip(names, names[1:], signs):
        first, second = complex(signals[before]), complex(signals[after])
        if not all(np.isfinite(value.real) and np.isfinite(value.imag) for value in (first, second)):
            raise MeasureError(f"{before} to {after}: a response is not finite")
        if first == 0:
            raise MeasureError(f"{before}: zero response")
        ratio = sign * second / first
        lag = -np.degrees(np.angle(ratio))
        if lag <= -180.0:
            lag += 360.0
        stages.append((f"{before}_{after}", abs(ratio), float(lag)))
    return stages
