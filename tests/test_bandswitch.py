from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from celbench import bandswitch

CASES = Path(__file__).resolve().parent / "cases"


def clock(periods, start=1e-9, duty=0.5):
    """Rising and falling edges of a clock whose k-th period is periods[k]."""
    periods = np.asarray(periods, dtype=float)
    rises = start + np.concatenate([[0.0], np.cumsum(periods)])
    falls = rises[:-1] + duty * periods
    return rises, falls


# SHORTEST PERIOD

def test_known_shortest_period():
    # 500 ps settled on both sides, one period of 485 ps between
    periods = [500e-12] * 8 + [485e-12] + [500e-12] * 8
    rises, falls = clock(periods)
    figures = bandswitch.switch_figures(rises, falls, (rises[0], rises[8]), (rises[9], rises[-1]))
    assert figures["shortest"] == pytest.approx(485e-12, abs=0.01e-12)
    assert figures["min_period_pct"] == pytest.approx(97.0, abs=0.01)
    assert figures["shortest_at"] == pytest.approx(rises[8], abs=1e-15)


def test_short_high_phase_counts_falling_to_falling():
    # Every rising edge keeps its place, but one falling edge comes 20 ps early, so the falling
    # periods around it are 480 and 520 ps; rising to rising alone would read 100 %.
    rises, falls = clock([500e-12] * 16)
    falls[8] -= 20e-12
    figures = bandswitch.switch_figures(rises, falls, (rises[0], rises[6]), (rises[10], rises[-1]))
    assert figures["shortest"] == pytest.approx(480e-12, abs=0.01e-12)
    assert figures["min_period_pct"] == pytest.approx(96.0, abs=0.01)


def test_higher_frequency_after_the_switch():
    # 500 ps before, 490 ps after, a 480 ps period in between: the share is of the 490 ps side
    rises, falls = clock([500e-12] * 6 + [480e-12] + [490e-12] * 6)
    figures = bandswitch.switch_figures(rises, falls, (rises[0], rises[6]), (rises[7], rises[-1]))
    assert figures["higher"] == pytest.approx(490e-12, abs=0.01e-12)
    assert figures["min_period_pct"] == pytest.approx(480 / 490 * 100, abs=0.01)


def test_higher_frequency_before_the_switch():
    rises, falls = clock([490e-12] * 6 + [480e-12] + [500e-12] * 6)
    figures = bandswitch.switch_figures(rises, falls, (rises[0], rises[6]), (rises[7], rises[-1]))
    assert figures["higher"] == pytest.approx(490e-12, abs=0.01e-12)
    assert figures["settled_after"] == pytest.approx(500e-12, abs=0.01e-12)
    assert figures["min_period_pct"] == pytest.approx(480 / 490 * 100, abs=0.01)


def test_a_switch_without_a_short_period_reads_the_settled_share():
    # slowing to 510 ps: the shortest period is a settled 500 ps one, 100 % of the faster side
    rises, falls = clock([500e-12] * 6 + [505e-12] + [510e-12] * 6)
    figures = bandswitch.switch_figures(rises, falls, (rises[0], rises[6]), (rises[7], rises[-1]))
    assert figures["min_period_pct"] == pytest.approx(100.0, abs=0.01)


def test_swapped_edges_fail():
    rises, falls = clock([500e-12] * 12)
    with pytest.raises(ValueError):
        bandswitch.switch_figures(falls[::-1], rises, (rises[0], rises[5]), (rises[6], rises[-1]))


def test_missing_edges_fail():
    rises, falls = clock([500e-12] * 12)
    with pytest.raises(ValueError):
        bandswitch.switch_figures(np.delete(rises, 4), falls, (rises[0], rises[5]), (rises[6], rises[-1]))
    with pytest.raises(ValueError):
        bandswitch.switch_figures(rises[:2], falls[:1], (rises[0], rises[1]), (rises[1], rises[-1]))


def test_unsettled_window_fails():
    # the landing side still moving by 1 % a period
    rises, falls = clock([500e-12] * 6 + list(500e-12 * 0.99 ** np.arange(1, 8)))
    with pytest.raises(ValueError, match="not settled"):
        bandswitch.switch_figures(rises, falls, (rises[0], rises[6]), (rises[7], rises[-1]))


def test_windows_out_of_order_fail():
    rises, falls = clock([500e-12] * 12)
    with pytest.raises(ValueError):
        bandswitch.switch_figures(rises, falls, (rises[6], rises[-1]), (rises[0], rises[5]))


def test_not_a_number_fails():
    rises, falls = clock([500e-12] * 12)
    rises[3] = np.nan
    with pytest.raises(ValueError):
        bandswitch.switch_figures(rises, falls, (rises[0], rises[5]), (rises[6], rises[-1]))


# WORST ROLL

def steps_in_order(down, up):
    steps = {("down", band): value for band, value in down}
    steps.update({("up", band): value for band, value in up})
    return steps


def test_worst_roll_in_both_orders():
    down = [(1, 0.20), (2, 0.55), (3, -0.70)]
    up = [(4, 0.10), (5, 0.30)]
    for order in (1, -1):
        worst = bandswitch.worst_rolls(steps_in_order(down[::order], up[::order]))
        # the most positive step, not the largest magnitude: a roll landing slow takes its step off
        assert worst["down"] == (2, pytest.approx(0.55))
        assert worst["up"] == (5, pytest.approx(0.30))


def test_worst_roll_up_before_down():
    steps = {("up", 7): 0.4, ("up", 3): 0.1, ("down", 9): 0.2, ("down", 4): 0.6}
    reversed_steps = dict(reversed(list(steps.items())))
    for table in (steps, reversed_steps):
        worst = bandswitch.worst_rolls(table)
        assert worst == {"down": (4, pytest.approx(0.6)), "up": (7, pytest.approx(0.4))}


def test_worst_roll_needs_both_directions():
    with pytest.raises(bandswitch.BenchError):
        bandswitch.worst_rolls({("down", 3): 0.2})
    with pytest.raises(bandswitch.BenchError):
        bandswitch.worst_rolls({("down", 3): float("nan"), ("up", 2): 0.1})


def test_roll_steps_from_the_sweep():
    start = bandswitch.Word(gray=13, fine=15, dith=0)    # band 9
    land = bandswitch.Word(gray=12, fine=176, dith=0)    # band 8
    roll = bandswitch.Roll("down", 9, start, (("fall", start), ("rise", land), ("fall", land)))
    steps = bandswitch.roll_steps({("down", 9): roll}, {(9, 15): 3.0e9, (8, 176): 3.015e9})
    assert steps[("down", 9)] == pytest.approx(0.5, abs=1e-9)


# TIME STEP

def test_transient_step_is_a_hundredth_of_the_faster_period():
    # the roll up from band 14 at ff, 6.24 to 6.28 GHz, where 3 ps scattered clk_out's periods by 0.2 %
    _, _, _, step = bandswitch.timing(6.24e9, 6.28e9, 30e-12)
    assert step == pytest.approx(1 / (100 * 6.28e9))
    # a roll near 2 GHz keeps the 3 ps cap
    _, _, _, step = bandswitch.timing(1.92e9, 1.90e9, 30e-12)
    assert step == pytest.approx(bandswitch.MAX_STEP)


# ROLL SEQUENCE

def test_roll_sequence_of_the_loop_filter():
    text = (CASES / "roll_sequence_good.txt").read_text()
    rolls, shift, kp = bandswitch.read_sequences(text)
    assert (shift, kp) == (161, 1)
    down = rolls[("down", 9)]
    assert (down.start.band, down.start.fine, down.land.band, down.land.fine) == (9, 15, 8, 176)
    # band0 first on the rising edge, slowing; then fine 15 to 176 on the falling edge, where
    # bits 0 to 3 fall and slow the DCO while bits 4, 5 and 7 rise and speed it
    assert [(change.edge, change.kind, change.net, change.level, change.speeds) for change in down.changes()] == [
        (1, "rise", "band0", 0, False),
        (2, "fall", "fine0", 0, False), (2, "fall", "fine1", 0, False), (2, "fall", "fine2", 0, False),
        (2, "fall", "fine3", 0, False),
        (2, "fall", "fine4", 1, True), (2, "fall", "fine5", 1, True), (2, "fall", "fine7", 1, True)]
    up = rolls[("up", 8)]
    # fine 240 to 79 on the rising edge, then band 8 to 9 (Gray 12 to 13) on the falling edge
    changes = up.changes()
    assert {change.net for change in changes if change.edge == 1} == {f"fine{bit}" for bit in (0, 1, 2, 3, 4, 5, 7)}
    assert [(change.edge, change.kind, change.net, change.speeds) for change in changes if change.edge == 2] == [
        (2, "fall", "band0", True)]


def test_schedule_puts_slowing_changes_after_the_skew():
    text = (CASES / "roll_sequence_good.txt").read_text()
    rolls, _, _ = bandswitch.read_sequences(text)
    plan = bandswitch.schedule(rolls[("down", 9)], 30e-12)
    delays = {change.net: delay for _, _, changes in plan for change, delay in changes}
    assert delays["band0"] == pytest.approx(bandswitch.CLOCK_TO_OUTPUT + 30e-12)
    assert delays["fine5"] == pytest.approx(bandswitch.CLOCK_TO_OUTPUT)
    assert [edge for edge, _, _ in plan] == [1, 2]


def test_garbled_roll_sequence_fails():
    text = (CASES / "roll_sequence_good.txt").read_text()
    with pytest.raises(bandswitch.BenchError, match="unreadable"):
        bandswitch.read_sequences(text.replace("word down 9 2 fall band 8 gray 12 fine 176",
                                               "word down 9 2 fall band 8 gray 12 fine x"))
    with pytest.raises(bandswitch.BenchError, match="did not finish"):
        bandswitch.read_sequences(text.replace("finished", ""))
    with pytest.raises(bandswitch.BenchError):
        bandswitch.read_sequences("\n".join(line for line in text.splitlines() if "word up 3 " not in line))


def test_roll_sequences_from_the_loop_filter(tmp_path):
    rolls, shift, kp = bandswitch.logic_sequences(tmp_path)
    assert len(rolls) == 30
    for (direction, band), roll in rolls.items():
        if direction == "down":
            assert (roll.start.fine, roll.land.band, roll.land.fine) == (15, band - 1, 15 + shift)
        else:
            assert (roll.start.fine, roll.land.band, roll.land.fine) == (240, band + 1, 240 - shift)
        # exactly one Gray bit of the band moves
        assert sum(change.net.startswith("band") for change in roll.changes()) == 1


def test_ratio_bits_move_from_the_operating_point_ratio_while_pd_is_high():
    word = SimpleNamespace(levels=lambda: {net: 0 for net in bandswitch.CODE_NETS})
    text = bandswitch.code_sources(word, 1, 16)
    # 16 is n4 alone and N_MIN = 8 is n3 alone: n3 falls and n4 rises, the other bits stay DC at 0
    assert "Vn3 n3_src 0 pwl(0 {1*vdd} 1.0000e-11 {1*vdd} 3.0000e-11 {0*vdd})" in text
    assert "Vn4 n4_src 0 pwl(0 {0*vdd} 1.0000e-11 {0*vdd} 3.0000e-11 {1*vdd})" in text
    assert "Vn0 n0_src 0 {0*vdd}" in text and "Vkp0 kp0_src 0 {1*vdd}" in text
    at_eight = bandswitch.code_sources(word, 1, 8)
    assert "Vn3 n3_src 0 {1*vdd}" in at_eight and "pwl(0 {0*vdd} 1.0000e-11" not in at_eight
    # the move ends before pd starts to fall in the deck
    assert bandswitch.RATIO_MOVE[1] < 50e-12


@pytest.mark.parametrize("n", [7, 17])
def test_ratio_outside_the_divider_fails(n):
    word = SimpleNamespace(levels=lambda: {net: 0 for net in bandswitch.CODE_NETS})
    with pytest.raises(bandswitch.BenchError):
        bandswitch.code_sources(word, 1, n)


def test_operating_point_failure_is_read_from_the_log(tmp_path):
    (tmp_path / "switch.log").write_text("Note: Transient op started\nError: Transient op failed, timestep too small\n")
    assert bandswitch.operating_point_failed(tmp_path)
    (tmp_path / "switch.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert not bandswitch.operating_point_failed(tmp_path)


def test_a_failed_quick_point_is_made_again_with_gmin_stepping(monkeypatch, tmp_path):
    class Context:
        folder = tmp_path

        def includes(self):
            return ""

    from celbench import spice
    calls = []

    def fake_run(deck, folder, name, stop_time):
        calls.append((name, deck.startswith("deck True")))
        folder.mkdir(parents=True, exist_ok=True)
        if len(calls) == 1:
            (folder / "switch.log").write_text("Error: Transient op failed, timestep too small\n")
            raise spice.SimulationError("switch: op failed")
        return ""

    monkeypatch.setattr(bandswitch.spice, "run", fake_run)
    monkeypatch.setattr(bandswitch, "timing", lambda start, land, skew: (16, 0, 1e-9, 3e-12))
    monkeypatch.setattr(bandswitch, "deck", lambda *arguments, quick=True: f"deck {quick}\n.control\n.endc\n")
    with pytest.raises(Exception):
        code = SimpleNamespace(band=14, fine=240)
        roll = SimpleNamespace(start=code, land=SimpleNamespace(band=15, fine=79), direction="up", band=14)
        bandswitch.switch_run(Context(), roll, 1, {(14, 240): 4e9, (15, 79): 4e9}, 0.0, "switch_up")
    assert calls == [("switch", True), ("switch", False)]
