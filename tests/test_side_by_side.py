import threading
import time

import numpy as np
import pytest

from celbench import blocks, fit, model, noise, spice


class FakeDco:
    """dco.measure_codes of a ring at base * 1.08 ** band * (1150 + fine) / 1150, kp adding 0.4 LSB
    a unit with pbb high; it records the expected frequency of every run by name."""

    def __init__(self, head_scale=1.0, fail_band=None):
        self.expected = {}
        self.head_scale = head_scale
        self.fail_band = fail_band
        self.lock = threading.Lock()

    def __call__(self, context, band, fines, name, pbb=None, kp=0, expected=1e9, periods=2, steps=80):
        time.sleep(0.001 * (16 - band))  # later bands finish first
        with self.lock:
            self.expected[name] = expected
        if band == self.fail_band:
            raise spice.SimulationError(f"{name}: ngspice exit 1")
        pbb = [0] * len(fines) if pbb is None else pbb
        freqs = np.array([1.6e9 * 1.08 ** band * (1150 + fine + 0.4 * kp * level) / 1150
                          for fine, level in zip(fines, pbb)])
        if name.endswith("_head"):
            freqs *= self.head_scale
        return freqs


@pytest.fixture
def fake_dco(monkeypatch):
    def install(**options):
        fake = FakeDco(**options)
        monkeypatch.setattr(blocks.dco, "measure_codes", fake)
        return fake
    return install


# SWEEP

@pytest.mark.parametrize("count", [1, 4])
def test_side_by_side_sweep_matches_the_serial_one(fake_dco, count):
    serial = fake_dco()
    expected = blocks.sweep(None)
    side = fake_dco()
    with spice.pool(count) as pool:
        result, head_error = blocks.sweep_side_by_side(None, pool)
    assert head_error == 0
    assert np.array_equal(result["freq_hz"], expected["freq_hz"])
    assert np.array_equal(result["fines"], expected["fines"])
    assert result["kp_weight"] == pytest.approx(0.4) and result["kp_weight"] == expected["kp_weight"]
    for band in range(16):
        assert side.expected[f"band{band}"] == serial.expected[f"band{band}"]
    assert side.expected["band1"] == pytest.approx(1.6e9 * 1.02)
    assert sorted(name for name in side.expected if name.endswith("_head")) == sorted(
        f"band{band}_head" for band in range(15))


@pytest.mark.parametrize("scale", [1.001, 0.998])
def test_sweep_reports_how_far_the_short_runs_lie_from_the_full_ones(fake_dco, scale):
    side = fake_dco(head_scale=scale)
    with spice.pool() as pool:
        _, head_error = blocks.sweep_side_by_side(None, pool)
    assert head_error == pytest.approx(abs(scale - 1))
    assert side.expected["band2"] == pytest.approx(1.6e9 * 1.08 * scale * 1.02)


def test_a_failed_band_run_fails_the_sweep(fake_dco):
    fake_dco(fail_band=9)
    with pytest.raises(spice.SimulationError, match="band9"):
        with spice.pool() as pool:
            blocks.sweep_side_by_side(None, pool)


# POOL

def test_a_failure_cancels_the_runs_still_queued():
    ran = []

    def fail():
        raise spice.SimulationError("first run failed")

    with pytest.raises(spice.SimulationError):
        with spice.pool(1) as pool:
            first = pool.submit(fail)
            pool.submit(ran.append, "second")
            first.result()
    assert ran == []


def test_the_pool_runs_at_most_its_workers_at_a_time(monkeypatch):
    monkeypatch.delenv("CELBENCH_WORKERS", raising=False)
    # The jobs meet at a barrier of the worker count, so on a loaded machine a late thread
    # start cannot read as fewer workers; a pool of fewer breaks the barrier.
    running, most, lock = [0], [0], threading.Lock()
    barrier = threading.Barrier(spice.WORKERS, timeout=30)

    def job():
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        barrier.wait()
        with lock:
            running[0] -= 1

    with spice.pool() as pool:
        jobs = [pool.submit(job) for _ in range(3 * spice.WORKERS)]
        for finished in jobs:
            finished.result()
    assert most[0] == spice.workers() == spice.WORKERS


@pytest.mark.parametrize("text", ["0", "two", "-1", ""])
def test_a_garbled_worker_count_fails(monkeypatch, text):
    monkeypatch.setenv("CELBENCH_WORKERS", text)
    with pytest.raises(spice.SimulationError):
        with spice.pool():
            pass


def test_the_worker_count_comes_from_the_environment(monkeypatch):
    monkeypatch.setenv("CELBENCH_WORKERS", "2")
    assert spice.workers() == 2


# FIT

def test_side_by_side_fit_matches_the_serial_one(monkeypatch):
    monkeypatch.setattr(fit, "measure_band_tau", lambda context, table: {"band_delay_ps": 120.0,
                                                                         "band_tau_ps": 130.0})
    monkeypatch.setattr(fit, "measure_pfd", lambda context: {"pfd_delay_ps": 40.0, "pfd_offset_ps": -0.1})
    monkeypatch.setattr(fit, "measure_mmd", lambda context: {"mmd_delay_ps": 19.0})
    fines = blocks.table_fines()
    sweep = {"fines": np.array(fines), "freq_hz": np.array([1.6e9 * 1.08 ** band * (1150 + np.array(fines))
                                                            / 1150 for band in range(16)]),
             "kp_weight": 0.42}

    class Context:
        corner = "tt"

    serial = fit.fit(Context(), sweep)
    with spice.pool() as pool:
        side = fit.fit_side_by_side(Context(), sweep, pool)
    assert side.scalars == serial.scalars
    assert side.scalars["kp_weight"] == 0.42 and side.scalars["mmd_delay_ps"] == 19.0
    for band in range(16):
        assert np.array_equal(side.table[band][1], serial.table[band][1])


# MODEL CASES

def test_side_by_side_cases_keep_the_plan_order(monkeypatch):
    def case(runner, name, delay):
        time.sleep(delay)
        return model.Case(name, True, "ok", {"cold_lock_us": delay} if "cold" in name or "driver" in name else {})

    plan = [(case, name, {"delay": 0.002 * (8 - index)}) for index, name in enumerate(
        ["case_driver_order", "case_ramp", "case_cold_lock", "case_cold_lock_dco_high", "case_cold_lock_spread",
         "case_refloss"])]
    monkeypatch.setattr(model, "case_plan", lambda runner: plan)

    class Runner:
        params = model.Params("tt", {}, {})

    with spice.pool() as pool:
        cases, rows = model.run_cases_side_by_side(Runner(), pool)
    assert [case.name for case in cases] == [name for _, name, _ in plan]
    assert rows["cold_lock_us"] == pytest.approx(0.016)
    assert rows["ramp_min_period_pct"] is None


def test_a_failed_model_run_fails_the_cases(monkeypatch):
    def broken(runner, name):
        raise spice.SimulationError(f"model run {name} exited 1")

    monkeypatch.setattr(model, "case_plan", lambda runner: [(broken, "case_ramp", {})])

    class Runner:
        params = model.Params("tt", {}, {})

    with pytest.raises(spice.SimulationError, match="case_ramp"):
        with spice.pool() as pool:
            model.run_cases_side_by_side(Runner(), pool)


# NOISE DECKS

@pytest.mark.parametrize("count", [1, 2, 4])
def test_held_decks_finish_when_the_caller_holds_a_worker(monkeypatch, tmp_path, count):
    ran = []
    monkeypatch.setattr(noise, "held_points", lambda context, isf, phases: ("holds", "rails", "devices", "weights"))
    monkeypatch.setattr(noise, "held_deck_of", lambda context, band, fine, *held: f"deck of {held[-1]}")
    monkeypatch.setattr(noise.spice, "run", lambda deck, folder, name, stop: ran.append(deck) or deck)
    monkeypatch.setattr(noise, "read_held", lambda devices, runs, phases, shares: (devices, runs, shares))

    class Context:
        folder = tmp_path

    with spice.pool(count) as pool:
        job = pool.submit(noise.device_noise_side_by_side, Context(), 11, 163, None, pool)
        devices, runs, shares = job.result(timeout=30)
    assert devices == "devices"
    assert shares == [[0, 1, 2], [3, 4, 5], [6, 7, 8], [9, 10, 11]]
    assert [text for _, text in runs] == [f"deck of {share}" for share in shares]
    assert [folder.name for folder, _ in runs] == ["deck1", "deck2", "deck3", "deck4"]
    assert sorted(ran) == sorted(text for _, text in runs)


def test_the_operating_point_becomes_a_nodeset_file(monkeypatch, tmp_path):
    decks = []

    def fake_run(deck, folder, name, stop_time):
        decks.append(deck)
        (folder / "op.ic").write_text(".ic v(xa.ck)=0.35\n")
        return ""

    monkeypatch.setattr(spice, "run", fake_run)
    path = spice.nodeset_file("circuit\n", tmp_path, "cel.nodeset", lambda text: text.replace(".ic", ".nodeset"))
    assert path.read_text() == ".nodeset v(xa.ck)=0.35\n"
    assert decks[0].startswith("circuit\n.options noopiter gminsteps=0\n.control\nop\nwrnodev op.ic\n")


def test_an_operating_point_without_a_file_or_a_node_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, stop_time: "")
    with pytest.raises(spice.SimulationError, match="wrote no file"):
        spice.nodeset_file("circuit\n", tmp_path, "cel.nodeset", lambda text: text)
    (tmp_path / "op.ic").write_text("garbled\n")

    def refuse(text):
        raise ValueError("no node")

    with pytest.raises(spice.SimulationError, match="no node"):
        spice.nodeset_file("circuit\n", tmp_path, "cel.nodeset", refuse)
