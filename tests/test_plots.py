"""Datasheet readers and figures"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# Transimpedance sweeps

def test_sweeps_give_each_code_at_the_carrier():
    print("sweeps: |Zt| and phase of every code at 940 MHz")
    frequency, magnitude, phase = plots.read_sweeps(CASES / "sweeps_small.txt")
    assert magnitude.shape == phase.shape == (8, 5)
    assert plots.at_frequency(frequency, magnitude, 940e6) == pytest.approx(300e3 + 10e3 * np.arange(8))
    assert plots.at_frequency(frequency, phase, 940e6) == pytest.approx(150.0 + 8.0 * np.arange(8))
    assert plots.at_frequency(frequency, phase, 950e6)[0] == pytest.approx(151.0)
    with pytest.raises(plots.InputError):
        plots.at_frequency(frequency, phase, 1.2e9)


def test_sweeps_reject_swapped_columns_and_garbage(tmp_path):
    print("sweeps: swapped header, text in a cell, missing file")
    lines = (CASES / "sweeps_small.txt").read_text().splitlines()
    swapped = lines[0].replace("zt_ohm_code0 phase_deg_code0", "phase_deg_code0 zt_ohm_code0")
    with pytest.raises(plots.InputError):
        plots.read_sweeps(write(tmp_path, "swapped.txt", "\n".join([swapped] + lines[1:])))
    garbled = lines[:2] + [lines[2].replace(lines[2].split()[3], "oops", 1)] + lines[3:]
    with pytest.raises(plots.InputError):
        plots.read_sweeps(write(tmp_path, "garbled.txt", "\n".join(garbled)))
    with pytest.raises(plots.InputError):
        plots.read_sweeps(tmp_path / "absent.txt")


# values.csv

def test_amplitude_points_keep_corner_and_sample_order():
    print("values: corners in table order, samples by number")
    corners, samples = plots.amplitude_points(plots.read_values(CASES / "values_small.csv"))
    assert corners == pytest.approx([0.49, 0.48, 0.47, 0.51])
    assert samples == pytest.approx([0.55, 0.52, 0.41])


def test_values_reject_a_missing_corner_or_a_garbled_value(tmp_path):
    print("values: missing corner, bad number, wrong columns")
    text = (CASES / "values_small.csv").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("amplitude,ss_hot"))
    with pytest.raises(plots.InputError):
        plots.amplitude_points(plots.read_values(write(tmp_path, "missing.csv", without)))
    with pytest.raises(plots.InputError):
        plots.read_values(write(tmp_path, "garbled.csv", text.replace("0.49,Vpp", "x0.49,Vpp")))
    with pytest.raises(plots.InputError):
        plots.read_values(write(tmp_path, "columns.csv", "name,corner,figure\na,tt,1\n"))
    with pytest.raises(plots.InputError):
        plots.read_values(tmp_path / "absent.csv")


def test_trim_table_gives_code_magnitude_and_phase():
    print("values: trim table")
    lines = plots.trim_table(plots.read_values(CASES / "values_small.csv"))
    assert lines[2] == "| tt | 5 | 348.1 | 175.5 |"
    assert lines[4] == "| ss_hot | 7 | 182.2 | 171.8 |"
    values = plots.read_values(CASES / "values_small.csv")
    del values["phase"]["ff_hot"]
    with pytest.raises(plots.InputError):
        plots.trim_table(values)


def test_codes_table_reads_each_corner_at_the_carrier():
    print("sweeps: code table over two corners")
    lines = plots.codes_table({"tt": CASES / "sweeps_small.txt", "ff_hot": CASES / "sweeps_small.txt"})
    assert lines[0].startswith("| code | tt abs(Zt) (kOhm) | tt phase (deg) | ff_hot")
    assert lines[5] == "| 3 | 330.0 | 174.0 | 330.0 | 174.0 |"
    assert len(lines) == 2 + 8


def test_results_table_names_bench_and_source():
    print("values: results table rows")
    lines = plots.results_table(plots.read_values(CASES / "values_small.csv"), plots.spec_rows())
    assert "| transimpedance | min 300 | kOhm | tia_ac | extracted tia | 348.1 | 246.4 | 182.2 | 373.7 |  |" in lines
    assert any(line.startswith("| amplitude_mismatch |") and "0.41 to 0.55 (3 runs)" in line for line in lines)
    assert any(line.startswith("| settling |") and line.endswith("| no figure |") for line in lines)
    assert any(line.startswith("| phase_noise (stretch) |") and "Leeson estimate" in line for line in lines)


# Capture

def test_capture_columns_by_name():
    print("capture: synthetic file")
    columns = plots.read_capture(CASES / "capture_synthetic.txt")
    assert np.diff(columns["time_s"]) == pytest.approx(50e-9)
    assert columns["transistor_vpp"][-1] == pytest.approx(0.5, abs=0.01)
    assert columns["model_vp_v"][0] == pytest.approx(4.29, abs=0.01)


def test_capture_rejects_bad_headers_and_values(tmp_path):
    print("capture: swapped columns, negative amplitude, time backwards")
    text = (CASES / "capture_synthetic.txt").read_text().splitlines()
    swapped = text[0].replace("transistor_vpp transistor_vp_v", "transistor_vp_v transistor_vpp")
    with pytest.raises(plots.InputError):
        plots.read_capture(write(tmp_path, "swapped.txt", "\n".join([swapped] + text[1:])))
    with pytest.raises(plots.InputError):
        plots.read_capture(write(tmp_path, "negative.txt", "\n".join(text[:1] + ["0 -0.1 4 0.1 4", "5e-08 0.1 4 0.1 4"])))
    with pytest.raises(plots.InputError):
        plots.read_capture(write(tmp_path, "backwards.txt", "\n".join(text[:1] + ["5e-08 0.1 4 0.1 4", "0 0.1 4 0.1 4"])))
    with pytest.raises(plots.InputError):
        plots.read_capture(write(tmp_path, "headless.txt", "\n".join(text[1:])))


# Pin loads

def test_largest_load_over_corners_in_both_orders():
    print("pin load: known answers, corners in both orders")
    tt = plots.read_pin_load(CASES / "pin_load_tt.txt")
    hot = plots.read_pin_load(CASES / "pin_load_ss_hot.txt")
    assert plots.largest_load({"tt": tt}, "sense") == (50, 100)
    assert plots.largest_load({"tt": tt}, "drive") == (100, None)
    for tables in ({"tt": tt, "ss_hot": hot}, {"ss_hot": hot, "tt": tt}):
        assert plots.largest_load(tables, "sense") == (0, 5)
        assert plots.largest_load(tables, "drive") == (10, 50)


def test_largest_load_needs_every_load_below_to_pass():
    print("pin load: a pass after a miss does not count")
    rows = [("none", 0, 5, 300, 175), ("sense", 10, 6, 300, 195), ("sense", 20, 6, 300, 185)]
    assert plots.largest_load({"tt": rows}, "sense") == (0, 10)
    rows[0] = ("none", 0, 5, 300, 165)
    assert plots.largest_load({"tt": rows}, "sense") == (None, 0)


def test_pin_load_rejects_garbage(tmp_path):
    print("pin load: bad code, text, no unloaded row, wrong header")
    text = (CASES / "pin_load_tt.txt").read_text()
    with pytest.raises(plots.InputError):
        plots.read_pin_load(write(tmp_path, "code.txt", text.replace("sense 10 6", "sense 10 9")))
    with pytest.raises(plots.InputError):
        plots.read_pin_load(write(tmp_path, "text.txt", text.replace("186.1", "deg")))
    with pytest.raises(plots.InputError):
        plots.read_pin_load(write(tmp_path, "none.txt", text.replace("none 0 5 348.131 175.529\n", "")))
    with pytest.raises(plots.InputError):
        plots.read_pin_load(write(tmp_path, "header.txt", text.replace("code zt_kohm", "zt_kohm code")))
    with pytest.raises(plots.InputError):
        plots.largest_load({}, "sense")


# Area

def test_netlist_areas_count_each_kind():
    print("area: devices of a small netlist")
    areas = plots.netlist_areas((CASES / "device_areas.spice").read_text())
    assert areas["block"]["mos"] == pytest.approx(1.0 + 2.0)
    assert areas["block"]["capacitor"] == pytest.approx(100.0)
    assert areas["block"]["resistor"] == pytest.approx(50.0)
    assert areas["block"]["npn"] == pytest.approx(2 * 0.07 * 0.9)
    assert areas["child"]["capacitor"] == pytest.approx(100.0)
    with pytest.raises(plots.InputError):
        plots.netlist_areas("* no subcircuit here\n")


def test_spice_numbers():
    print("area: SPICE scale suffixes")
    assert plots.spice_number("2u") == pytest.approx(2e-6)
    assert plots.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert plots.spice_number("34.6e-6") == pytest.approx(34.6e-6)
    with pytest.raises(plots.InputError):
        plots.spice_number("w")


def test_layout_area_of_a_drawn_box(tmp_path):
    print("area: bounding box of a small GDS")
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 10000, 20000))
    path = tmp_path / "box.gds"
    layout.write(str(path))
    assert plots.layout_area(path) == pytest.approx((10.0, 20.0, 200.0))
    with pytest.raises(plots.InputError):
        plots.layout_area(write(tmp_path, "garbled.gds", "not a layout"))


# Run folders and figures

def test_locate_finds_one_file_in_a_run_folder(tmp_path):
    print("locate: one file, none, two")
    (tmp_path / "spec/sweeps/tt").mkdir(parents=True)
    target = write(tmp_path / "spec/sweeps/tt", "sweeps.txt", "#\n")
    assert plots.locate(tmp_path, "sweeps.txt") == target
    with pytest.raises(plots.InputError):
        plots.locate(tmp_path, "capture.txt")
    (tmp_path / "spec/sweeps/ss_hot").mkdir(parents=True)
    write(tmp_path / "spec/sweeps/ss_hot", "sweeps.txt", "#\n")
    with pytest.raises(plots.InputError):
        plots.locate(tmp_path, "sweeps.txt")


def test_locate_all_finds_every_corner(tmp_path):
    print("locate: every capture of a run folder, none")
    for corner in ("tt", "ss_hot"):
        (tmp_path / "spec/capture" / corner).mkdir(parents=True)
        write(tmp_path / "spec/capture" / corner, "capture.txt", "#\n")
    found = plots.locate_all(tmp_path, "capture.txt")
    assert [plots.corner_of(path) for path in found] == ["ss_hot", "tt"]
    with pytest.raises(plots.InputError):
        plots.locate_all(tmp_path / "spec/sweeps", "capture.txt")


def test_figures_are_small(tmp_path):
    print("figures: size of each picture")
    outputs = [
        plots.plot_sweeps(CASES / "sweeps_small.txt", tmp_path / "transimpedance.png"),
        plots.plot_amplitude(CASES / "values_small.csv", tmp_path / "amplitude.png"),
        plots.plot_capture(CASES / "capture_synthetic.txt", tmp_path / "capture.png", "synthetic"),
    ]
    for output in outputs:
        assert 0 < output.stat().st_size < 100 * 1024
