"""Handoff envelope change and VP ripple"""

import numpy as np
import pytest

from measure.envelope import envelope_change_pct
from measure.waveform import MeasureError, ripple_pp

CLOCK = 10e-9


def test_change_counts_the_last_window_against_the_handed_amplitude():
    # model hands 0.575 Vpp, transistors settle at 0.50 Vpp with a 106 ns time constant
    centres = np.arange(0.1e-6, 1.9e-6, 10e-9)
    amplitude = 0.25 + 0.0375 * np.exp(-centres / 106e-9)
    assert envelope_change_pct(amplitude, 0.2875) == pytest.approx(13.04, abs=0.3)


def test_change_picks_the_largest_deviation_in_either_direction():
    assert envelope_change_pct([0.25, 0.20, 0.26], 0.25) == pytest.approx(20.0)
    assert envelope_change_pct([0.25, 0.26, 0.20], 0.25) == pytest.approx(20.0)
    assert envelope_change_pct([0.25, 0.30, 0.24], 0.25) == pytest.approx(20.0)


def test_change_rejects_garbled_input():
    with pytest.raises(MeasureError):
        envelope_change_pct([], 0.25)
    with pytest.raises(MeasureError):
        envelope_change_pct([0.25, np.nan], 0.25)
    with pytest.raises(MeasureError):
        envelope_change_pct([0.25], 0.0)


def record(ripple=0.0, ring=0.0, drift=0.0, length=1e-6, step=20e-12):
    time = np.arange(0, length, step)
    level = 1.7 + drift * time / length + ring * np.sin(2 * np.pi * 4.67e6 * time)
    return time, level + 0.5 * ripple * np.sign(np.sin(2 * np.pi * time / CLOCK))


def test_ripple_reads_the_clock_ripple_peak_to_peak():
    time, vp = record(ripple=10e-3)
    assert ripple_pp(time, vp, CLOCK, 0.2e-6) == pytest.approx(10e-3, rel=0.05)
    time, vp = record(ripple=5e-3)
    assert ripple_pp(time, vp, CLOCK, 0.2e-6) == pytest.approx(5e-3, rel=0.05)


def test_ripple_leaves_out_drift_and_slow_ringing():
    time, vp = record(ripple=4e-3, ring=20e-3, drift=50e-3)
    assert ripple_pp(time, vp, CLOCK, 0.2e-6) == pytest.approx(4e-3, rel=0.3)


def test_ripple_rejects_short_or_garbled_records():
    time, vp = record(ripple=4e-3)
    with pytest.raises(MeasureError):
        ripple_pp(time, vp, CLOCK, time[-1] - CLOCK)
    with pytest.raises(MeasureError):
        ripple_pp(time, vp[:-1], CLOCK, 0.0)
    with pytest.raises(MeasureError):
        ripple_pp(time, vp, 0.0, 0.0)
