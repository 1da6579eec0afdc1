"""Envelope model parameters from block runs"""

import numpy as np

from .waveform import MeasureError


def _finite(*values):
    arrays = [np.asarray(value, dtype=float) for value in values]
    for array in arrays:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasureError("inputs must be finite and not empty")
    return arrays


def half_gain_amplitude(small_gain, large_gain, small_vpp, large_vpp):
    """Amplitude where Zt(A) = Zt0 / (1 + (A/a)^2) has fallen to half.

    Two drive gains at two output amplitudes fix a. A gain that does not
    fall gives infinity, so the model then has no compression.
    """
    small_gain, large_gain, small_vpp, large_vpp = _finite(small_gain, large_gain, small_vpp, large_vpp)
    if small_gain <= 0 or large_gain <= 0 or not 0 < small_vpp < large_vpp:
        raise MeasureError("gains must be positive and amplitudes rising")
    ratio = float(large_gain / small_gain)
    if ratio >= 1:
        return float("inf")
    square = (small_vpp ** 2 - ratio * large_vpp ** 2) / (ratio - 1)
    return float(np.sqrt(square))


def load_curve(amplitude, load):
    """Logistic load current I = Imax / (1 + exp(-(A - mid)/width)) through the staircase.

    Imax is searched on a grid, and for each the logit of the points with
    current between 2% and 98% of Imax is fitted by a line. Returns
    (Imax, mid, width) in the units given.
    """
    amplitude, load = _finite(amplitude, load)
    if amplitude.shape != load.shape or amplitude.size < 3:
        raise MeasureError("need at least three matching points")
    if np.any(np.diff(amplitude) <= 0):
        raise MeasureError("amplitudes must rise")
    top = float(np.max(load))
    if top <= 0:
        raise MeasureError("the detector draws no load current")
    best = None
    for ceiling in top * np.geomspace(1.005, 20, 400):
        used = (load > 0.02 * ceiling) & (load < 0.98 * ceiling)
        if np.count_nonzero(used) < 3:
            continue
        logit = np.log(load[used] / (ceiling - load[used]))
        slope, offset = np.polyfit(amplitude[used], logit, 1)
        if slope <= 0:
            continue
        model = ceiling / (1 + np.exp(-(slope * amplitude + offset)))
        error = float(np.sum(((model - load) / top) ** 2))
        if best is None or error < best[0]:
            best = (error, ceiling, -offset / slope, 1 / slope)
    if best is None:
        raise MeasureError("no rising logistic fits the load current")
    return best[1], best[2], best[3]


def pump_line(vp_low, delivered_low, vp_high, delivered_high):
    """Unloaded output and output resistance from the current delivered at two held VP."""
    vp_low, delivered_low, vp_high, delivered_high = _finite(vp_low, delivered_low, vp_high, delivered_high)
    if not vp_high > vp_low:
        raise MeasureError("the second held VP must be higher")
    drop = float(delivered_low - delivered_high)
    if drop <= 0:
        raise MeasureError("the delivered current must fall as VP rises")
    resistance = float(vp_high - vp_low) / drop
    return float(vp_low + delivered_low * resistance), resistance


def capacitance(admittance, frequency):
    """Capacitance from a complex admittance at one frequency."""
    (frequency,) = _finite(frequency)
    admittance = complex(admittance)
    if frequency <= 0 or not np.isfinite(admittance.imag) or admittance.imag <= 0:
        raise MeasureError("need a capacitive admittance at a positive frequency")
    return admittance.imag / (2 * np.pi * float(frequency))


def sink_compliance(vp, sink, full):
    """Knee and softness of I = full (1 - exp(-(VP - knee)/soft)) from a VP sweep."""
    vp, sink, full = _finite(vp, sink, full)
    if vp.shape != sink.shape or vp.size < 2 or full <= 0:
        raise MeasureError("need matching VP and sink points and a positive full current")
    ratio = sink / full
    used = (ratio > 0.05) & (ratio < 0.95)
    if np.count_nonzero(used) < 2:
        raise MeasureError("fewer than two points on the sink's knee")
    slope, offset = np.polyfit(vp[used], np.log(1 - ratio[used]), 1)
    if slope >= 0:
        raise MeasureError("the sink current does not rise with VP")
    soft = -1 / slope
    return float(offset * soft), float(soft)


def _hold_chain(time, drive, hold_tau, chain_tau):
    """Normalised response of a hold pole then two equal chain poles to a unit step."""
    step = np.diff(time, prepend=time[0])
    held = np.zeros((len(hold_tau), time.size))
    stage = np.zeros_like(held)
    load = np.zeros_like(held)
    for k in range(1, time.size):
        dt = step[k]
        held[:, k] = held[:, k - 1] + (drive[k] - held[:, k - 1]) * (1 - np.exp(-dt / hold_tau))
        stage[:, k] = stage[:, k - 1] + (held[:, k] - stage[:, k - 1]) * (1 - np.exp(-dt / chain_tau))
        load[:, k] = load[:, k - 1] + (stage[:, k] - load[:, k - 1]) * (1 - np.exp(-dt / chain_tau))
    return load


def step_poles(time, response, step_time, chain_tau=None):
    """Hold and chain time constants from the load current's response to an amplitude step.

    The response is normalised from its level before the step to its
    final level. The fit searches a grid of a hold pole followed by two
    equal chain poles; given chain_tau, only the hold pole is searched.
    Returns (hold_tau, chain_tau) in seconds.
    """
    time, response = _finite(time, response)
    if time.shape != response.shape or time.size < 20 or np.any(np.diff(time) <= 0):
        raise MeasureError("need a rising time axis matching the response")
    if not time[0] < step_time < time[-1]:
        raise MeasureError("the step lies outside the record")
    before = response[time < step_time]
    tail = response[time > time[-1] - 0.1 * (time[-1] - step_time)]
    start, final = float(np.mean(before[-max(1, before.size // 5):])), float(np.mean(tail))
    if abs(final - start) <= 1e-12 * max(abs(final), abs(start), 1e-30):
        raise MeasureError("the response does not move")
    after = time >= step_time
    grid = np.linspace(step_time, time[-1], 800)
    measured = np.interp(grid, time[after], (response[after] - start) / (final - start))
    drive = np.ones_like(grid)
    span = time[-1] - step_time
    holds = np.geomspace(span / 3000, span / 2, 60)
    chains = np.geomspace(span / 3000, span / 4, 40) if chain_tau is None else np.array([chain_tau])
    best = None
    for chain in chains:
        modelled = _hold_chain(grid, drive, holds, np.full(holds.size, chain))
        errors = np.sum((modelled - measured) ** 2, axis=1)
        k = int(np.argmin(errors))
        if best is None or errors[k] < best[0]:
            best = (errors[k], holds[k], chain)
    return float(best[1]), float(best[2])


def settling_time(time, amplitude, band=0.02):
    """Time after which the amplitude stays within band of its final value.

    The record must end settled: the last tenth may move by no more than a
    quarter of the band.
    """
    time, amplitude = _finite(time, amplitude)
    if time.shape != amplitude.shape or time.size < 2:
        raise MeasureError("need matching time and amplitude")
    final = amplitude[-1]
    if final <= 0:
        raise MeasureError("the amplitude does not settle above zero")
    tail = amplitude[time >= time[-1] - 0.1 * (time[-1] - time[0])]
    if np.ptp(tail) > band * final / 4:
        raise MeasureError("the amplitude still moves at the end of the record")
    outside = np.flatnonzero(np.abs(amplitude - final) > band * final)
    if outside.size == 0:
        return float(time[0])
    return float(time[outside[-1] + 1])


def phase_margin(frequency, loop_gain):
    """Phase margin (deg) and crossover (Hz) of a loop gain L(f), negative feedback taken out.

    The margin is 180 degrees plus the phase of L where |L| first falls
    through one.
    """
    frequency, = _finite(frequency)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape or frequency.size < 2 or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("need matching finite frequency and loop gain")
    magnitude = np.abs(loop_gain)
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through one")
    k = falls[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    weight = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossing = np.exp(np.log(frequency[k]) + weight * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    at = phase[k] + weight * (phase[k + 1] - phase[k])
    margin = 180 + at
    margin = (margin + 180) % 360 - 180
    return float(margin), float(crossing)


def settled_state(parameters, vp_ref=2.5):
    """The model's settled point: the amplitude where eta^2 Zt(A) = Rm0, and VP where the pump's
    current equals the sink's.

    Returns amplitude (Vpp), vp (V), load (uA) and motion (ln of the motional
    current amplitude).
    """
    p = parameters
    for name in ("rm0", "zt0", "zt_half", "load_max", "load_mid", "load_width", "vp_unloaded", "r_out",
                 "sink_gain", "sink_knee", "sink_soft"):
        if name not in p or not np.isfinite(p[name]):
            raise MeasureError(f"parameter {name} missing or not finite")

    def amplitude(vp):
        gain = (vp / vp_ref) ** 2 * p["zt0"] / p["rm0"]
        return p["zt_half"] * np.sqrt(gain - 1) if gain > 1 else 0.0

    def load(level):
        return p["load_max"] / (1 + np.exp(-np.clip((level - p["load_mid"]) / p["load_width"], -100, 100)))

    def net(vp):
        sink = p["sink_gain"] * 1e-6 * load(amplitude(vp)) * (1 - np.exp(-max(vp - p["sink_knee"], 0) / p["sink_soft"]))
        return (p["vp_unloaded"] - vp) / p["r_out"] - sink

    low = vp_ref * np.sqrt(p["rm0"] / p["zt0"])
    high = p["vp_unloaded"]
    if high <= low or net(high) >= 0:
        raise MeasureError("the loop gain at the unloaded output is too low to sustain an amplitude")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if net(middle) > 0:
            low = middle
        else:
            high = middle
    vp = 0.5 * (low + high)
    level = amplitude(vp)
    return {"amplitude": level, "vp": vp, "load": load(level),
            "motion": float(np.log(level * (vp / vp_ref) / (2 * p["rm0"])))}
