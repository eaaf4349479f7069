import numpy as np
import pytest

from celbench import blocks, dco

OFFSET = 1150  # fine codes of drive already in the ring's main pull-down
RATIO = 1.07  # capacitance of band b against band b + 1
BASE = 1.5e9
SHIFT = 80


def linear_table(fines, ratio=RATIO, offset=OFFSET, base=BASE):
    """Ring whose drive adds one unit a fine code and whose load falls by ratio a band."""
    fines = np.asarray(fines, dtype=float)
    return np.array([base * ratio ** band * (offset + fines) / offset for band in range(16)])


def roll_down(shift, ratio=RATIO, offset=OFFSET):
    return ((offset + 15 + shift) / (offset + 15) / ratio - 1) * 100


def roll_up(shift, ratio=RATIO, offset=OFFSET):
    return ((offset + 240 - shift) / (offset + 240) * ratio - 1) * 100


# RANGE

def test_range_overlap_and_lsb_of_a_known_table():
    fines = blocks.table_fines(SHIFT)
    figures = blocks.figures(fines, linear_table(fines))
    span = (OFFSET + 255) / OFFSET
    assert figures["dco_fmin_ghz"] == pytest.approx(1.5)
    assert figures["dco_fmax_ghz"] == pytest.approx(1.5 * RATIO ** 15 * span)
    assert figures["dco_overlap_min_pct"] == pytest.approx((span - RATIO) / (span - 1) * 100)
    assert figures["fine_lsb_max_pct"] == pytest.approx(100 / OFFSET)


@pytest.mark.parametrize("band", [2, 13])
def test_worst_overlap_is_found_wherever_it_lies(band):
    fines = blocks.table_fines(SHIFT)
    table = linear_table(fines)
    table[band + 1:] *= 1.05
    figures = blocks.figures(fines, table)
    expected = (table[band, -1] - table[band + 1, 0]) / (table[band, -1] - table[band, 0]) * 100
    assert figures["dco_overlap_min_pct"] == pytest.approx(expected)


def test_a_band_with_inverted_fine_range_fails():
    fines = blocks.table_fines(SHIFT)
    table = linear_table(fines)
    table[4] = table[4][::-1]
    with pytest.raises(ValueError):
        blocks.figures(fines, table)


def test_a_sweep_without_its_end_codes_fails():
    fines = blocks.table_fines(SHIFT)[:-1]
    with pytest.raises(ValueError):
        blocks.figures(fines, linear_table(fines))


# ROLL-OVER

def test_table_holds_both_roll_points_and_both_landings():
    fines = blocks.table_fines(70)
    assert fines == [0, 15, 85, 170, 240, 255]
    assert fines == sorted(fines)


def test_roll_steps_of_a_known_table():
    fines = blocks.table_fines(SHIFT)
    down, up = blocks.rollover_steps(fines, linear_table(fines), SHIFT)
    assert down == pytest.approx(np.full(15, roll_down(SHIFT)))
    assert up == pytest.approx(np.full(15, roll_up(SHIFT)))

    # shift 80 is short of the band step at both ends: the DCO lands slow going
    # down and fast going up
    assert -0.2 < down[0] < -0.1 and 0.8 < up[0] < 0.9


def test_ideal_shifts_are_the_band_steps_in_lsb():
    fines = blocks.table_fines(SHIFT)
    down, up = blocks.ideal_shifts(fines, linear_table(fines))
    assert down == pytest.approx(np.full(15, (RATIO - 1) * (OFFSET + 15)))
    assert up == pytest.approx(np.full(15, (OFFSET + 240) * (1 - 1 / RATIO)))
    assert down[0] < up[0]


def test_best_shift_balances_the_two_rolls():
    fines = blocks.table_fines(SHIFT)
    shift, step = blocks.best_shift(fines, linear_table(fines))
    grid = np.arange(1, 225)
    worst = np.maximum(np.abs(roll_down(grid)), np.abs(roll_up(grid)))
    assert shift == grid[np.argmin(worst)]
    assert step == pytest.approx(worst.min())
    assert (RATIO - 1) * (OFFSET + 15) < shift < (OFFSET + 240) * (1 - 1 / RATIO)


@pytest.mark.parametrize("band", [1, 14])
def test_worst_roll_step_is_found_at_either_end(band):
    fines = blocks.table_fines(SHIFT)
    table = linear_table(fines)
    table[band, blocks.column(fines, 15 + SHIFT)] *= 1.02
    down, up = blocks.rollover_steps(fines, table, SHIFT)
    assert np.argmax(down) == band
    assert down[band] == pytest.approx((1 + roll_down(SHIFT) / 100) * 1.02 * 100 - 100)
    worst = blocks.interpolated_worst(fines, table, SHIFT)
    assert worst == pytest.approx(max(abs(down[band]), np.abs(up).max()))


def test_rolls_need_the_landing_codes():
    fines = blocks.table_fines(SHIFT)
    with pytest.raises(ValueError):
        blocks.rollover_steps(fines, linear_table(fines), SHIFT + 1)


def test_a_roll_that_lands_outside_the_band_fails():
    fines = blocks.table_fines(SHIFT)
    with pytest.raises(ValueError):
        blocks.ideal_shifts(fines, linear_table(fines, ratio=1.3))


def test_kp_weight_in_fine_lsb():
    fines = blocks.table_fines(SHIFT)
    row = linear_table(fines)[3]
    lsb = row[0] / OFFSET
    assert 128 not in fines
    assert blocks.kp_lsb(fines, row, 0.9 * lsb, 3) == pytest.approx(0.3)
    with pytest.raises(Exception):
        blocks.kp_lsb(fines, row, -lsb, 3)


# BAND SETTLING

def ring_edges(period_at, start, stop):
    """Rise and fall times of a five-stage ring whose stage delays alternate 40 and 60 %."""
    edges, time = [], start
    while time < stop:
        period = period_at(time)
        for stage in range(10):
            edges.append(time)
            time += period / 10 * (0.8 if stage % 2 else 1.2)
    return np.array(edges)


def test_ring_frequency_is_exact_for_unequal_stage_delays():
    time, freq = blocks.ring_frequency(ring_edges(lambda t: 400e-12, 0, 10e-9))
    assert freq == pytest.approx(np.full(freq.size, 2.5e9), rel=1e-9)
    assert time[0] == pytest.approx(200e-12)


def test_ring_frequency_needs_edges():
    with pytest.raises(ValueError):
        blocks.ring_frequency(np.arange(5) * 1e-10)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_first_order_step(sign):
    switch, tau, step = 2e-9, 0.25e-9, 0.07 * sign
    time = np.linspace(0, 6e-9, 6001)
    after = np.clip(time - switch, 0, None)
    freq = 2e9 * (1 + step * (1 - np.exp(-after / tau)))
    settle, fitted = blocks.settling(time, freq, switch, 6.5e-9)
    final = 2e9 * (1 + step)
    assert fitted == pytest.approx(tau, rel=1e-3)
    assert settle == pytest.approx(tau * np.log(abs(2e9 * step) / (final * 1e-3)), rel=2e-3)


def test_settling_fails_when_the_window_ends_early():
    time = np.linspace(0, 6e-9, 6001)
    freq = 2e9 * (1 + 0.07 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 1.5e-9)))
    with pytest.raises(ValueError):
        blocks.settling(time, freq, 2e-9, 6e-9)


def test_settling_fails_without_a_step():
    time = np.linspace(0, 6e-9, 6001)
    with pytest.raises(ValueError):
        blocks.settling(time, np.full(time.size, 2e9), 2e-9, 6e-9)


# SWEEP STIMULUS

def test_window_source_switches_only_where_the_bit_changes():
    text = dco.window_source("fine3", [1, 1, 0, 1], [1e-9, 3e-9, 5e-9, 7e-9, 9e-9], edge=20e-12)
    assert text.startswith("Vfine3 fine3 0 pwl(")
    assert "0.000000e+00 {1*vdd} 5.000000e-09 {1*vdd} 5.020000e-09 {0*vdd}" in text
    assert "7.000000e-09 {0*vdd} 7.020000e-09 {1*vdd})" in text
    assert "3.000000e-09" not in text


def test_window_frequencies_leave_out_the_guard():
    edges = np.concatenate([np.arange(1e-9, 3e-9, 400e-12), np.arange(3.1e-9, 5e-9, 250e-12)])
    freqs = dco.window_frequencies(edges, [1e-9, 3e-9, 5e-9], 0.3e-9, [3, 3])
    assert freqs == pytest.approx([2.5e9, 4e9])
    with pytest.raises(Exception):
        dco.window_frequencies(edges, [1e-9, 3e-9, 5e-9, 7e-9], 0.3e-9, [3, 3, 3])
    with pytest.raises(Exception):
        dco.window_frequencies(edges, [1e-9, 3e-9, 5e-9], 0.3e-9, [3, 9])


def test_each_window_leaves_out_its_own_guard():
    # window 0 starts with one long period, window 1 with one short one; each guard leaves out only its own
    first = np.concatenate([[1.05e-9], 1.9e-9 + np.arange(0, 1.1e-9, 400e-12)])
    second = np.concatenate([[3.05e-9], 3.1e-9 + np.arange(0, 1.9e-9, 250e-12)])
    edges = np.concatenate([first, second])
    freqs = dco.window_frequencies(edges, [0.95e-9, 3e-9, 5e-9], [0.5e-9, 0.08e-9], [3, 3])
    assert freqs == pytest.approx([2.5e9, 4e9])
    swapped = dco.window_frequencies(edges, [0.95e-9, 3e-9, 5e-9], [0.08e-9, 0.5e-9], [3, 3])
    assert swapped[0] < 2.4e9 and swapped[1] == pytest.approx(4e9)
    with pytest.raises(ValueError):
        dco.window_frequencies(edges, [0.95e-9, 3e-9, 5e-9], [0.5e-9, 0.08e-9, 0.1e-9], [3, 3])


# BAND CODE

@pytest.mark.parametrize("band,code", [(0, 0), (1, 1), (2, 3), (7, 4), (8, 12), (15, 8)])
def test_gray_code(band, code):
    assert dco.gray(band) == code


def test_gray_code_changes_one_bit_a_band():
    for band in range(15):
        assert bin(dco.gray(band) ^ dco.gray(band + 1)).count("1") == 1
