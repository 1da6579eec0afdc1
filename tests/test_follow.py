"""Following a bench from its logs"""

import io
import shutil
from pathlib import Path

import pytest

from bench.follow import Follower, percent, reference, spice_number, step_name, stop_time

CASES = Path(__file__).parent / "cases"


def test_spice_numbers_with_scales():
    assert spice_number("4e-06") == pytest.approx(4e-6)
    assert spice_number("20p") == pytest.approx(20e-12)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("2us") == pytest.approx(2e-6)
    for text in ("", "abc", "1.2.3", "5x"):
        with pytest.raises(ValueError):
            spice_number(text)


def test_stop_time_of_the_loop_deck():
    assert stop_time((CASES / "follow_loop.sp").read_text()) == pytest.approx(2e-6)
    with pytest.raises(ValueError):
        stop_time(".control\nac lin 1 940meg 940meg\n.endc\n")
    with pytest.raises(ValueError):
        stop_time("tran 10p two_us\n")


def test_reference_line_to_percentage():
    running = (CASES / "follow_loop_running.log").read_text()
    assert reference(running) == pytest.approx(5.0256e-7)
    assert percent(running, 2e-6) == pytest.approx(25.128)
    assert percent("Note: Starting dynamic gmin stepping\n", 2e-6) == 0.0
    assert percent(" Reference value :  e-07\r Reference value : \r", 2e-6) == 0.0


def test_counted_rows_end_the_transient():
    done = (CASES / "follow_loop_done.log").read_text()
    assert reference(done) == pytest.approx(1.9987e-6)
    assert percent(done, 2e-6) == 100.0


def test_step_names_from_the_command_log():
    lines = (CASES / "follow_command.log").read_text().splitlines()
    steps = [step_name(line) for line in lines]
    assert steps == [("codes", "trim search"), None, ("pump_alone", "pump settling alone"), None,
                     ("loop", "closed loop from the kick")]
    assert step_name("running tail at ss_hot") == ("tail", "tail")
    assert step_name("running loop") is None


def test_follower_reports_steps_and_progress(tmp_path):
    shutil.copy(CASES / "follow_command.log", tmp_path / "command.log")
    shutil.copy(CASES / "follow_loop.sp", tmp_path / "loop.sp")
    shutil.copy(CASES / "follow_loop_running.log", tmp_path / "loop.log")
    output = io.StringIO()
    follower = Follower(tmp_path, output)
    follower.started = 0.0
    follower.poll()
    printed = [line.split("] ", 1)[1] for line in output.getvalue().splitlines()]
    assert printed == [
        "trim search",
        "  trim code 5: |Zt| 348.1 kOhm at 175.5 deg",
        "pump settling alone",
        "  unloaded_vp_v = 3.91234",
        "closed loop from the kick",
        "  closed loop from the kick: 25% (0.503 of 2 us simulated)",
    ]

    # the end of the transient comes before what the bench printed after it, and nothing repeats
    shutil.copy(CASES / "follow_loop_done.log", tmp_path / "loop.log")
    with (tmp_path / "command.log").open("a") as command:
        command.write("ringdown_tau_us = 2.03307\ngrowth_tau_us = 0.4")
    follower.poll()
    follower.poll()
    printed = [line.split("] ", 1)[1] for line in output.getvalue().splitlines()]
    assert printed[6:] == ["  closed loop from the kick: 100% (2 of 2 us simulated)", "measurement",
                           "  ringdown_tau_us = 2.03307"]


def test_follower_ignores_a_stale_folder(tmp_path):
    shutil.copy(CASES / "follow_command.log", tmp_path / "command.log")
    output = io.StringIO()
    Follower(tmp_path / "absent", output).poll()
    stale = Follower(tmp_path, output)
    stale.started = (tmp_path / "command.log").stat().st_mtime + 10
    stale.poll()
    printed = [line.split("] ", 1)[1] for line in output.getvalue().splitlines()]
    assert printed == ["preparing the cells and the netlists"] * 2
