import threading

import numpy as np
import pytest

from celbench import dco, measure, spice

PERIOD = 500e-12
AT = 3.0e-9  # on an edge of the source, as the end of a sweep window is
STOP = 8e-9


def pulse_deck(control):
    return ("first window of a 2 GHz pulse\n"
            ".subckt source out\n"
            f"Vring ring4 0 pulse(0 0.7 0 20p 20p {PERIOD / 2 - 20e-12:.4e} {PERIOD:.4e})\n"
            "Rout ring4 out 1k\n"
            ".ends\n"
            "Xdco load source\nCload load 0 1f\n"
            + control + ".end\n")


def rise_frequency(path):
    data = measure.read_wrdata(path, ["v(xdco.ring4)"])
    rises = measure.crossings(data["time"], data["v(xdco.ring4)"], 0.35, "rise")
    return (rises.size - 1) / (rises[-1] - rises[0]), data["time"]


# NGSPICE

def test_the_first_window_comes_from_the_same_time_points_as_the_whole_run(tmp_path):
    tran = f"tran 10p {STOP:.4e} 0 7p"
    reported = []
    dco.first_window(lambda: spice.run(pulse_deck(dco.first_window_control(tran, AT, "all.txt")),
                                       tmp_path / "halted", "halted", STOP),
                     tmp_path / "halted", rise_frequency, reported.append)
    spice.run(pulse_deck(spice.control_block(tran, ["v(xdco.ring4)"], "all.txt")), tmp_path / "plain", "plain", STOP)

    (freq, first_time), = reported
    assert freq == pytest.approx(1 / PERIOD, rel=1e-3)
    assert AT < first_time[-1] <= AT + 7.001e-12
    halted = measure.read_wrdata(tmp_path / "halted" / "all.txt", ["v(xdco.ring4)"])
    plain = measure.read_wrdata(tmp_path / "plain" / "all.txt", ["v(xdco.ring4)"])
    assert np.array_equal(halted["time"], plain["time"])
    assert np.array_equal(halted["v(xdco.ring4)"], plain["v(xdco.ring4)"])
    assert np.array_equal(first_time, plain["time"][:first_time.size])


# REPORTING

def write_first(folder, text="time v(xdco.ring4)\n0 0\n1e-9 0.7\n"):
    (folder / dco.FIRST_FILE).write_text(text)
    (folder / dco.FIRST_DONE).write_text(text)


def test_the_first_window_is_reported_while_the_run_goes_on(tmp_path):
    events, finish = [], threading.Event()

    def run():
        write_first(tmp_path)
        if not finish.wait(10):
            events.append("run timed out")
        events.append("run ended")
        return "result"

    def report(value):
        events.append(f"first {value}")
        finish.set()

    assert dco.first_window(run, tmp_path, lambda path: path.read_text().count("\n"), report) == "result"
    assert events == ["first 3", "run ended"]


def test_a_run_without_a_first_window_fails_and_old_files_do_not_count(tmp_path):
    write_first(tmp_path)
    reported = []
    with pytest.raises(spice.SimulationError, match="wrote no first window"):
        dco.first_window(lambda: None, tmp_path, lambda path: 1.0, reported.append)
    assert reported == []


def test_a_garbled_first_window_fails(tmp_path):
    reported = []

    def read(path):
        return measure.read_wrdata(path, ["v(xdco.ring4)"])

    with pytest.raises(spice.SimulationError, match="first window"):
        dco.first_window(lambda: write_first(tmp_path, "time v(xdco.ring4)\n0 0\n1e-9\n"), tmp_path, read,
                         reported.append)
    assert reported == []


def test_a_failed_run_reports_nothing_and_keeps_its_error(tmp_path):
    def run():
        raise spice.SimulationError("halted: ngspice exit 1")

    reported = []
    with pytest.raises(spice.SimulationError, match="exit 1"):
        dco.first_window(run, tmp_path, lambda path: 1.0, reported.append)
    assert reported == []
