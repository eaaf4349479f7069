import pytest

from celbench import loop, spice

FIRST_REF = 6e-9
COUNT = 40
HOLD = 5


def hold_deck(lock_rise, hold):
    """lock_l rising at lock_rise, the reference placed at FIRST_REF, COUNT cycles at most."""
    lock = "0" if lock_rise is None else f"pwl(0 0 {lock_rise:.6e} 0 {lock_rise + 10e-12:.6e} 0.7)"
    return ("settling run's end after lock\n"
            f"Vlock lock_l 0 {lock}\nRlock lock_l 0 1k\nClock lock_l 0 1f\n"
            ".control\nstop when time > 5n\ntran 10p 1u 0 50p\n"
            f"let cel_first_ref = {FIRST_REF:.6e}\n"
            f"let cel_end = cel_first_ref + {(COUNT + 0.5) * loop.T_REF:.6e}\n"
            "delete all\n"
            + loop.run_to_end(0.35, hold)
            + "let cel_final_time = time[length(time)-1]\nprint cel_final_time\n.endc\n.end\n")


def held(tmp_path, lock_rise, hold=HOLD):
    text = spice.run(hold_deck(lock_rise, hold), tmp_path, "hold", 0.0)
    final = float(spice.FINAL_TIME.search(text).group(1))
    return loop.run_cycles(text, COUNT), final


@pytest.mark.parametrize("lock_rise, cycles", [(30e-9, 12), (33e-9, 12), (35e-9, 13), (50e-9, 17)])
def test_run_ends_hold_cycles_after_lock(tmp_path, lock_rise, cycles):
    # lock in the cycle after reference edge k ends the run hold and a half cycles after edge k + 1
    count, final = held(tmp_path, lock_rise)
    assert count == cycles
    assert final == pytest.approx(FIRST_REF + (cycles + 0.5) * loop.T_REF, abs=20e-12)


def test_run_without_lock_goes_to_its_count(tmp_path):
    count, final = held(tmp_path, None)
    assert count == COUNT
    assert final == pytest.approx(FIRST_REF + (COUNT + 0.5) * loop.T_REF, abs=20e-12)


def test_late_lock_does_not_extend_the_run(tmp_path):
    count, _ = held(tmp_path, FIRST_REF + (COUNT - 2) * loop.T_REF)
    assert count == COUNT


def test_run_without_hold_ignores_lock(tmp_path):
    count, _ = held(tmp_path, 30e-9, hold=0)
    assert count == COUNT


def test_only_the_settling_run_stops_at_lock():
    settle = loop.placement(0.7, 4e-9, -50e-12, 140, "run.txt", ["v(xa.fb)"], "3p", hold=32)
    transistor = loop.placement(0.7, 4e-9, 0.0, 10, "run.txt", ["v(xa.fb)"], "3p", True, 20e-12)
    assert "stop when v(lock_l) > 0.3500" in settle
    assert "+ 32 + 0.5)" in settle
    assert "lock_l" not in transistor
    assert "print cel_cycles" in transistor


@pytest.mark.parametrize("text", ["", "cel_cycles = 0.000000e+00\n", "cel_cycles = 4.100000e+01\n",
                                  "cel_cycles = 1.250000e+01\n", "cel_cycles = nan\n"])
def test_missing_or_impossible_cycle_count_fails(text):
    with pytest.raises(spice.SimulationError):
        loop.run_cycles(text, COUNT)


def test_cycle_count_is_read():
    assert loop.run_cycles("x = 1\ncel_cycles = 3.200000e+01\n", COUNT) == 32
