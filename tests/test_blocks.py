import numpy as np
import pytest

from celbench import blocks, dco


def geometric_table(step=1.145, span=0.3, base=1.8e9):
    """Bands a fixed ratio apart, each spanning a fixed share above its bottom."""
    low = base * step ** np.arange(16)
    high = low * (1 + span)
    mid = (low + high) / 2
    return np.column_stack([low, mid, high])


def test_range_and_overlap_of_a_known_table():
    table = geometric_table()
    figures = blocks.figures(table)
    assert figures["dco_fmin_ghz"] == pytest.approx(1.8)
    assert figures["dco_fmax_ghz"] == pytest.approx(1.8 * 1.145 ** 15 * 1.3)

    # the next band starts 14.5 % up a band that spans 30 %
    assert figures["dco_overlap_min_pct"] == pytest.approx((1.3 - 1.145) / 0.3 * 100)

    # mid codes step by 14.5 % of a mid code, 1.15 times a band bottom, over a
    # fine range of 30 % of the bottom in 255 codes
    assert figures["band_step_min_lsb"] == pytest.approx(0.145 * 1.15 / 0.3 * 255, rel=1e-9)
    assert figures["band_step_spread_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["fine_lsb_max_pct"] == pytest.approx(30 / 255)


@pytest.mark.parametrize("band", [2, 13])
def test_worst_overlap_is_found_wherever_it_lies(band):
    table = geometric_table()
    table[band + 1] *= 1.1
    figures = blocks.figures(table)
    expected = (table[band, 2] - table[band + 1, 0]) / (table[band, 2] - table[band, 0]) * 100
    assert figures["dco_overlap_min_pct"] == pytest.approx(expected)
    assert expected < (1.3 - 1.145) / 0.3 * 100


def test_spread_counts_the_largest_against_the_smallest_step():
    table = geometric_table()
    table[9:] *= 1.02
    figures = blocks.figures(table)
    assert figures["band_step_max_lsb"] > figures["band_step_min_lsb"]
    expected = (figures["band_step_max_lsb"] / figures["band_step_min_lsb"] - 1) * 100
    assert figures["band_step_spread_pct"] == pytest.approx(expected)
    assert figures["band_step_spread_pct"] > 5


def test_a_band_with_inverted_fine_range_fails():
    table = geometric_table()
    table[4, [0, 2]] = table[4, [2, 0]]
    with pytest.raises(ValueError):
        blocks.figures(table)


@pytest.mark.parametrize("band,code", [(0, 0), (1, 1), (2, 3), (7, 4), (8, 12), (15, 8)])
def test_gray_code(band, code):
    assert dco.gray(band) == code


def test_gray_code_changes_one_bit_a_band():
    for band in range(15):
        assert bin(dco.gray(band) ^ dco.gray(band + 1)).count("1") == 1
