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
    with pytest.raises(ValueError, match="at least 8"):
        fit.settling_fit(np.arange(5) * 250 * PS, 0.5 * NS)
    with pytest.raises(ValueError, match="before the switch"):
        fit.settling_fit(np.arange(40) * 250 * PS, 0.3 * NS)
