import numpy as np
import pytest

from celbench import model

US = 1e-6
T_REF = model.T_REF


class FakeRunner:
    """Returns a made-up trace of a cold lock at N = 16 and a ramp: n takes levels[k] from times_us[k] on, the
    output runs at 2 T_ref / n from the first lock, and lock is high over the spans in lock_us."""

    params = model.Params("tt", {}, {})

    def __init__(self, levels, times_us, lock_us, stop_us, short_at_us=None, errors=0):
        self.levels, self.times_us, self.lock_us, self.stop_us = levels, times_us, lock_us, stop_us
        self.short_at_us, self.errors = short_at_us, errors
        self.scripts = []

    def run(self, name, script):
        self.scripts.append(script)
        fb = np.arange(1, int(self.stop_us * US / T_REF)) * T_REF
        n = np.full(fb.size, self.levels[0])
        for level, time in zip(self.levels[1:], self.times_us[1:]):
            n[fb >= time * US] = level
        lock = np.zeros(fb.size, dtype=int)
        for start, stop in self.lock_us:
            lock[(fb >= start * US) & (fb < stop * US)] = 1
        state = {field: np.ones(fb.size, dtype=int) if field == "rstb" else np.zeros(fb.size, dtype=int)
                 for field in model.STATE_FIELDS}
        state.update(n=n, lock=lock)
        edges = [self.lock_us[0][0] * US]
        short = self.short_at_us is not None
        while edges[-1] < fb[-1]:
            period = 2 * T_REF / n[max(np.searchsorted(fb, edges[-1], side="right") - 1, 0)]
            if short and edges[-1] >= self.short_at_us * US:
                period *= 0.9
                short = False
            edges.append(edges[-1] + period)
        errors = [f"cel_model error at {k} ns: made up" for k in range(self.errors)]
        return model.Trace(fb.copy(), fb, state, np.array(edges), errors=errors, error_count=self.errors)


MOVES = [model.write(4000.0, model.SLEW, model.SLEW_1US), model.write(4000.0, model.TARGET, 14)]
LEVELS = [16, 15, 14]


def ramp(runner):
    return model.cold_ramp(runner, "case_fake", MOVES, LEVELS, 10000.0)


def test_a_ramp_as_written_passes_with_its_figures():
    runner = FakeRunner([16, 15, 14], [0, 5.0, 6.0], [(2.0, 4.0), (7.0, 10.0)], 10.0)
    case = ramp(runner)
    assert case.passed, case.note
    assert case.figures["ramp_min_period_pct"] == pytest.approx(100.0, abs=0.1)
    assert case.figures["ramp_lock_us"] == pytest.approx(1.0, abs=0.01)
    assert "locked 1.000 us after the last step" in case.note
    # the start keeps gate_mode set, so the output starts at the first lock
    assert model.write(25.0, model.CONTROL, model.ENABLE | model.GATE_MODE) in runner.scripts[0]


def test_a_ramp_that_went_elsewhere_gives_no_figure():
    case = ramp(FakeRunner([16, 15, 16], [0, 5.0, 6.0], [(2.0, 4.0), (7.0, 10.0)], 10.0))
    assert not case.passed
    assert "ramp_min_period_pct" not in case.figures
    assert "n went 16 15 16, the writes send it 16 15 14" in case.note


@pytest.mark.parametrize("lock_us, note", [
    ([(2.0, 4.0), (9.2, 10.0)], "no lock within 3 us of the last step"),
    ([(2.0, 4.0)], "no lock within 3 us of the last step"),
    ([(2.0, 4.0), (7.0, 8.0), (8.5, 10.0)], "lock dropped 1 times after the last step"),
    ([(4.5, 4.6), (7.0, 10.0)], "no lock at N = 16 before the first ramp write"),
])
def test_lock_misses_fail_the_case(lock_us, note):
    case = ramp(FakeRunner([16, 15, 14], [0, 5.0, 6.0], lock_us, 10.0))
    assert not case.passed
    assert note in case.note


def test_a_short_period_and_model_errors_fail_the_case():
    case = ramp(FakeRunner([16, 15, 14], [0, 5.0, 6.0], [(2.0, 4.0), (7.0, 10.0)], 10.0, short_at_us=3.0, errors=3))
    assert not case.passed
    assert case.figures["ramp_min_period_pct"] == pytest.approx(90.0, abs=0.1)
    assert "1 periods below 97 %" in case.note and "3 assertion errors" in case.note


def test_a_wait_needs_lock_before_the_ramp_goes_on():
    moves = MOVES + [model.write(7000.0, model.TARGET, 16)]
    levels = [16, 15, 14, 15, 16]
    times = [0, 5.0, 6.0, 8.0, 9.0]
    locked = FakeRunner(levels, times, [(2.0, 4.0), (6.5, 7.0), (9.5, 12.0)], 12.0)
    case = model.cold_ramp(locked, "case_fake", moves, levels, 12000.0, waits=(2,))
    assert case.passed, case.note
    assert "locked 0.500 us after arriving at N = 14" in case.note
    unlocked = FakeRunner(levels, times, [(2.0, 4.0), (9.5, 12.0)], 12.0)
    case = model.cold_ramp(unlocked, "case_fake", moves, levels, 12000.0, waits=(2,))
    assert not case.passed and "no lock at N = 14 before the ramp went on" in case.note


# RAMP ROW

class Runner:
    params = model.Params("tt", {}, {})


OTHERS = [model.Case(name, True, "ok", {}) for name in ("case_cold_lock", "case_cold_lock_dco_high",
                                                         "case_cold_lock_spread", "case_driver_order", "case_refloss")]


def test_ramp_row_is_the_worst_case_in_both_orders():
    shares = (98.9, 96.7, 99.2, 97.5, 98.0, 99.0)
    for order in (shares, shares[::-1]):
        cases = [model.Case(name, True, "ok", {"ramp_min_period_pct": share})
                 for name, share in zip(model.RAMP_CASES, order)]
        assert model.case_rows(Runner(), cases + OTHERS)["ramp_min_period_pct"] == 96.7


@pytest.mark.parametrize("missing", model.RAMP_CASES)
def test_a_ramp_case_without_a_figure_leaves_no_row(missing):
    cases = [model.Case(name, True, "ok", {} if name == missing else {"ramp_min_period_pct": 99.0})
             for name in model.RAMP_CASES]
    assert model.case_rows(Runner(), cases + OTHERS)["ramp_min_period_pct"] is None
    left_out = [case for case in cases if case.name != missing]
    assert model.case_rows(Runner(), left_out + OTHERS)["ramp_min_period_pct"] is None


def test_every_ramp_case_is_planned_and_the_slow_one_starts_early():
    planned = [name for _, name, _ in model.case_plan(Runner())]
    assert all(name in planned for name in model.RAMP_CASES)
    assert "case_ramp_back_10us" in model.LONG_CASES


# CASE_RAMP SLIPS

class SlipRunner(FakeRunner):
    """FakeRunner's ramp with the detector's ref slip output toggled at the times in slip_us."""

    def __init__(self, slip_us, **options):
        levels = list(range(8, 17)) + list(range(15, 7, -1))
        times = [0.0] + [6.5 + k for k in range(8)] + [18.5 + k for k in range(8)]
        super().__init__(levels, times, [(2.0, 31.0)], 31.0, **options)
        self.slip_us = slip_us

    def run(self, name, script, plusargs=()):
        trace = super().run(name, script)
        toggles = np.zeros(trace.fb.size, dtype=int)
        for time in self.slip_us:
            toggles[trace.fb >= time * US] += 1
        trace.state["slip_r"] = toggles % 2
        return trace


@pytest.mark.parametrize("slip_us, passed", [((), True), ((10.2,), False), ((10.2, 20.3, 20.7), False),
                                              ((3.0,), True)])
def test_case_ramp_fails_on_a_slip_after_the_ramp_starts(monkeypatch, slip_us, passed):
    monkeypatch.setattr(model, "manual_start", lambda params, n: [])
    case = model.case_ramp(SlipRunner(slip_us))
    assert case.passed == passed, case.note
    # a slip before the first ramp write is the cold start's
    assert case.figures["ramp_slips"] == len([time for time in slip_us if time > 6.0])
    if not passed:
        assert f"{len(slip_us)} slips in the ramp after lock" in case.note


def test_case_ramp_with_an_outage_counts_its_slips_only(monkeypatch):
    monkeypatch.setattr(model, "manual_start", lambda params, n: [])
    monkeypatch.setattr(model, "flag_cycles", lambda ref, start, flags: 3)
    monkeypatch.setattr(model, "hold_error_pct", lambda out, locked, hold: 0.1)
    case = model.case_ramp(SlipRunner((12.0,)), outage=(3500.0, 2000.0))
    assert case.figures["ramp_slips"] == 1
    assert "1 slips in the ramp" in case.note
