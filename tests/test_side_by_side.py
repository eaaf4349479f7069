import threading
import time

import numpy as np
import pytest

from celbench import blocks, fit, model, noise, spice


class FakeDco:
    """dco.measure_codes of a ring at base * 1.08 ** band * (1150 + fine) / 1150, kp adding 0.4 LSB
    a unit with pbb high; it records the expected frequency of every run by name and reports the
    first window, scaled by first_scale, before the run ends."""

    def __init__(self, first_scale=1.0, fail_band=None, silent_band=None):
        self.expected = {}
        self.first_scale = first_scale
        self.fail_band = fail_band
        self.silent_band = silent_band
        self.lock = threading.Lock()

    def __call__(self, context, band, fines, name, pbb=None, kp=0, expected=1e9, periods=2, steps=80,
                 first=None, guard_periods=1.0):
        assert guard_periods == blocks.GUARD_PERIODS
        pbb = [0] * len(fines) if pbb is None else pbb
        freqs = np.array([1.6e9 * 1.08 ** band * (1150 + fine + 0.4 * kp * level) / 1150
                          for fine, level in zip(fines, pbb)])
        if first is not None and band != self.silent_band:
            first(freqs[0] * self.first_scale)
        time.sleep(0.001 * (16 - band))  # later bands finish first
        with self.lock:
            self.expected[name] = expected
        if band == self.fail_band:
            raise spice.SimulationError(f"{name}: ngspice exit 1")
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
    rows = {}
    with spice.pool(count) as pool:
        result, first_error = blocks.sweep_side_by_side(
            None, pool, done=lambda band, fines, freqs: rows.setdefault(band, (list(fines), list(freqs))))
    assert first_error == 0
    assert np.array_equal(result["freq_hz"], expected["freq_hz"])
    assert np.array_equal(result["fines"], expected["fines"])
    assert result["kp_weight"] == pytest.approx(0.4) and result["kp_weight"] == expected["kp_weight"]
    assert sorted(side.expected) == [f"band{band}" for band in sorted(range(16), key=str)]
    for band in range(16):
        assert side.expected[f"band{band}"] == serial.expected[f"band{band}"]
        assert rows[band][0] == list(result["fines"])
        assert rows[band][1][:len(result["fines"])] == list(result["freq_hz"][band])
    assert side.expected["band1"] == pytest.approx(1.6e9 * 1.02)


@pytest.mark.parametrize("scale", [1.001, 0.998])
def test_sweep_reports_how_far_the_first_window_lies_from_the_final_one(fake_dco, scale):
    side = fake_dco(first_scale=scale)
    with spice.pool() as pool:
        _, first_error = blocks.sweep_side_by_side(None, pool)
    assert first_error == pytest.approx(abs(scale - 1))
    assert side.expected["band2"] == pytest.approx(1.6e9 * 1.08 * scale * 1.02)


def test_a_failed_band_run_fails_the_sweep(fake_dco):
    fake_dco(fail_band=9)
    with pytest.raises(spice.SimulationError, match="band9"):
        with spice.pool() as pool:
            blocks.sweep_side_by_side(None, pool)


def test_a_band_run_that_reports_no_first_window_fails_the_sweep(fake_dco):
    fake_dco(silent_band=4)
    with pytest.raises(spice.SimulationError, match="band4: the run ended without its fine 0 window"):
        with spice.pool(2) as pool:
            blocks.sweep_side_by_side(None, pool)


# NOISE BUDGET BESIDE THE SWEEP

class TypicalCorner:
    corner = "tt"


def band_runs(scale=1.0):
    """Every window's frequency of each band run, as FakeDco gives them: 1.6 GHz * 1.08 ** band at fine 0,
    mid codes of 3.84 GHz at band 10 and 4.15 GHz at band 11."""
    fines = blocks.table_fines()
    runs = {}
    for band in range(16):
        codes, pbb, _ = blocks.band_windows(band, fines)
        runs[band] = np.array([1.6e9 * scale * 1.08 ** band * (1150 + fine + 0.4 * blocks.KP_UNITS * level) / 1150
                               for fine, level in zip(codes, pbb)])
    return fines, runs


def whole_sweep(fines, runs):
    return blocks.sweep_result(fines, [runs[band] for band in range(16)], blocks.SHIFT)


def test_the_noise_point_is_fixed_once_the_bands_reach_the_target():
    fines, runs = band_runs()
    whole = model.preset(fit.sweep_params(TypicalCorner(), whole_sweep(fines, runs)), 16)
    assert whole[0] == 11
    assert blocks.early_point(fines, {band: runs[band] for band in range(11)}, 16) is None
    assert blocks.early_point(fines, {band: runs[band] for band in range(12)}, 16) == whole
    # a fast corner puts the target below the kp band, which must still come in
    fast_fines, fast = band_runs(1.3)
    fast_whole = model.preset(fit.sweep_params(TypicalCorner(), whole_sweep(fast_fines, fast)), 16)
    assert fast_whole[0] == 7
    assert blocks.early_point(fast_fines, {band: fast[band] for band in range(8)}, 16) is None
    assert blocks.early_point(fast_fines, {band: fast[band] for band in range(9)}, 16) == fast_whole


def test_the_noise_point_waits_for_every_band_below_and_for_the_kp_band():
    fines, runs = band_runs()
    assert blocks.early_point(fines, {band: runs[band] for band in range(1, 16)}, 16) is None
    slow_fines, slow = band_runs(0.6)
    assert blocks.early_point(slow_fines, {band: slow[band] for band in range(8)}, 16) is None
    assert blocks.early_point(slow_fines, {band: slow[band] for band in range(15)}, 16) is None
    assert blocks.early_point(slow_fines, slow, 16) == model.preset(
        fit.sweep_params(TypicalCorner(), whole_sweep(slow_fines, slow)), 16)


@pytest.mark.parametrize("order", [range(16), range(15, -1, -1)])
def test_the_noise_budget_starts_once_and_at_the_whole_sweep_point(monkeypatch, order):
    started = []
    monkeypatch.setattr(noise, "dco_noise_side_by_side", lambda context, band, fine, pool: started.append((band, fine))
                        or {"band": band})
    fines, runs = band_runs()

    class Context:
        corner = "tt"

    with spice.pool(2) as pool:
        noise_runs = blocks.NoiseRuns(Context(), pool)
        for band in order:
            noise_runs.band_done(band, fines, runs[band])
        band, fine, result = noise_runs.result(whole_sweep(fines, runs))
    assert started == [(band, fine)] and result == {"band": band}
    assert (band, fine) == model.preset(fit.sweep_params(TypicalCorner(), whole_sweep(fines, runs)), 16)


def test_a_noise_budget_at_another_point_than_the_whole_sweep_fails(monkeypatch):
    monkeypatch.setattr(noise, "dco_noise_side_by_side", lambda context, band, fine, pool: {})
    fines, runs = band_runs()

    class Context:
        corner = "tt"

    with spice.pool(1) as pool:
        noise_runs = blocks.NoiseRuns(Context(), pool)
        for band in range(12):
            noise_runs.band_done(band, fines, runs[band])
        # band 12 comes out slower than band 11 promised, its mid code nearer the target
        late = {band: runs[band] * 0.9 for band in range(12, 16)}
        with pytest.raises(spice.SimulationError, match="noise budget started at band 11"):
            noise_runs.result(whole_sweep(fines, {**runs, **late}))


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

def fake_pair(context, band, lower, upper):
    step = float(np.interp(79, *upper) / np.interp(79, *lower) - 1)
    return [fit.Settling(band, "up", 100.0 + band, 130.0, 5.0, step),
            fit.Settling(band + 1, "down", 120.0 + band, 150.0, 5.0, -step)]


def test_side_by_side_fit_matches_the_serial_one(monkeypatch):
    monkeypatch.setattr(fit, "band_pair", fake_pair)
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


def test_a_settling_pair_starts_once_the_sweep_holds_both_its_bands(monkeypatch):
    started = []
    monkeypatch.setattr(fit, "band_pair", lambda context, band, lower, upper: started.append(band)
                        or fake_pair(context, band, lower, upper))
    monkeypatch.setattr(fit, "measure_pfd", lambda context: {"pfd_delay_ps": 40.0, "pfd_offset_ps": -0.1})
    monkeypatch.setattr(fit, "measure_mmd", lambda context: {"mmd_delay_ps": 19.0})
    fines = blocks.table_fines()
    table = np.array([1.6e9 * 1.08 ** band * (1150 + np.array(fines)) / 1150 for band in range(16)])
    sweep = {"fines": np.array(fines), "freq_hz": table, "kp_weight": 0.42}

    class Context:
        corner = "tt"

    serial = fit.fit(Context(), sweep)
    started.clear()
    with spice.pool(1) as pool:
        runs = fit.FitRuns(Context(), pool)
        for band in (15, 9, 2, 13):
            runs.band_done(band, fines, table[band])
        pool.submit(lambda: None).result()
        assert started == []
        runs.band_done(8, fines, table[8])
        pool.submit(lambda: None).result()
        assert started == [8]
        runs.band_done(1, fines, table[1])
        side = runs.params(sweep)
    assert started == [8, 1, 14]
    assert side.scalars == serial.scalars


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


def test_the_long_cases_start_first_and_the_report_keeps_the_plan_order(monkeypatch):
    started = []

    def case(runner, name):
        started.append(name)
        return model.Case(name, True, "ok", {})

    names = ["case_ramp", "case_cold_lock", "case_band_shuttle", "case_cold_lock_spread", "case_refloss",
             "case_band_edges", "case_bandwidth"]
    monkeypatch.setattr(model, "case_plan", lambda runner: [(case, name, {}) for name in names])

    class Runner:
        params = model.Params("tt", {}, {})

    monkeypatch.setattr(model, "case_rows", lambda runner, cases: {})
    with spice.pool(1) as pool:
        cases, _ = model.run_cases_side_by_side(Runner(), pool)
    assert started == ["case_band_edges", "case_cold_lock_spread", "case_bandwidth", "case_band_shuttle",
                       "case_ramp", "case_cold_lock", "case_refloss"]
    assert [case.name for case in cases] == names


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
    spice.nodeset_file("circuit\n", tmp_path, "cel.nodeset", lambda text: text, options="")
    assert decks[1].startswith("circuit\n.control\nop\nwrnodev op.ic\n")


def test_an_operating_point_without_a_file_or_a_node_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, stop_time: "")
    with pytest.raises(spice.SimulationError, match="wrote no file"):
        spice.nodeset_file("circuit\n", tmp_path, "cel.nodeset", lambda text: text)
    (tmp_path / "op.ic").write_text("garbled\n")

    def refuse(text):
        raise ValueError("no node")

    with pytest.raises(spice.SimulationError, match="no node"):
        spice.nodeset_file("circuit\n", tmp_path, "cel.nodeset", refuse)
