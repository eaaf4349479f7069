import pytest

from celbench import spice

STOP = 2.158e-08
TAIL = "cel_final_time = 2.1580000000e-08\nNote: Simulation executed from .control section\n"


def log(collapse_at, step="1e-23"):
    return ("1 : condition met: stop  when time > 4.43e-09\ntran simulation interrupted\n"
            f"doAnalyses: TRAN:  Timestep too small; time = {collapse_at}, timestep = {step}:"
            ' trouble with node "vfine7#branch"\n\nsimulation aborted\n' + TAIL)


def test_a_clean_run_passes():
    spice.check_log(TAIL, "dco", "dco.log", STOP)


def test_a_remainder_step_at_the_stop_time_passes():
    spice.check_log(log("2.158e-08"), "dco", "dco.log", STOP)


def test_a_collapse_before_the_stop_time_fails():
    with pytest.raises(spice.SimulationError, match="aborted"):
        spice.check_log(log("7.55065e-09", "1.30213e-23"), "dco", "dco.log", STOP)


def test_a_real_step_at_the_stop_time_fails():
    with pytest.raises(spice.SimulationError, match="aborted"):
        spice.check_log(log("2.158e-08", "2e-15"), "dco", "dco.log", STOP)


def test_one_early_collapse_among_two_fails():
    text = log("2.158e-08").replace("doAnalyses", "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-23\ndoAnalyses", 1)
    with pytest.raises(spice.SimulationError, match="aborted"):
        spice.check_log(text, "dco", "dco.log", STOP)


def test_an_abort_without_a_collapse_line_fails():
    with pytest.raises(spice.SimulationError, match="aborted"):
        spice.check_log("simulation aborted\n" + TAIL, "dco", "dco.log", STOP)


def test_a_run_short_of_its_stop_or_without_a_final_time_fails():
    with pytest.raises(spice.SimulationError, match="stopped at"):
        spice.check_log(TAIL, "dco", "dco.log", 3e-8)
    with pytest.raises(spice.SimulationError, match="no final time"):
        spice.check_log("Note: Simulation executed from .control section\n", "dco", "dco.log", STOP)
