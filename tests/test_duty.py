from pathlib import Path

import numpy as np
import pytest

from celbench import duty, measure, pfd

VDD = 0.665
CASES = Path(__file__).parent / "cases"
PERIOD = 500e-12
EDGE = 20e-12
OPEN = duty.GATE_OPEN
CLOSE = duty.GATE_CLOSE
FIRST = 1.1e-9
STOP = 4.9e-9
STEP = 1e-12


# SYNTHETIC TILE CLOCK

def clock(high_share=0.5, pulses=6, first=FIRST, changes=None, stop=STOP, levels=None):
    """Trapezoid pulses every PERIOD from first, high for high_share of it at vdd / 2, with
    equal linear edges, low before and after. changes maps a pulse to its own (start, high
    time), and levels maps a pulse to its peak, for runts and cut pulses."""
    changes = changes or {}
    levels = levels or {}
    points = [(0.0, 0.0)]
    for k in range(pulses):
        start, high = changes.get(k, (first + k * PERIOD, high_share * PERIOD))
        peak = levels.get(k, VDD)
        # the 50 % crossings lie half an edge into each ramp
        rise = start - EDGE / 2
        fall = start + high - EDGE / 2
        points += [(rise, 0.0), (rise + EDGE, peak), (fall, peak), (fall + EDGE, 0.0)]
    points.append((stop, 0.0))
    times, values = zip(*points)
    time = np.arange(0.0, stop, STEP)
    return time, np.interp(time, times, values)


def result(time, value):
    return duty.seed_result(time, value, VDD, OPEN, CLOSE)


# DUTY CYCLE

def test_a_47_percent_clock_reads_47_percent_and_a_3_percent_error():
    answer = result(*clock(0.47))
    assert answer["duty"] == pytest.approx(47.0, abs=0.01)
    assert answer["error"] == pytest.approx(3.0, abs=0.01)
    assert answer["failures"] == []


def test_a_53_percent_clock_reads_the_high_phase_not_the_low_one():
    answer = result(*clock(0.53))
    assert answer["duty"] == pytest.approx(53.0, abs=0.01)
    assert answer["error"] == pytest.approx(3.0, abs=0.01)


def test_the_duty_cycle_leaves_out_the_first_and_last_pulses():
    # the first and last pulses are 8 % longer, within the whole-pulse check, and must not count
    changes = {0: (FIRST, 0.54 * PERIOD), 5: (FIRST + 5 * PERIOD, 0.54 * PERIOD)}
    answer = result(*clock(0.5, changes=changes))
    assert answer["duty"] == pytest.approx(50.0, abs=0.01)
    assert answer["cycle_duties"].size == 3
    assert answer["settled_period"] == pytest.approx(PERIOD, rel=1e-4)


def test_duty_cycle_of_known_edges():
    rises = np.array([0.0, 1.0, 2.0, 3.0])
    falls = np.array([0.4, 1.4, 2.4])
    assert duty.duty_cycle(rises, falls) == pytest.approx(40.0)
    with pytest.raises(ValueError):
        duty.duty_cycle(rises, np.array([0.4, 1.4, 3.5]))
    with pytest.raises(ValueError):
        duty.duty_cycle(rises[:1], falls[:1])


# WORST SEED

def test_the_worst_seed_is_the_furthest_from_50_percent_in_either_order():
    duties = {1: 51.2, 2: 48.0, 3: 50.5}
    assert duty.worst(duties) == (2, pytest.approx(2.0))
    assert duty.worst(dict(reversed(list(duties.items())))) == (2, pytest.approx(2.0))


def test_the_worst_seed_is_picked_above_50_percent_too():
    duties = {4: 49.0, 5: 52.5}
    assert duty.worst(duties) == (5, pytest.approx(2.5))
    assert duty.worst({5: 52.5, 4: 49.0}) == (5, pytest.approx(2.5))


@pytest.mark.parametrize("duties", [{}, {1: float("nan")}, {1: 50.0, 2: 0.0}, {1: 120.0}])
def test_no_or_impossible_duty_cycles_fail(duties):
    with pytest.raises(ValueError):
        duty.worst(duties)


# GATE CHECKS

def test_a_clean_open_and_close_passes():
    answer = result(*clock(0.5))
    assert answer["failures"] == []
    assert answer["pulses"] == 6
    assert answer["first"] == (pytest.approx(1.0, abs=1e-3), pytest.approx(1.0, abs=1e-3))


def test_a_short_first_pulse_after_the_gate_opens_is_caught():
    answer = result(*clock(0.5, changes={0: (FIRST, 0.3 * PERIOD)}))
    assert any(failure.startswith("pulse 0: high") for failure in answer["failures"])


def test_a_runt_after_the_gate_opens_is_caught():
    # a pulse that crosses vdd / 2 but stops at 60 % of vdd
    answer = result(*clock(0.5, levels={0: 0.6 * VDD}))
    assert any(failure.startswith("a runt") for failure in answer["failures"])


def test_a_runt_below_the_threshold_is_caught():
    # 30 % of vdd never reaches vdd / 2, so only the runt check can see it
    changes = {0: (FIRST - 0.6 * PERIOD, 0.1 * PERIOD)}
    answer = result(*clock(0.5, pulses=7, changes=changes, levels={0: 0.3 * VDD}))
    assert [failure for failure in answer["failures"] if failure.startswith("a runt")]


def test_a_last_pulse_cut_short_before_the_gate_closes_is_caught():
    answer = result(*clock(0.5, changes={5: (FIRST + 5 * PERIOD, 0.35 * PERIOD)}))
    assert any(failure.startswith("pulse 5: high") for failure in answer["failures"])


def test_a_short_period_into_the_last_pulse_is_caught():
    # the last pulse comes 20 % early, so its low phase and the cycle before it are short
    changes = {5: (FIRST + 4.8 * PERIOD, 0.5 * PERIOD)}
    failures = result(*clock(0.5, changes=changes))["failures"]
    assert any(failure.startswith("cycle 4: period") for failure in failures)
    assert any(failure.startswith("pulse 5: low") for failure in failures)


def test_a_pulse_before_the_gate_opens_is_caught():
    answer = result(*clock(0.5, first=0.1e-9, pulses=9))
    assert any("before the gate opened" in failure for failure in answer["failures"])


def test_an_output_that_runs_long_after_the_gate_closes_is_caught():
    answer = result(*clock(0.5, pulses=9, stop=6.0e-9))
    assert any("after the gate closed" in failure for failure in answer["failures"])


def test_an_output_that_does_not_stop_fails():
    time, value = clock(0.5, pulses=20, stop=STOP)
    with pytest.raises(ValueError, match="did not close|do not pair|too soon"):
        result(time, value)


def test_too_few_pulses_fail():
    with pytest.raises(ValueError, match="pulses"):
        result(*clock(0.5, pulses=3))


def test_a_record_that_ends_at_the_last_pulse_fails():
    with pytest.raises(ValueError, match="too soon"):
        result(*clock(0.5, stop=FIRST + 5.6 * PERIOD))


def test_runt_times():
    time = np.arange(0.0, 1.0, 0.01)
    value = np.where((time > 0.2) & (time < 0.3), 0.3 * VDD, 0.0)
    value = np.where((time > 0.5) & (time < 0.7), VDD, value)
    assert duty.runts(time, value, VDD) == [pytest.approx(0.21)]


# INPUTS

def test_a_garbled_or_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", ["v(clk_out)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "missing.txt", ["v(clk_out)"])


def test_a_waveform_with_nan_fails():
    time, value = clock(0.5)
    value[2000] = np.nan
    with pytest.raises(ValueError):
        result(time, value)


def test_an_unreadable_operating_point_fails():
    with pytest.raises(ValueError):
        duty.nodeset_lines(".ic v(xstage.ck) = 0.1\nv(xstage.half) 0.2\n")
    with pytest.raises(ValueError):
        duty.nodeset_lines(".ic v(vdd) = 0.665\n")
    assert duty.nodeset_lines(".ic v(xstage.ck) = 0.1\n.ic v(vdd) = 0.7\n") == ".nodeset v(xstage.ck)=0.1\n"


# MISMATCH COPIES

def circuits_text():
    return "\n".join(pfd.read_netlist(spice_file) for spice_file in
                     (duty.spice.ROOT / "circuits" / f"{cell}.sp" for cell in ("cel_dco", "cel_outdiv")))


def test_every_finfet_of_cel_outdiv_and_of_each_ring_stage_gets_its_own_shift():
    text = circuits_text()
    cells = duty.seed_cells(text, 7, 0.015)
    outdiv = len(pfd.finfets(pfd.subckt(text, "cel_outdiv")))
    ring = len(pfd.finfets(pfd.subckt(text, "cel_dco")))
    stage = len(pfd.finfets(pfd.subckt(text, "cel_dco_stage")))
    shifts = [float(word.split("=")[1]) for word in cells.split() if word.startswith("delvtrand=")]
    assert len(shifts) == outdiv + ring + 5 * stage
    assert len(set(shifts)) == len(shifts)
    assert 0.010 < np.std(shifts) < 0.020
    for k in range(5):
        assert f"cel_dco_stage_s7_xstage{k}" in cells
    assert "cel_dco_stage " not in cells and "cel_dco_stage\n" not in cells
    assert "Xoutdiv VDD VSS ck pd gate_en clk_out cel_outdiv_s7" in cells


def test_seeds_differ_and_seed_0_has_no_mismatch():
    text = circuits_text()
    assert duty.seed_cells(text, 1, 0.015) != duty.seed_cells(text, 2, 0.015).replace("_s2", "_s1")
    nominal = duty.seed_cells(text, 0, 0.015)
    assert {float(word.split("=")[1]) for word in nominal.split() if word.startswith("delvtrand=")} == {0.0}
