from pathlib import Path

import numpy as np
import pytest

from celbench import blocks, fit

PS = 1e-12
NS = 1e-9
VDD = 0.7


def test_dco_points_from_blocks_sweep():
    fines = blocks.table_fines()
    array = np.outer(1 + 0.15 * np.arange(16), np.linspace(1.0e9, 1.2e9, len(fines)))
    table = fit.dco_points({"fines": np.array(fines), "freq_hz": array, "shift": blocks.SHIFT})
    assert list(table[5][0]) == list(fines)
    assert table[5][1][-1] == pytest.approx(1.2e9 * 1.75)


def test_dco_points_any_fine_codes():
    sweep = {band: [(255, 2e9 + band), (15, 1e9 + band), (199, 1.8e9 + band)] for band in range(16)}
    table = fit.dco_points(sweep)
    assert list(table[3][0]) == [15, 199, 255]


@pytest.mark.parametrize("sweep, message", [
    (([0, 128, 255], np.ones((15, 3))), "shape"),
    (np.ones((16, 3)), "type"),
    ({band: [(0, 1e9), (255, 2e9)] for band in range(15)}, "all 16 bands"),
    (([0, 128, 255], np.outer(np.ones(16), [1.2e9, 1.1e9, 1.3e9])), "not increasing"),
])
def test_dco_points_rejects(sweep, message):
    with pytest.raises(ValueError, match=message):
        fit.dco_points(sweep)


def test_flip_point_known_both_orders():
    skew = np.array([-3, -2, -1, 0, 1, 2, 3]) * PS
    decision = np.array([0, 0, 0, 1, 1, 1, 1])
    assert fit.flip_point(skew, decision) == pytest.approx(-0.5 * PS)
    assert fit.flip_point(skew[::-1], decision[::-1]) == pytest.approx(-0.5 * PS)
    # the sign of the skew matters: ref leading by more than the offset gives 1
    assert fit.flip_point(skew + 2 * PS, decision) == pytest.approx(1.5 * PS)


@pytest.mark.parametrize("decision, message", [
    ([0, 0, 0, 0, 0, 0, 0], "bracket"),
    ([0, 0, 1, 0, 1, 1, 1], "overlap"),
])
def test_flip_point_rejects(decision, message):
    skew = np.array([-3, -2, -1, 0, 1, 2, 3]) * PS
    with pytest.raises(ValueError, match=message):
        fit.flip_point(skew, np.array(decision))


def test_decision_delay_known():
    later = np.array([1, 2, 3, 4]) * NS
    decision = np.array([1, 0, 0, 1])
    pbb_edges = np.array([1.03, 2.04, 4.05]) * NS
    assert fit.decision_delay(later, pbb_edges, decision) == pytest.approx(45 * PS)
    with pytest.raises(ValueError, match="no decision changed"):
        fit.decision_delay(later, pbb_edges, np.ones(4))


def square(time, edges, width, rise=10 * PS):
    """A logic waveform with rising edges (mid-swing) at edges and the given high time."""
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return value * VDD


def test_divider_delay_known():
    time = np.arange(0, 8 * NS, 1 * PS)
    ck_edges = np.arange(0.1 * NS, 8 * NS, 250 * PS)
    fb_edges = ck_edges[4::8] + 19 * PS
    ck = square(time, ck_edges, 125 * PS)
    fb = square(time, fb_edges, 500 * PS)
    assert fit.divider_delay(time, ck, fb, VDD, 8, 1 * NS) == pytest.approx(19 * PS, abs=0.5 * PS)


def test_divider_delay_wrong_count_fails():
    time = np.arange(0, 8 * NS, 1 * PS)
    ck_edges = np.arange(0.1 * NS, 8 * NS, 250 * PS)
    fb_edges = ck_edges[4::9] + 19 * PS
    with pytest.raises(RuntimeError, match="ck periods"):
        fit.divider_delay(time, square(time, ck_edges, 125 * PS), square(time, fb_edges, 500 * PS),
                          VDD, 8, 1 * NS)


def test_settling_fit_known():
    edges = fit.settled_edges(0.3 * NS, 4.5 * NS, 3.9e9, 4.5e9, 1.51 * NS, 200 * PS, 100 * PS)
    delay, tau = fit.settling_fit(edges, 1.51 * NS)
    assert delay == pytest.approx(200 * PS, abs=5 * PS)
    assert tau == pytest.approx(100 * PS, abs=5 * PS)
    # a falling step as well
    edges = fit.settled_edges(0.3 * NS, 4.5 * NS, 4.5e9, 3.9e9, 1.51 * NS, 50 * PS, 300 * PS)
    delay, tau = fit.settling_fit(edges, 1.51 * NS)
    assert delay == pytest.approx(50 * PS, abs=5 * PS)
    assert tau == pytest.approx(300 * PS, abs=10 * PS)


def test_settling_fit_rejects_short_record():
    with pytest.raises(ValueError, match="at least 4"):
        fit.settling_fit(np.arange(3) * 250 * PS, 0.5 * NS)
    with pytest.raises(ValueError, match="before the switch"):
        fit.settling_fit(np.arange(40) * 250 * PS, 0.3 * NS)


# BANK SETTLING

def ring_records(first, stop, f0, f1, switch, delay, tau, stages=5):
    """Rising edges of each stage of a ring settling as settled_edges, stage k a fifth of a
    period after stage k - 1."""
    return [fit.settled_edges(first + stage / (5 * f0), stop, f0, f1, switch, delay, tau) for stage in range(stages)]


@pytest.mark.parametrize("f0, f1, delay, tau", [
    (1.80e9, 1.95e9, 200 * PS, 300 * PS),     # up at a low band, few edges in the settling
    (1.95e9, 1.80e9, 220 * PS, 370 * PS),     # down
    (5.0e9, 5.4e9, 120 * PS, 90 * PS),
    (5.4e9, 5.0e9, 110 * PS, 140 * PS),
])
def test_settling_fit_ring_stages_known(f0, f1, delay, tau):
    # the holds of band_deck: a slow down step is still 0.5 % short of its end at the stop
    records = ring_records(0.1 * NS, 5.0 * NS, f0, f1, 2.2 * NS, delay, tau)
    fitted = fit.settling_fit(records, 2.2 * NS, settle=1.4 * NS, tail=0.8 * NS)
    assert fitted[0] == pytest.approx(delay, abs=5 * PS)
    assert fitted[1] == pytest.approx(tau, abs=5 * PS)


def test_settling_fit_rejects_nan_edges():
    edges = fit.settled_edges(0.3 * NS, 4.5 * NS, 3.9e9, 4.5e9, 1.51 * NS, 200 * PS, 100 * PS)
    edges[10] = np.nan
    with pytest.raises(ValueError, match="increasing edges"):
        fit.settling_fit(edges, 1.51 * NS)


def ring_waveforms(path, records, stop, vdd=VDD):
    """A wrdata file of the five ring nodes, each a square wave with the given rising edges and
    a half-period high time."""
    time = np.arange(0, stop, 2 * PS)
    columns = {"time": time}
    for stage, rises in enumerate(records):
        falls = np.append((rises[:-1] + rises[1:]) / 2, rises[-1] + (rises[-1] - rises[-2]) / 2)
        value = np.zeros_like(time)
        for rise, fall in zip(rises, falls):
            value += np.clip((time - rise) / (10 * PS) + 0.5, 0, 1) - np.clip((time - fall) / (10 * PS) + 0.5, 0, 1)
        columns[f"v(xdco.ring{stage})"] = value * vdd
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[name][row]:.10e}" for name in names) for row in range(time.size)]
    Path(path).write_text("\n".join(lines) + "\n")


class FakeSettlingRun:
    """spice.run for band_deck: a ring at f(band) that steps up at the first switch and down at
    the second with the settling given per direction."""

    def __init__(self, up, down, f_low=3.0e9, ratio=1.08, garbled=False):
        self.up, self.down, self.f_low, self.ratio, self.garbled = up, down, f_low, ratio, garbled
        self.decks = []

    def __call__(self, deck, folder, name, stop):
        self.decks.append(deck)
        # f_low may give the lower band's frequency by band, as the sweep does
        f_low = self.f_low(int(name[4:])) if callable(self.f_low) else self.f_low
        timing = fit.settle_timing(f_low)
        up_at, fine_at, down_at = timing.up_at, timing.fine_at, timing.down_at
        low, high = f_low, f_low * self.ratio
        records = []
        for stage in range(5):
            first = 0.05 * NS + stage / (5 * low)
            rises = fit.settled_edges(first, fine_at, low, high, up_at, *self.up)
            # the second half starts from the last edge of the first at the settled frequency
            rises = np.concatenate([rises, fit.settled_edges(rises[-1], stop, high, low, down_at, *self.down)])
            records.append(rises)
        path = Path(folder) / f"{name}.txt"
        Path(folder).mkdir(parents=True, exist_ok=True)
        ring_waveforms(path, records, stop)
        if self.garbled:
            path.write_text(path.read_text().replace("e-", "x-", 1))
        return ""


class Context:
    corner = "tt"
    vdd = VDD

    def __init__(self, folder):
        self.folder = folder

    def includes(self):
        return "* corner\n"


def test_band_steps_known_up_and_down(tmp_path, monkeypatch):
    fake = FakeSettlingRun(up=(180 * PS, 140 * PS), down=(60 * PS, 300 * PS))
    monkeypatch.setattr(fit.spice, "run", fake)
    steps = fit.band_steps(Context(tmp_path), 8, 3.0e9)
    up, down = steps["up"], steps["down"]
    assert (up.band, up.direction, down.band, down.direction) == (8, "up", 9, "down")
    assert up.delay_ps == pytest.approx(180, abs=5) and up.tau_ps == pytest.approx(140, abs=5)
    assert down.delay_ps == pytest.approx(60, abs=5) and down.tau_ps == pytest.approx(300, abs=5)
    assert up.step == pytest.approx(0.08, rel=1e-3) and down.step == pytest.approx(1 / 1.08 - 1, rel=1e-3)
    assert up.scatter_ps < 10 and down.scatter_ps < 10
    # the deck steps band 8 to 9 at the roll-up landing code and back at the roll-down code
    deck = fake.decks[0]
    assert "Xb_band0 0 VDD band0_l band0 BUFx2_ASAP7_75t_L" in deck
    assert "Rband0 band0_source band0_l {1k*res_scale}" in deck


def test_band_steps_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit.spice, "run", FakeSettlingRun(up=(180 * PS, 140 * PS), down=(60 * PS, 300 * PS),
                                                           garbled=True))
    with pytest.raises(ValueError, match="not a number"):
        fit.band_steps(Context(tmp_path), 8, 3.0e9)


def test_settle_timing_spans_two_periods_of_a_slow_band():
    fast, slow = fit.settle_timing(3.0e9), fit.settle_timing(1.4e9)
    assert fast.span == pytest.approx(0.8 * NS)
    assert slow.span == pytest.approx(2 / 1.4e9, abs=1e-12)
    assert slow.down_at - slow.fine_at == pytest.approx(fit.SETTLE_FINE + 2 / 1.4e9, abs=1e-12)
    assert slow.stop - slow.down_at > fast.stop - fast.down_at


def test_band_deck_stops_where_the_run_is_held():
    # A stop printed to fewer digits than the run's own stop time read as a run cut short at ff.
    for freq in (1.47e9, 1.73e9, 3.0e9):
        timing = fit.settle_timing(freq)
        deck = fit.band_deck(Context(Path(".")), 1, "band1.txt", timing)
        printed = float(deck.split("tran 5p ")[1].split()[0])
        assert printed == pytest.approx(timing.stop, rel=1e-9)


def test_band_deck_levels():
    timing = fit.settle_timing(3.0e9)
    up_at, fine_at, down_at, stop = timing.up_at, timing.fine_at, timing.down_at, timing.stop
    deck = fit.band_deck(Context(Path(".")), 8, "band8.txt", timing)
    assert up_at < fine_at < down_at < stop
    # Gray 8 is 1100 and 9 is 1101: only line 0 moves, up and back down
    assert f"Vband0 band0_source 0 pwl(0.0000e+00 {{0*vdd}} {up_at - fit.SETTLE_EDGE / 2:.4e} {{0*vdd}}" in deck
    assert "Vband3 band3_source 0 pwl(0.0000e+00 {1*vdd}" in deck and "{0*vdd}" not in deck.split("Vband3")[1].split("\n")[0]
    # fine 79 for the roll up, 15 for the roll down: only bit 6 moves
    moving = [bit for bit in range(8) if "{0*vdd}" in deck.split(f"Vfine{bit} ")[1].split("\n")[0]
              and "{1*vdd}" in deck.split(f"Vfine{bit} ")[1].split("\n")[0]]
    assert moving == [6]


def settling(band, direction, delay, tau, scatter=2.0):
    return fit.Settling(band, direction, delay, tau, scatter, 0.08 if direction == "up" else -0.074)


def test_bank_settling_table_in_both_orders():
    fits = [settling(1, "up", 200, 307.5), settling(2, "down", 217.5, 367.5), settling(8, "up", 182.5, 142.5),
            settling(9, "down", 145, 237.5), settling(14, "up", 127.5, 90), settling(15, "down", 117.5, 142.5)]
    for order in (fits, fits[::-1]):
        scalars = fit.bank_settling(order)
        table = scalars["band_settle"]
        assert ("down", 2, 217.5, 367.5) in table and ("up", 14, 127.5, 90) in table and len(table) == 6
        assert (scalars["band_delay_ps"], scalars["band_tau_ps"]) == (217.5, 367.5)
        assert "by band and direction" in scalars["band_settle_note"][0]


def test_bank_settling_worst_within_scatter_in_both_orders():
    fits = [settling(1, "up", 200, 100, scatter=8), settling(2, "down", 150, 155), settling(8, "up", 100, 200)]
    for order in (fits, fits[::-1]):
        scalars = fit.bank_settling(order)
        assert "band_settle" not in scalars
        assert (scalars["band_delay_ps"], scalars["band_tau_ps"]) == (150, 155)
        assert "slowest fit (down from band 2)" in scalars["band_settle_note"][0]


def test_bank_settling_needs_fits():
    with pytest.raises(ValueError, match="no bank settling"):
        fit.bank_settling([])


def test_measure_band_tau_checks_the_step_against_the_sweep(tmp_path, monkeypatch):
    fines = np.array([0, 15, 79, 176, 240, 255], float)
    sweep = {band: (fines, 3.0e9 * 1.08 ** (band - 8) * (1 + fines / 1e4)) for band in range(16)}

    def f_low(band):
        return float(np.interp(79, *sweep[band]))

    fake = FakeSettlingRun(up=(180 * PS, 140 * PS), down=(60 * PS, 300 * PS), f_low=f_low, ratio=1.08)
    monkeypatch.setattr(fit.spice, "run", fake)
    scalars = fit.measure_band_tau(Context(tmp_path), sweep)
    assert len(fake.decks) == 3
    assert scalars["band_delay_ps"] == pytest.approx(60, abs=5) and scalars["band_tau_ps"] == pytest.approx(300, abs=5)
    # a run whose step is two bands fails
    monkeypatch.setattr(fit.spice, "run", FakeSettlingRun(up=(180 * PS, 140 * PS), down=(60 * PS, 300 * PS),
                                                           f_low=f_low, ratio=1.08 ** 2))
    with pytest.raises(RuntimeError, match="against"):
        fit.measure_band_tau(Context(tmp_path), sweep)
