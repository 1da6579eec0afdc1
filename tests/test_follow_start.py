"""Start-up file of the loop bench"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# load the plot script, which sits in doc/ outside any package
spec = importlib.util.spec_from_file_location("plot_start", ROOT / "doc/plot_start.py")
plot_start = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_start)


def test_reads_time_envelope_and_vp():
    time, envelope, vp = plot_start.read_start(CASES / "start.csv")
    assert time == pytest.approx([100e-9, 110e-9, 120e-9])
    assert envelope == pytest.approx([1e-6, 1.02e-6, 1.0404e-6])
    assert vp == pytest.approx([3.9, 3.9, 3.900001])


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        plot_start.read_start(tmp_path / "start.csv")
    with pytest.raises(ValueError):
        plot_start.read_start(CASES / "start_garbled.csv")
    (tmp_path / "start.csv").write_text("time_s,vp_v,envelope_v\n1e-7,3.9,1e-6\n2e-7,3.9,2e-6\n")
    with pytest.raises(ValueError):
        plot_start.read_start(tmp_path / "start.csv")


@pytest.mark.parametrize("row", ["1.05e-07,1e-06,3.9", "1.3e-07,0,3.9", "1.3e-07,nan,3.9"])
def test_unsorted_or_empty_envelope_fails(tmp_path, row):
    text = (CASES / "start.csv").read_text() + row + "\n"
    (tmp_path / "start.csv").write_text(text)
    with pytest.raises(ValueError):
        plot_start.read_start(tmp_path / "start.csv")


def test_plot_is_written(tmp_path):
    pytest.importorskip("matplotlib")
    picture = tmp_path / "start.png"
    plot_start.plot(CASES / "start.csv", picture)
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
