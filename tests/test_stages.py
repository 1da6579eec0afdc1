"""Stage lags along a probed chain"""

import numpy as np
import pytest

from measure.stages import stage_lags
from measure.waveform import MeasureError


def pole(lag_deg, gain=1.0):
    """A single pole seen at the frequency where it lags lag_deg."""
    return gain / (1 + 1j * np.tan(np.radians(lag_deg)))


def test_single_poles_and_an_inversion():
    chain = {"in": 1.0, "a": pole(45, 2.0)}
    chain["b"] = -chain["a"] * pole(30)
    stages = stage_lags(chain, ["in", "a", "b"], [1, -1])
    assert stages[0][0] == "in_a"
    assert stages[0][1] == pytest.approx(2 / np.sqrt(2), rel=1e-6)
    assert stages[0][2] == pytest.approx(45.0)
    assert stages[1][2] == pytest.approx(30.0)
    assert stages[1][1] == pytest.approx(np.cos(np.radians(30)), rel=1e-6)


def test_wrong_sign_reads_near_180():
    chain = {"in": 1.0, "a": -pole(10)}
    assert stage_lags(chain, ["in", "a"], [1])[0][2] == pytest.approx(-170.0)
    assert stage_lags(chain, ["in", "a"], [-1])[0][2] == pytest.approx(10.0)


def test_lead_is_negative_and_order_matters():
    chain = {"x": 1.0, "y": np.exp(1j * np.radians(20))}
    assert stage_lags(chain, ["x", "y"], [1])[0][2] == pytest.approx(-20.0)
    assert stage_lags(chain, ["y", "x"], [1])[0][2] == pytest.approx(20.0)


def test_bad_inputs_fail():
    chain = {"x": 1.0, "y": 0.5j}
    with pytest.raises(MeasureError):
        stage_lags(chain, ["x", "z"], [1])
    with pytest.raises(MeasureError):
        stage_lags(chain, ["x"], [])
    with pytest.raises(MeasureError):
        stage_lags(chain, ["x", "y"], [2])
    with pytest.raises(MeasureError):
        stage_lags(chain, ["x", "y"], [1, 1])
    with pytest.raises(MeasureError):
        stage_lags({"x": 1.0, "y": complex(float("nan"), 0)}, ["x", "y"], [1])
    with pytest.raises(MeasureError):
        stage_lags({"x": 0.0, "y": 1.0}, ["x", "y"], [1])
