import math
from pathlib import Path

import numpy as np
import pytest

from celbench import model

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
T_REF = 4 * NS


def clock(period, start, stop):
    return np.arange(start, stop, period)


# PARAMETER FILES

def test_read_params_good():
    params = model.read_params(CASES / "model_params_good.txt")
    assert params.corner == "tt"
    assert params.origin == "hand-written test input"
    assert params.scalars["kp_weight"] == 0.4
    assert params.freq(2, 0) == pytest.approx(1.5e9)
    assert params.freq(2, 127.5) == pytest.approx(1.5e9 * 1.1)
    assert params.fine_for(2, 1.5e9 * 1.1) == pytest.approx(127.5)
    assert not params.noise


def test_write_params_round_trip(tmp_path):
    params = model.read_params(CASES / "model_params_good.txt")
    model.write_params(tmp_path / "p.txt", params, "made by the round-trip test")
    again = model.read_params(tmp_path / "p.txt")
    assert again.origin == "made by the round-trip test"
    assert again.scalars == params.scalars
    for band in range(16):
        np.testing.assert_allclose(again.table[band][1], params.table[band][1], rtol=1e-9)


def test_bank_settling_table_round_trip(tmp_path):
    params = model.read_params(CASES / "model_params_settle_table.txt")
    assert params.scalars["band_settle"] == (("up", 5, 200.0, 100.0), ("down", 6, 50.0, 300.0))
    assert params.scalars["band_delay_ps"] == 400
    params.scalars["band_settle_note"] = ("bank settling by band and direction",)
    model.write_params(tmp_path / "p.txt", params, "made by the round-trip test")
    text = (tmp_path / "p.txt").read_text()
    assert text.splitlines()[1] == "# bank settling by band and direction"
    assert "band_settle down 6 50 300\n" in text
    again = model.read_params(tmp_path / "p.txt")
    assert again.scalars["band_settle"] == params.scalars["band_settle"]


@pytest.mark.parametrize("name, message", [
    ("model_params_settle_bad_band.txt", "cannot read 'band_settle down 0 50 300'"),
    ("model_params_settle_garbled.txt", "cannot read 'band_settle sideways 6 50 300'"),
    ("model_params_settle_twice.txt", "cannot read 'band_settle up 5 210 100'"),
    ("model_params_garbled.txt", "cannot read 'dco 4 128 fast'"),
    ("model_params_short_band.txt", "band 7 has 1 fine codes"),
    ("model_params_not_monotonic.txt", "band 3 is not increasing"),
    ("model_params_no_kp.txt", "missing kp_weight"),
    ("model_params_unknown_key.txt", "cannot read 'dco_gain 3'"),
    ("no_such_file.txt", "cannot read"),
])
def test_read_params_rejects(name, message):
    with pytest.raises(ValueError, match=message):
        model.read_params(CASES / name)


def test_band_for_picks_nearest_mid_code():
    params = model.read_params(CASES / "model_params_good.txt")
    # mid codes sit at 1.1 GHz times (1 + 0.25 b)
    assert params.band_for(1.1e9 * 1.75) == 3
    assert params.band_for(1.1e9 * 1.0) == 0


# TRACES

def test_read_trace_good():
    trace = model.read_trace(CASES / "model_trace_good.txt", "cel_model_bench: errors = 2\n")
    np.testing.assert_allclose(trace.ref, [2 * NS, 6 * NS])
    np.testing.assert_allclose(trace.fb, [2.0105 * NS, 6.005 * NS])
    assert list(trace.state["fine"]) == [128, 129]
    assert list(trace.state["lock"]) == [0, 1]
    assert list(trace.state["pbb"]) == [1, 0]
    assert list(trace.state["gear"]) == [6, 2]
    assert trace.reads == [(pytest.approx(3 * NS), 0x1C, 0x1009)]
    assert trace.refused == [(pytest.approx(7 * NS), 0x04)]
    assert trace.error_count == 2
    assert trace.synchronous == pytest.approx(2.005 * NS)


def test_read_trace_garbled():
    with pytest.raises(ValueError, match="cannot read 'F 4000.0 9 128 0'"):
        model.read_trace(CASES / "model_trace_garbled.txt", "cel_model_bench: errors = 0\n")


def test_read_trace_unfinished_run():
    with pytest.raises(ValueError, match="did not finish"):
        model.read_trace(CASES / "model_trace_good.txt", "cel_model: cannot open parameter file\n")


# PERIODS AND RAMPS

def test_settled_period():
    edges = clock(500 * PS, 0, 1000 * NS)
    assert model.settled_period(edges, 100 * NS, 200 * NS) == pytest.approx(500 * PS)
    with pytest.raises(ValueError, match="fewer than three"):
        model.settled_period(edges, 100 * NS, 100.6 * NS)


def ramp_clock(levels, dwell, shorts=None):
    """Output clock at 2 T_REF / N for one level a dwell; shorts maps a level's index to the
    factor that shortens its first period, just after the step into it."""
    shorts = shorts or {}
    edges, times = [0.0], []
    for index, n in enumerate(levels):
        period = 2 * T_REF / n
        if index:
            times.append(edges[-1])
        step = period * shorts.get(index, 1.0)
        while edges[-1] + step < (index + 1) * dwell:
            edges.append(edges[-1] + step)
            step = period
    steps = [(time, levels[k], levels[k + 1]) for k, time in enumerate(times)]
    return np.array(edges), steps


def test_ramp_min_period_known():
    edges, steps = ramp_clock([8, 9, 10, 9, 8], 200 * NS)
    assert model.ramp_min_period_pct(edges, steps) == pytest.approx(100.0, abs=1e-6)
    edges, steps = ramp_clock([8, 9, 10, 9, 8], 200 * NS, {2: 0.95})
    assert model.ramp_min_period_pct(edges, steps) == pytest.approx(95.0, abs=1e-6)
    edges, steps = ramp_clock([8, 9, 10, 9, 8], 200 * NS, {2: 0.475})
    assert model.ramp_min_period_pct(edges, steps) == pytest.approx(47.5, abs=1e-6)


def test_ramp_min_period_higher_frequency_reference():
    # just after the step from 9 down to 8 the reference is the settled period at N = 9
    edges, steps = ramp_clock([9, 8, 9], 200 * NS, {1: 0.96 * 8 / 9})
    assert model.ramp_min_period_pct(edges, steps) == pytest.approx(96.0, abs=1e-6)


def test_ramp_min_period_worst_in_both_orders():
    for shorts in ({1: 0.97, 2: 0.96}, {1: 0.96, 2: 0.97}):
        edges, steps = ramp_clock([8, 9, 10, 9, 8], 200 * NS, shorts)
        assert model.ramp_min_period_pct(edges, steps) == pytest.approx(96.0, abs=1e-6)


def test_ramp_min_period_rejects():
    edges, steps = ramp_clock([8, 9], 200 * NS)
    with pytest.raises(ValueError, match="no ramp steps"):
        model.ramp_min_period_pct(edges, [])
    with pytest.raises(ValueError, match="increasing"):
        model.ramp_min_period_pct(edges[::-1], steps)
    with pytest.raises(ValueError, match="step times"):
        model.ramp_min_period_pct(edges, steps + steps)


def test_ramp_periods_known():
    edges, steps = ramp_clock([8, 9, 10, 9, 8], 200 * NS)
    shortest, where, below = model.ramp_periods(edges, steps)
    assert shortest == pytest.approx(100.0, abs=1e-6) and below == 0
    edges, steps = ramp_clock([8, 9, 10, 9, 8], 200 * NS, {2: 0.95})
    assert model.ramp_periods(edges, steps) == (pytest.approx(95.0, abs=1e-6), steps[1], 1)
    edges, steps = ramp_clock([8, 9, 10, 9, 8], 200 * NS, {2: 0.475})
    assert model.ramp_periods(edges, steps)[0] == pytest.approx(47.5, abs=1e-6)


def test_ramp_periods_judge_the_periods_before_the_first_step():
    edges, steps = ramp_clock([16, 15, 16], 200 * NS, {0: 0.96})
    assert model.ramp_periods(edges, steps) == (pytest.approx(96.0, abs=1e-6), None, 1)
    assert model.ramp_min_period_pct(edges, steps) == pytest.approx(100.0, abs=1e-6)


def test_ramp_periods_higher_frequency_reference_and_count():
    # after the step from 10 down to 9 the reference is the settled period at N = 10
    edges, steps = ramp_clock([8, 9, 10, 9, 8], 200 * NS, {1: 0.98, 3: 0.96 * 9 / 10})
    assert model.ramp_periods(edges, steps) == (pytest.approx(96.0, abs=1e-6), steps[2], 1)
    assert model.ramp_periods(edges, steps, share=98.5)[2] == 2


def test_ramp_periods_worst_in_both_orders():
    for shorts, worst in (({0: 0.95, 4: 0.96 * 8 / 9}, 0), ({0: 0.96, 4: 0.95 * 8 / 9}, 4)):
        edges, steps = ramp_clock([8, 9, 10, 9, 8], 200 * NS, shorts)
        expected = steps[worst - 1] if worst else None
        assert model.ramp_periods(edges, steps) == (pytest.approx(95.0, abs=1e-6), expected, 2)


def test_ramp_periods_rejects():
    edges, steps = ramp_clock([8, 9, 10], 200 * NS)
    with pytest.raises(ValueError, match="no ramp steps"):
        model.ramp_periods(edges, [])
    with pytest.raises(ValueError, match="increasing"):
        model.ramp_periods(edges[::-1], steps)
    with pytest.raises(ValueError, match="step times"):
        model.ramp_periods(edges, steps[::-1])
    with pytest.raises(ValueError, match="each step must start"):
        model.ramp_periods(edges, [steps[0], (steps[1][0], 12, 10)])
    with pytest.raises(ValueError, match="fewer than three"):
        model.ramp_periods(edges, steps + [(edges[-1] + 10 * NS, 10, 9)])


def test_step_times():
    fb = np.arange(6) * T_REF
    times, before, after = model.step_times(fb, [8, 8, 9, 9, 10, 9])
    np.testing.assert_allclose(times, [2 * T_REF, 4 * T_REF, 5 * T_REF])
    assert list(before) == [8, 9, 10] and list(after) == [9, 10, 9]
    with pytest.raises(ValueError, match="one n a fb edge"):
        model.step_times(fb, [8, 9])


# LOCK, LOSS OF REFERENCE, HOLD

def test_phase_errors_sign():
    ref = np.arange(10) * T_REF
    assert np.allclose(model.phase_errors(ref, ref + 7 * PS), 7 * PS)
    assert np.allclose(model.phase_errors(ref, ref - 7 * PS), -7 * PS)


def lock_record(lock_at, error_after, count=200):
    ref = np.arange(count) * T_REF
    fb = ref + np.where(ref >= lock_at, error_after, 500 * PS)
    lock = (fb >= lock_at).astype(int)
    return ref, fb, lock


def test_lock_time_known():
    ref, fb, lock = lock_record(100 * T_REF, 3 * PS)
    assert model.lock_time(ref, fb, lock, 10 * T_REF) == pytest.approx(90 * T_REF + 3 * PS)


def test_lock_time_counts_the_last_rise():
    ref, fb, lock = lock_record(100 * T_REF, 3 * PS)
    lock[20:30] = 1
    assert model.lock_time(ref, fb, lock, 0.0) == pytest.approx(100 * T_REF + 3 * PS)


def test_lock_time_needs_error_within_limit_and_a_held_flag():
    ref, fb, lock = lock_record(100 * T_REF, 12 * PS)
    assert model.lock_time(ref, fb, lock, 0.0) is None
    ref, fb, lock = lock_record(100 * T_REF, 3 * PS)
    lock[-1] = 0
    assert model.lock_time(ref, fb, lock, 0.0) is None
    with pytest.raises(ValueError, match="lock must be"):
        model.lock_time(ref, fb, lock * 2, 0.0)


def test_lock_after_known():
    fb = np.arange(200) * T_REF
    lock = (fb >= 100 * T_REF).astype(int)
    assert model.lock_after(fb, lock, 10 * T_REF) == (pytest.approx(90 * T_REF), 0)
    assert model.lock_after(fb, lock, 150.5 * T_REF) == (pytest.approx(0.5 * T_REF), 0)
    lock[20:30] = 1
    assert model.lock_after(fb, lock, 10 * T_REF) == (pytest.approx(10 * T_REF), 1)
    assert model.lock_after(fb, lock, 40 * T_REF) == (pytest.approx(60 * T_REF), 0)


def test_lock_after_counts_the_drops():
    fb = np.arange(200) * T_REF
    lock = (fb >= 100 * T_REF).astype(int)
    lock[150:160] = 0
    lock[180:] = 0
    assert model.lock_after(fb, lock, 0.0) == (pytest.approx(100 * T_REF), 2)
    assert model.lock_after(fb, lock, 185 * T_REF) == (None, 0)


def test_lock_after_rejects():
    fb = np.arange(20) * T_REF
    lock = np.ones(20, dtype=int)
    with pytest.raises(ValueError, match="lock must be"):
        model.lock_after(fb, lock * 2, 0.0)
    with pytest.raises(ValueError, match="lock must be"):
        model.lock_after(fb, lock[:-1], 0.0)
    with pytest.raises(ValueError, match="increasing"):
        model.lock_after(fb[::-1], lock, 0.0)


def gear_record(stages):
    """A trace of one fb edge a reference period, from (gear, band, fine, edges) runs."""
    gear, band, fine = [], [], []
    for value, band_value, fine_value, edges in stages:
        gear += [value] * edges
        band += [band_value] * edges
        fine += [fine_value] * edges
    fb = np.arange(len(gear)) * T_REF
    state = {name: np.zeros(fb.size, dtype=int) for name in model.STATE_FIELDS}
    state.update(gear=np.array(gear), band=np.array(band), fine=np.array(fine))
    return model.Trace(fb, fb, state, np.zeros(0))


def test_start_phases_known():
    trace = gear_record([(6, 8, 128, 100), (0, 1, 128, 200), (1, 1, 140, 16), (2, 1, 150, 16), (3, 1, 160, 16),
                         (4, 1, 170, 16), (5, 1, 180, 16), (6, 1, 190, 40)])
    phases = model.start_phases(trace, 10 * T_REF, 400 * T_REF)
    assert phases.search == pytest.approx(90 * T_REF)
    assert phases.capture == pytest.approx(200 * T_REF)
    assert phases.gear == pytest.approx(80 * T_REF)
    assert phases.lock == pytest.approx(20 * T_REF)
    assert (phases.closed_band, phases.locked_band, phases.locked_fine) == (1, 1, 190)
    assert "search 0.360, capture 0.800, gear 0.320, lock 0.080 us, closed on band 1" in str(phases)


def test_start_phases_take_the_gear_after_a_roll():
    # a roll after the gear turned off enters it again at its fourth stage, and the gear ends when that stage does
    trace = gear_record([(6, 8, 128, 50), (0, 2, 128, 100), (1, 2, 200, 50), (6, 2, 224, 30), (3, 3, 60, 20),
                         (6, 3, 75, 50)])
    phases = model.start_phases(trace, 0.0, 290 * T_REF)
    assert phases.search == pytest.approx(50 * T_REF)
    assert phases.capture == pytest.approx(100 * T_REF)
    assert phases.gear == pytest.approx(100 * T_REF)
    assert phases.lock == pytest.approx(40 * T_REF)
    assert (phases.closed_band, phases.locked_band, phases.locked_fine) == (2, 3, 75)


def test_start_phases_reject():
    trace = gear_record([(6, 8, 128, 50), (0, 2, 128, 100), (1, 2, 128, 50), (6, 2, 128, 50)])
    with pytest.raises(ValueError, match="still on"):
        model.start_phases(trace, 0.0, 180 * T_REF)
    with pytest.raises(ValueError, match="capture stage"):
        model.start_phases(trace, 0.0, 120 * T_REF)
    with pytest.raises(ValueError, match="never ran"):
        model.start_phases(trace, 0.0, 40 * T_REF)
    with pytest.raises(ValueError, match="after the start"):
        model.start_phases(trace, 220 * T_REF, 210 * T_REF)
    trace.state["gear"] = trace.state["gear"][:-1]
    with pytest.raises(ValueError, match="one a fb edge"):
        model.start_phases(trace, 0.0, 220 * T_REF)


def test_flag_cycles():
    ref = np.concatenate([np.arange(100) * T_REF, 200 * T_REF + np.arange(10) * T_REF])
    outage = 99.5 * T_REF
    assert model.flag_cycles(ref, outage, [50 * T_REF, 103 * T_REF]) == pytest.approx(3.0)
    assert model.flag_cycles(ref, outage, [50 * T_REF]) is None
    with pytest.raises(ValueError, match="no reference edge before"):
        model.flag_cycles(ref, -1.0, [1.0])


def held_clock(deviation, hold_start, hold_stop, stop):
    period = 500 * PS
    edges, t = [], 0.0
    while t < stop:
        edges.append(t)
        inside = hold_start <= t < hold_stop
        t += period / (1 + deviation) if inside else period
    return np.array(edges)


def test_hold_error_known_both_signs():
    for deviation in (0.005, -0.008):
        edges = held_clock(deviation, 1000 * NS, 1400 * NS, 2000 * NS)
        hold = model.hold_error_pct(edges, (500 * NS, 1000 * NS), (1000 * NS, 1400 * NS))
        assert hold == pytest.approx(abs(deviation) * 100, rel=0.02)


def drifting_clock(deviation, stop, period=500 * PS):
    """Edges of a clock whose fractional frequency deviation is deviation(t)."""
    edges, t = [], 0.0
    while t < stop:
        edges.append(t)
        t += period / (1 + deviation(t))
    return np.array(edges)


@pytest.mark.parametrize("start, end", [(0.0, 0.0005), (0.0005, 0.0), (0.0, -0.0004), (-0.0004, 0.0)])
def test_hold_error_of_a_drift_both_ways(start, end):
    # a linear drift over the 400 ns hold: the largest window is the one at the far end
    hold = (1000 * NS, 1400 * NS)

    def deviation(t):
        if not hold[0] <= t < hold[1]:
            return 0.0
        return start + (end - start) * (t - hold[0]) / (hold[1] - hold[0])

    edges = drifting_clock(deviation, 2000 * NS)
    error = model.hold_error_pct(edges, (500 * NS, 1000 * NS), hold)
    largest = max(abs(start), abs(end)) * (1 - T_REF / 2 / (hold[1] - hold[0]))
    assert error == pytest.approx(largest * 100, rel=0.02)


@pytest.mark.parametrize("excursion_at", [1020 * NS, 1360 * NS])
def test_hold_error_of_one_excursion_early_or_late(excursion_at):
    # 0.02 % held, with 20 ns at 0.06 % near the start or near the end of the hold
    def deviation(t):
        if excursion_at <= t < excursion_at + 20 * NS:
            return 0.0006
        return 0.0002 if 1000 * NS <= t < 1400 * NS else 0.0

    edges = drifting_clock(deviation, 2000 * NS)
    error = model.hold_error_pct(edges, (500 * NS, 1000 * NS), (1000 * NS, 1400 * NS))
    assert error == pytest.approx(0.06, rel=0.02)


def test_hold_error_rejects_short_span():
    edges = held_clock(0.0, 0, 0, 100 * NS)
    with pytest.raises(ValueError):
        model.hold_error_pct(edges, (10 * NS, 50 * NS), (50 * NS, 52 * NS))


# COLD LOCK

class FakeStarts:
    """Lock times of the cold starts, by start: slow names the one start that is slow, and
    missing one that never locks."""

    def __init__(self, slow=None, slow_us=2.95, usual_us=2.10, missing=None):
        self.slow, self.slow_us, self.usual_us, self.missing = slow, slow_us, usual_us, missing
        self.starts = []

    def time_us(self, start):
        self.starts.append(start)
        return self.slow_us if start == self.slow else self.usual_us

    def cold_lock(self, runner, name="case_cold_lock", scale=1.0, run_us=6.0, n=16, at_ns=25.0):
        time_us = self.time_us(name)
        if name == self.missing:
            return model.Case(name, False, "no figure: no lock within the run")
        return model.Case(name, True, "ok", {"cold_lock_us": time_us})

    def install(self, monkeypatch):
        # a driver start's trace is its name, which the lock time reads back
        monkeypatch.setattr(model, "case_cold_lock", self.cold_lock)
        monkeypatch.setattr(model, "driver_start", lambda runner, name, n, delay_cycles, run_us: DriverTrace(name))
        monkeypatch.setattr(model, "lock_time", lambda ref, fb, lock, start: self.time_us(fb) * 1e-6)
        monkeypatch.setattr(model, "start_phases", lambda trace, start, locked_at: "phases of the fake")
        monkeypatch.setattr(model, "period_shares", lambda out, start, n: (99.9, 99.9))
        monkeypatch.setattr(model, "wait_lock_result", lambda reads, target, after: ("ok", after))


class DriverTrace:
    def __init__(self, name):
        self.ref, self.fb, self.state, self.out, self.reads = None, name, {"lock": None}, None, []
        self.error_count = 0


def every_start():
    """Every start that the cold_lock row takes, by its run's name."""
    spread = [f"case_cold_lock_spread_{n}_{scale:g}_{at_ns:g}" for n in model.COLD_SPREAD["n"]
              for scale in model.COLD_SPREAD["scale"] for at_ns in model.COLD_SPREAD["at_ns"]]
    driver = [f"case_driver_order_{n}_{delay}" for n in model.DRIVER_TARGETS for delay in model.DRIVER_DELAYS]
    return ["case_cold_lock", "case_cold_lock_dco_high"] + spread + driver


def cold_lock_row(monkeypatch, fake):
    """The cases of the cold_lock row and the row, with the fake's lock times."""
    fake.install(monkeypatch)

    class Runner:
        params = model.Params("tt", {}, {})

    runner = Runner()
    cases = [model.Case("case_ramp", True, "ok", {"ramp_min_period_pct": 98.5}),
             model.case_cold_lock(runner, "case_cold_lock"),
             model.case_cold_lock(runner, "case_cold_lock_dco_high", scale=1.1),
             model.case_cold_lock_spread(runner),
             model.Case("case_refloss", True, "ok", {}),
             model.case_driver_order(runner)]
    return cases, model.case_rows(runner, cases)


def test_cold_lock_takes_every_start():
    assert len(every_start()) == len(set(every_start())) == 38


@pytest.mark.parametrize("position", [0, 1, 2, 13, 25, 26, 37])
def test_cold_lock_reports_one_slow_start_among_many(monkeypatch, position):
    slow = every_start()[position]
    fake = FakeStarts(slow=slow)
    cases, rows = cold_lock_row(monkeypatch, fake)
    assert sorted(fake.starts) == sorted(every_start())
    assert rows["cold_lock_us"] == pytest.approx(2.95, abs=1e-9)
    # the case that holds the slow start reports it, and the others the usual time
    holding = next(name for name in ("case_cold_lock_spread", "case_driver_order", "case_cold_lock_dco_high",
                                     "case_cold_lock") if slow.startswith(name))
    for case in cases:
        if "cold_lock_us" in case.figures:
            expected = 2.95 if case.name == holding else 2.10
            assert case.figures["cold_lock_us"] == pytest.approx(expected, abs=1e-9), case.name
    if holding == "case_cold_lock_spread":
        n, scale, at_ns = slow.split("_")[-3:]
        assert f"slowest N {n}, DCO x{scale}, start {at_ns} ns" in cases[3].note
    if holding == "case_driver_order":
        n, delay = slow.split("_")[-2:]
        assert f"slowest N {n} with the target {delay} cycles after cel_init" in cases[5].note


def test_cold_lock_row_picks_the_worst_case_in_both_orders():
    names = ("case_cold_lock", "case_cold_lock_dco_high", "case_cold_lock_spread", "case_driver_order")

    class Runner:
        params = model.Params("tt", {}, {})

    for times in ((2.1, 2.9, 2.3, 2.5), (2.5, 2.3, 2.9, 2.1)):
        cases = [model.Case("case_ramp", True, "ok", {}), model.Case("case_refloss", True, "ok", {})]
        cases += [model.Case(name, True, "ok", {"cold_lock_us": time}) for name, time in zip(names, times)]
        assert model.case_rows(Runner(), cases)["cold_lock_us"] == 2.9
        assert model.case_rows(Runner(), cases[::-1])["cold_lock_us"] == 2.9


def test_cold_lock_start_without_a_figure_leaves_no_row(monkeypatch):
    fake = FakeStarts(slow="case_cold_lock_spread_8_1.1_45", missing="case_cold_lock_spread_12_1_65")
    cases, rows = cold_lock_row(monkeypatch, fake)
    assert "cold_lock_us" not in cases[3].figures
    assert rows["cold_lock_us"] is None


# BANDWIDTH

def test_tone_gain_known():
    times = np.arange(1000) * T_REF
    values = 3 * np.sin(2 * math.pi * 5e6 * times + 0.4) + 1.0
    assert model.tone_gain(times, values, 5e6) == pytest.approx(3.0, rel=1e-6)
    with pytest.raises(ValueError):
        model.tone_gain(times[:4], values[:4], 5e6)


def test_corner_frequency_of_first_order():
    freqs = np.logspace(5, 8.5, 30)
    corner = 12e6
    gains = 1 / np.sqrt(1 + (freqs / corner) ** 2)
    assert model.corner_frequency(freqs, gains) == pytest.approx(corner, rel=0.03)
    assert model.corner_frequency(freqs, np.ones_like(freqs)) is None
    with pytest.raises(ValueError):
        model.corner_frequency(freqs[::-1], gains)


# JITTER

def test_integrated_jitter_known_tone():
    period = 500 * PS
    index = np.arange(40000)
    for tone, inside in ((10e6, True), (300e6, False)):
        edges = index * period + 2 * PS * np.sin(2 * math.pi * tone * index * period)
        jitter = model.integrated_jitter(edges, 1e6, 100e6)
        if inside:
            assert jitter == pytest.approx(2 * PS / math.sqrt(2), rel=0.05)
        else:
            assert jitter < 0.05 * PS


def test_integrated_jitter_rejects():
    edges = np.arange(1000) * 500 * PS
    with pytest.raises(ValueError, match="resolves"):
        model.integrated_jitter(edges, 1e3, 100e6)
    with pytest.raises(ValueError):
        model.integrated_jitter(edges[::-1], 1e6, 100e6)


def test_slips_skip_a_rearm():
    state = {name: np.zeros(6, dtype=int) for name in model.STATE_FIELDS}
    state["rstb"][:] = 1
    state["slip_f"][:] = [0, 0, 1, 1, 0, 0]
    state["rstb"][4] = 0
    trace = model.Trace(np.arange(6) * T_REF, np.arange(6) * T_REF, state, np.zeros(0))
    assert model.slips(trace) == 1
    state["rstb"][4] = 1
    assert model.slips(trace) == 2
    assert model.slips(trace, 2.5 * T_REF) == 1


def test_slips_skip_a_span():
    state = {name: np.zeros(8, dtype=int) for name in model.STATE_FIELDS}
    state["rstb"][:] = 1
    state["slip_r"][:] = [0, 1, 1, 0, 1, 0, 0, 1]
    trace = model.Trace(np.arange(8) * T_REF, np.arange(8) * T_REF, state, np.zeros(0))
    assert model.slips(trace) == 5
    assert model.slips(trace, skip=(2.5 * T_REF, 5.5 * T_REF)) == 2


# LOCK HELD IN NOISE

def test_longest_run_known():
    assert model.longest_run([1, 0, 0, 0, 1, 1, 0]) == 3
    assert model.longest_run([0, 1, 1, 1, 1, 0, 0, 0]) == 4
    assert model.longest_run([0, 1, 1, 1, 1, 0, 0, 0][::-1]) == 4
    assert model.longest_run([1] * 30) == 30
    assert model.longest_run([1]) == 1


def test_longest_run_rejects():
    for values in ([], [[0, 1], [1, 0]]):
        with pytest.raises(ValueError):
            model.longest_run(values)


def test_longest_stay_known_both_orders():
    inside = [0, 1, 1, 0, 1, 1, 1, 1, 0]
    assert model.longest_stay(inside) == 4
    assert model.longest_stay(inside[::-1]) == 4
    assert model.longest_stay([1, 1, 1]) == 3
    assert model.longest_stay([0, 0]) == 0


def test_longest_stay_rejects():
    for inside in ([0, 2, 1], [[0, 1]]):
        with pytest.raises(ValueError):
            model.longest_stay(inside)


def test_end_margin_known():
    # band 15 at fine 240 is 12 LSBs below fine 252, band 0 at fine 10 is 7 above fine 3
    assert model.end_margin([15, 15, 14], [240, 230, 255]) == 12
    assert model.end_margin([0, 0, 1], [10, 20, 0]) == 7
    assert model.end_margin([0, 15], [10, 240]) == 7
    assert model.end_margin([15, 0], [240, 10]) == 7
    assert model.end_margin([15], [253]) == -1
    assert model.end_margin([0], [2]) == -1
    assert model.end_margin([8, 9], [0, 255]) is None


def test_end_margin_rejects():
    for band, fine in (([16], [10]), ([15], [256]), ([15, 14], [10])):
        with pytest.raises(ValueError):
            model.end_margin(band, fine)


class HoldRunner:
    def __init__(self, noise=True):
        scalars = {"dco_white_c": 1e-18, "dco_flicker_b": 1e7, "dco_noise_f0": 4e9} if noise else {}
        self.params = model.Params("tt", {}, scalars)


def held_trace(cycles, lock_from=100, drop_at=None, slip_at=None, pinned=(0, 0), band=8, fine=128):
    """A locked trace of one fb edge a reference cycle with alternating decisions."""
    state = {name: np.zeros(cycles, dtype=int) for name in model.STATE_FIELDS}
    state["rstb"][:] = 1
    state["pbb"][:] = np.arange(cycles) % 2
    state["band"][:] = band
    state["fine"][:] = fine
    state["lock"][lock_from:] = 1
    if drop_at is not None:
        state["lock"][drop_at:drop_at + 20] = 0
    if slip_at is not None:
        state["slip_r"][slip_at:] = 1
    first, length = pinned
    state["fine"][first:first + length] = 253
    edges = (np.arange(cycles) + 1) * T_REF
    return model.Trace(edges, edges, state, np.zeros(0))


def hold_case(monkeypatch, trace, noise=True, cycles=1000):
    monkeypatch.setattr(model, "locked_run", lambda runner, name, count, plusargs=(): trace)
    return model.case_lock_hold(HoldRunner(noise), "case_lock_hold_2", seed=2, cycles=cycles)


def test_lock_hold_passes_a_quiet_lock(monkeypatch):
    trace = held_trace(1200)
    trace.state["pbb"][300:340] = 1
    case = hold_case(monkeypatch, trace)
    assert case.passed, case.note
    assert case.figures == pytest.approx({"hold_cycles": 1099.0, "hold_longest_run": 41.0})
    assert "longest run of equal decisions 41" in case.note
    assert "no cycle in band 0 or 15" in case.note


@pytest.mark.parametrize("fault, says", [({"drop_at": 600}, "lock dropped 1 times"), ({"slip_at": 700}, "1 slips"),
                                         ({"lock_from": 300}, "lock held 899 reference cycles of 1000")])
def test_lock_hold_fails_a_drop_a_slip_or_a_short_hold(monkeypatch, fault, says):
    case = hold_case(monkeypatch, held_trace(1200, **fault))
    assert not case.passed
    assert says in case.note


def test_lock_hold_reads_the_end_of_the_range(monkeypatch):
    case = hold_case(monkeypatch, held_trace(1200, band=15, fine=240, pinned=(500, 255)))
    assert case.passed, case.note
    assert "longest stay at an end of the range 255 cycles of 256, nearest an end region -1 LSB" in case.note
    case = hold_case(monkeypatch, held_trace(1200, band=15, fine=240, pinned=(500, 256)))
    assert not case.passed
    assert "256 cycles in a row at an end of the range" in case.note


def test_lock_hold_without_noise_fails(monkeypatch):
    case = hold_case(monkeypatch, held_trace(1200), noise=False)
    assert not case.passed
    assert case.note.startswith("no figure")


def test_lock_hold_never_locked_fails(monkeypatch):
    case = hold_case(monkeypatch, held_trace(1200, lock_from=1200))
    assert not case.passed
    assert case.note == "never locked"


def test_every_hold_seed_is_planned_once():
    class Runner:
        params = HoldRunner(noise=False).params

    planned = [(name, options) for _, name, options in model.case_plan(Runner())]
    holds = [(name, options["seed"]) for name, options in planned if name.startswith("case_lock_hold")]
    assert len({seed for _, seed in holds}) == len(holds) == len(model.HOLD_SEEDS)
    assert len(holds) * model.HOLD_CYCLES >= 100_000
    assert all(name in model.LONG_CASES for name, _ in holds)


def test_warming_drift_judges_lock_drops(monkeypatch):
    cycles = int(24e-6 / T_REF)
    quiet = held_trace(cycles)
    monkeypatch.setattr(model, "locked_run", lambda runner, name, count, extra=(): quiet)
    monkeypatch.setattr(model, "phase_errors", lambda ref, fb: np.zeros(ref.size))
    assert model.case_warming_drift(HoldRunner()).passed
    dropped = held_trace(cycles, drop_at=2000)
    monkeypatch.setattr(model, "locked_run", lambda runner, name, count, extra=(): dropped)
    case = model.case_warming_drift(HoldRunner())
    assert not case.passed
    assert "lock dropped 1 times" in case.note
    late = held_trace(cycles, lock_from=600)
    monkeypatch.setattr(model, "locked_run", lambda runner, name, count, extra=(): late)
    case = model.case_warming_drift(HoldRunner())
    assert not case.passed
    assert "not locked when the drift starts" in case.note


def step_trace(fall_after, relock_after=None, slip_after=None):
    """A trace locked from 0.5 us with a DCO step at 2 us, lock falling fall_after reference cycles later."""
    cycles = 1500
    trace = held_trace(cycles, lock_from=125)
    at = round(2e-6 / T_REF) - 1
    if fall_after is not None:
        trace.state["lock"][at + fall_after:] = 0
        if relock_after is not None:
            trace.state["lock"][at + relock_after:] = 1
    if slip_after is not None:
        trace.state["slip_f"][at + slip_after:] = 1
    return trace


def step_case(monkeypatch, traces):
    monkeypatch.setattr(model, "locked_run", lambda runner, name, cycles, extra=(): traces.pop(0))
    return model.case_frequency_step(HoldRunner())


def test_frequency_step_known(monkeypatch):
    traces = [step_trace(100), step_trace(60, relock_after=800), step_trace(50, slip_after=20)]
    case = step_case(monkeypatch, traces)
    assert case.passed, case.note
    assert "+1 %: lock fell 100 reference cycles after the step, 0 slips before it, no lock to the end" in case.note
    assert "+2 %: lock fell 60 reference cycles after the step, 0 slips before it, lock again 3.200 us" in case.note
    assert "-2 %: lock fell 50 reference cycles after the step, 1 slips before it" in case.note


@pytest.mark.parametrize("late", [0, 1, 2])
def test_frequency_step_fails_a_late_fall_or_a_held_lock(monkeypatch, late):
    for fall, says in ((257, "lock fell over 256 reference cycles"), (None, "lock held through the step")):
        traces = [step_trace(100), step_trace(100), step_trace(100)]
        traces[late] = step_trace(fall)
        case = step_case(monkeypatch, traces)
        assert not case.passed
        assert says in case.note
    assert model.case_frequency_step.__doc__ and model.STEP_DROP_CYCLES == 256


def test_frequency_step_needs_lock_before_the_step(monkeypatch):
    trace = step_trace(100)
    trace.state["lock"][:] = 0
    monkeypatch.setattr(model, "locked_run", lambda runner, name, cycles, extra=(): trace)
    case = model.guarded(model.case_frequency_step, HoldRunner(), "case_frequency_step")
    assert not case.passed
    assert "not locked before the step" in case.note


class EndRunner:
    def __init__(self, trace):
        codes = np.array([0.0, 255.0])
        self.params = model.Params("tt", {15: (codes, np.array([3.5e9, 4.2e9]))}, {})
        self.trace = trace

    def run(self, name, script, plusargs=()):
        return self.trace


def end_trace(fall_at, enter_at=1000):
    trace = held_trace(2500, band=15, fine=230)
    trace.state["fine"][enter_at:] = 252
    if fall_at is not None:
        trace.state["lock"][fall_at:] = 0
    return trace


def test_range_end_known():
    case = model.case_range_end(EndRunner(end_trace(1256)))
    assert case.passed, case.note
    assert case.note.startswith("lock fell 256 fb cycles after the integrator reached fine 252 of band 15, 0 slips")
    assert model.case_range_end(EndRunner(end_trace(1320))).passed


@pytest.mark.parametrize("fall_at, says", [(1321, "lock fell 321 fb cycles after the end region, over 320"),
                                           (990, "lock fell 10 fb cycles before the end region"),
                                           (None, "lock held at the end of the range")])
def test_range_end_fails(fall_at, says):
    case = model.case_range_end(EndRunner(end_trace(fall_at)))
    assert not case.passed
    assert says in case.note


def test_range_end_needs_the_end_region():
    case = model.case_range_end(EndRunner(end_trace(1256, enter_at=2500)))
    assert not case.passed
    assert "never reached the end region" in case.note
