"""Leeson phase-noise estimate"""

import numpy as np

from .waveform import MeasureError


def leeson_dbc_hz(output_noise, amplitude, offset, carrier, loaded_q):
    """Single-sideband phase noise from the amplifier's output noise.

    output_noise is the one-sided density at the carrier (V^2/Hz) and
    amplitude the peak output swing. Half of additive noise is phase noise,
    and the loop raises it by (f0 / (2 QL df))^2 inside the resonator's
    half bandwidth. An estimate: ngspice has no periodic noise analysis.
    """
    values = (output_noise, amplitude, offset, carrier, loaded_q)
    if not all(np.isfinite(v) and v > 0 for v in values):
        raise MeasureError("every input must be positive and finite")
    floor = output_noise / amplitude ** 2
    upconversion = 1.0 + (carrier / (2.0 * loaded_q * offset)) ** 2
    return 10.0 * np.log10(floor * upconversion)


def loaded_q(unloaded_q, motional_resistance, input_resistance, output_resistance):
    """Q loaded by the amplifier's input and output resistances."""
    if min(unloaded_q, motional_resistance) <= 0 or min(input_resistance, output_resistance) < 0:
        raise MeasureError("Q and resistances must be positive")
    return unloaded_q * motional_resistance / (motional_resistance + input_resistance + output_resistance)
