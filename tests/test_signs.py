import numpy as np
import pytest

from celbench import signs

BASE = 3.0e9


def nominal_freqs(windows, scale=1.0):
    """Window frequencies that move by exactly scale times each nominal step."""
    freqs = [BASE]
    for window in windows[1:]:
        freqs.append(freqs[-1] * (1 + scale * window.expected * signs.LSB_PCT / 100))
    return np.array(freqs)


def ring_edges(freqs, bounds, start_phase=0.3):
    """Rising edges of a clock that runs at freqs[k] through window k, with no gap at a bound."""
    edges, time = [], bounds[0] + start_phase / freqs[0]
    for index, freq in enumerate(freqs):
        while time < bounds[index + 1]:
            edges.append(time)
            time += 1 / freq
    return np.array(edges)


# PLAN

def test_every_bit_is_stepped_once_and_one_bit_at_a_time():
    windows = signs.plan()
    changed = []
    for before, after in zip(windows, windows[1:]):
        fine = before.fine ^ after.fine
        names = [f"fine{bit}" for bit in range(8) if fine >> bit & 1]
        names += ["dith"] * (before.dith != after.dith)
        names += [f"kp{bit}" for bit in range(2) if (before.kp ^ after.kp) >> bit & 1]
        names += ["pbb"] * (before.detector != after.detector)
        if after.expected != 0:
            assert len(names) == 1
        changed += names
    for name in [f"fine{bit}" for bit in range(8)] + ["dith", "kp0", "kp1", "pbb"]:
        assert name in changed


def test_expected_signs_follow_the_code():
    steps = {window.name: window.expected for window in signs.plan()}
    assert steps["fine0 up"] == 1 and steps["fine6 up"] == 64 and steps["fine7 down"] == -128
    assert steps["kp1 up with pbb high"] == pytest.approx(2 * signs.KP_UNIT_LSB)
    assert steps["pbb down with kp 3, detector reset"] == pytest.approx(-3 * signs.KP_UNIT_LSB)
    assert all(window.expected != 0 for window in signs.plan()[1:])


def test_small_steps_are_measured_over_whole_fb_cycles():
    for before, after in zip(signs.plan(), signs.plan()[1:]):
        if abs(after.expected) < 4:
            assert before.periods == after.periods == signs.N


def test_windows_hold_their_periods_at_the_slowest_frequency():
    windows = signs.plan()
    bounds, guards = signs.window_bounds(windows)
    spans = np.diff(bounds) - guards
    assert np.all(spans * signs.SLOWEST >= [window.periods + 1 - 1e-6 for window in windows])


def test_rstb_rises_after_the_start_and_falls_for_the_last_window_only():
    windows = signs.plan()
    bounds, _ = signs.window_bounds(windows)
    line = [text for text in signs.logic_sources(windows, bounds).splitlines() if text.startswith("Vrstb_src")][0]
    words = line[line.index("(") + 1:line.index(")")].split()
    points = [(float(time), level) for time, level in zip(words[::2], words[1::2])]
    assert points[0] == (0.0, "{0*vdd}")
    assert points[1:3] == [(pytest.approx(signs.RSTB_RISE), "{0*vdd}"),
                           (pytest.approx(signs.RSTB_RISE + signs.CODE_EDGE), "{1*vdd}")]
    assert points[3:] == [(pytest.approx(bounds[-2]), "{1*vdd}"),
                          (pytest.approx(bounds[-2] + signs.CODE_EDGE), "{0*vdd}")]


# FREQUENCY

def test_window_frequency_of_a_known_clock():
    windows = signs.plan()
    bounds, guards = signs.window_bounds(windows)
    freqs = nominal_freqs(windows)
    measured = signs.window_frequency(ring_edges(freqs, bounds), bounds, guards,
                                      [window.periods for window in windows])
    assert measured == pytest.approx(freqs, rel=1e-9)


def test_window_frequency_leaves_out_the_guard():
    bounds, guards = np.array([0.0, 10e-9]), [4e-9]
    early = np.arange(0.05e-9, 4e-9, 0.5e-9)
    late = np.arange(4.1e-9, 10e-9, 0.25e-9)
    freqs = signs.window_frequency(np.concatenate([early, late]), bounds, guards, [8])
    assert freqs[0] == pytest.approx(4e9)


def test_window_frequency_takes_exactly_its_periods():
    # periods alternate 300 and 320 ps, and one more short period sits at the end of the window
    periods = [300e-12, 320e-12] * 6 + [300e-12]
    edges = 1e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    freqs = signs.window_frequency(edges, np.array([0.0, 6e-9]), [0.5e-9], [8])
    assert freqs[0] == pytest.approx(1 / 310e-12)


def test_a_window_short_of_edges_fails():
    bounds, guards = np.array([0.0, 2e-9]), [0.5e-9]
    with pytest.raises(ValueError):
        signs.window_frequency(np.arange(0.6e-9, 2e-9, 0.5e-9), bounds, guards, [8])


@pytest.mark.parametrize("edges", [[1e-9, 1e-9, 2e-9], [2e-9, 1e-9], [[1e-9, 2e-9]], [1e-9, np.nan]])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        signs.window_frequency(edges, np.array([0.0, 3e-9]), [0.0], [1])


def test_mismatched_window_lists_fail():
    with pytest.raises(ValueError):
        signs.window_frequency(np.arange(0, 3e-9, 0.1e-9), np.array([0.0, 3e-9]), [0.0, 0.0], [1])


# JUDGEMENT

def test_nominal_steps_all_pass_at_ratio_one():
    windows = signs.plan()
    results = signs.judge(windows, nominal_freqs(windows))
    assert [verdict for *_, verdict in results] == ["ok"] * (len(windows) - 1)
    for name, expected, step, ratio, _ in results:
        if expected:
            assert ratio == pytest.approx(1.0, rel=1e-6)
            assert step == pytest.approx(expected * signs.LSB_PCT, rel=1e-6)


def test_half_sized_steps_read_as_half():
    windows = signs.plan()
    ratios = [ratio for *_, ratio, _ in signs.judge(windows, nominal_freqs(windows, 0.5)) if ratio is not None]
    assert ratios == pytest.approx([0.5] * len(ratios), rel=1e-6)


@pytest.mark.parametrize("name", ["fine0 up", "fine7 down", "dith up", "kp0 up with pbb high",
                                  "pbb down with kp 3, detector reset"])
def test_a_reversed_step_is_against_the_code(name):
    windows = signs.plan()
    freqs = nominal_freqs(windows)
    index = [window.name for window in windows].index(name)
    # the step at index reversed, every later window keeps its own step
    ratios = freqs[1:] / freqs[:-1]
    ratios[index - 1] = 1 / ratios[index - 1]
    freqs = BASE * np.concatenate([[1.0], np.cumprod(ratios)])
    verdicts = {result[0]: result[4] for result in signs.judge(windows, freqs)}
    assert verdicts[name] == "against the code"
    assert [verdict for verdict in verdicts.values() if verdict != "ok"] == ["against the code"]


def test_a_dead_bit_is_too_small_and_a_wild_one_too_large():
    windows = signs.plan()
    names = [window.name for window in windows]
    freqs = nominal_freqs(windows)
    ratios = freqs[1:] / freqs[:-1]
    ratios[names.index("kp1 up with pbb high") - 1] = 1 + 0.1 * 2 * signs.KP_UNIT_LSB * signs.LSB_PCT / 100
    ratios[names.index("fine3 up") - 1] = 1 + 5 * 8 * signs.LSB_PCT / 100
    freqs = BASE * np.concatenate([[1.0], np.cumprod(ratios)])
    verdicts = {result[0]: result[4] for result in signs.judge(windows, freqs)}
    assert verdicts["kp1 up with pbb high"] == "too small"
    assert verdicts["fine3 up"] == "too large"


def test_a_step_of_no_size_cannot_be_judged():
    windows = signs.plan()[:2]
    windows[1] = signs.Window("nothing", windows[0].fine, 0, 0, True, 0.0, 8)
    with pytest.raises(ValueError):
        signs.judge(windows, [3e9, 3e9])


@pytest.mark.parametrize("freqs", [[3e9], [3e9, np.nan], [3e9, -3e9], [3e9, 3e9, 3e9]])
def test_garbled_frequencies_fail(freqs):
    windows = signs.plan()[:2]
    with pytest.raises(ValueError):
        signs.judge(windows, freqs)


# PBB AND REPORT

def test_held_levels_of_a_known_waveform():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time > 4.5e-9, 0.7, 0.0)
    levels = signs.held_levels(time, value, 0.35, np.array([0.0, 5e-9, 10e-9]), [4e-9, 1e-9])
    assert levels == [(0, 1), (1, 1)]
    with pytest.raises(ValueError):
        signs.held_levels(time, value, 0.35, np.array([0.0, 5e-9, 10e-9]), [5e-9, 1e-9])


def test_report_counts_a_reversed_bit_and_an_unheld_pbb(capsys):
    windows = signs.plan()
    freqs = nominal_freqs(windows)
    index = [window.name for window in windows].index("kp0 up with pbb high")
    freqs[index:] *= (1 - signs.KP_UNIT_LSB * signs.LSB_PCT / 100) / (1 + signs.KP_UNIT_LSB * signs.LSB_PCT / 100)
    pbb = [(1, 1) if window.detector else (0, 0) for window in windows]
    assert signs.report(windows, freqs, pbb) == 1
    assert "signs: kp0 up with pbb high moved the DCO against the code" in capsys.readouterr().out
    pbb[3] = (0, 1)
    assert signs.report(windows, nominal_freqs(windows), pbb) == 1
    assert "pbb was not held high" in capsys.readouterr().out


# DECKS

def steps_of(windows, spans):
    return [window.name for first, last in spans for window in windows[first + 1:last + 1]]


@pytest.mark.parametrize("decks", [1, 2, 3, 4])
def test_decks_chain_and_judge_every_step_once(decks):
    windows = signs.plan()
    spans = signs.split(windows, decks)
    assert len(spans) == decks
    assert spans[0][0] == 0 and spans[-1][1] == len(windows) - 1
    assert all(before[1] == after[0] for before, after in zip(spans, spans[1:]))
    assert steps_of(windows, spans) == [window.name for window in windows[1:]]


def test_four_decks_of_the_plan_and_their_length():
    windows = signs.plan()
    spans = signs.split(windows, 4)
    assert spans == [(0, 2), (2, 7), (7, 10), (10, 12)]
    lengths = [signs.window_bounds(windows[first:last + 1])[0][-1] for first, last in spans]
    assert max(lengths) == pytest.approx(18.06e-9, abs=0.01e-9)
    assert max(lengths) < signs.window_bounds(windows)[0][-1] / 2.5


def test_the_cut_follows_the_long_windows_in_both_orders():
    long = signs.Window("long", 128, 0, 0, True, 1.0, 8)
    short = signs.Window("short", 128, 0, 0, True, 1.0, 2)
    ahead = [long] * 4 + [short] * 8
    behind = [short] * 8 + [long] * 4
    assert signs.split(ahead, 2) == [(0, 3), (3, 11)]
    assert signs.split(behind, 2) == [(0, 8), (8, 11)]


def test_more_decks_than_steps_gives_one_step_a_deck():
    windows = signs.plan()[:3]
    assert signs.split(windows, 4) == [(0, 1), (1, 2)]


def test_report_of_decks_prints_a_shared_window_twice_and_counts_each_failure(capsys):
    windows = signs.plan()
    freqs = nominal_freqs(windows)
    index = [window.name for window in windows].index("kp1 up with pbb high")
    freqs[index:] *= (1 - 2 * signs.KP_UNIT_LSB * signs.LSB_PCT / 100) / (1 + 2 * signs.KP_UNIT_LSB * signs.LSB_PCT / 100)
    pbb = [(1, 1) if window.detector else (0, 0) for window in windows]
    pbb[1] = (0, 1)
    decks = [(windows[first:last + 1], freqs[first:last + 1], pbb[first:last + 1])
             for first, last in signs.split(windows, 4)]
    assert signs.report_decks(decks) == 2
    out = capsys.readouterr().out
    assert out.count("window fine1 up:") == 2 and out.count("step fine1 up:") == 1
    assert "deck 4 of 4: kp0 up with pbb high to pbb down" in out
    assert "signs: kp1 up with pbb high moved the DCO against the code" in out
    assert "step fine0 up: pbb was not held high" in out


@pytest.mark.parametrize("count, decks", [(1, 4), (0, 1), (13, 0)])
def test_a_split_with_no_step_to_judge_fails(count, decks):
    with pytest.raises(ValueError):
        signs.split(signs.plan()[:count], decks)


def test_proportional_plan_holds_every_kp_and_pbb_step():
    windows = signs.proportional_plan()
    names = [window.name for window in windows]
    assert names == ["dith up", "kp0 up with pbb high", "kp1 up with pbb high", "pbb down with kp 3, detector reset"]
    assert windows[0].kp == 0 and all(window.kp for window in windows[1:])
    assert windows[1:] == signs.plan()[-3:]
