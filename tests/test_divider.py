import re
from pathlib import Path

import numpy as np
import pytest

from celbench import blocks, dco, divider, fit, measure, noise, spice

VDD = 0.7
T_CK = 1 / 6.85e9
CK_LOAD_BLOCKS = ("Xmmd VDDL 0 ck n0 n1 n2 n3 n4 fb_mmd cel_mmd", "Xoutdiv VDDL 0 ck pd gate_en clk_out cel_outdiv")


class Context:
    vdd = VDD
    corner = "tt"

    def __init__(self, folder):
        self.folder = folder

    def includes(self):
        return ""


class Captured(Exception):
    pass


@pytest.fixture
def decks(monkeypatch):
    """Every deck handed to spice.run; the run itself stops there."""
    seen = []

    def run(deck, folder, name, stop):
        seen.append(deck)
        raise Captured

    monkeypatch.setattr(spice, "run", run)
    return seen


def square(time, rises, high, edge=8e-12):
    """A clock of 0 to VDD with linear edges of the given 0 to 100 % time, rising at rises."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - high) / edge + 0.5, 0, 1)
    return VDD * value


def counted(moduli, delay=25e-12, drop=None):
    """ck and fb waveforms of a divider that counts the given moduli from its first fb edge."""
    time = np.arange(0, (sum(moduli) + 8) * T_CK, 0.2e-12)
    ck_rises = T_CK * (1 + np.arange(sum(moduli) + 6))
    starts = ck_rises[2 + np.concatenate(([0], np.cumsum(moduli)))] + delay
    if drop is not None:
        starts = np.delete(starts, drop)
    return time, square(time, ck_rises, T_CK / 2), square(time, starts, 2 * T_CK), float(starts[0])


# CK LOADS IN THE DECKS

def test_equivalent_and_blocks_loads():
    equivalent = dco.ck_load()
    assert "Nck_load_n 0 ck 0 0 nmos_lvt nfin=20 l=20n" in equivalent
    assert "Nck_load_p VDD ck VDD VDD pmos_lvt nfin=20 l=20n" in equivalent and "Cw_ck ck 0 {1f*wires*cap_scale}" in equivalent
    assert "3f" not in equivalent and "cel_mmd" not in equivalent
    blocks_load = dco.ck_load("blocks", n=9)
    for line in CK_LOAD_BLOCKS:
        assert line in blocks_load
    assert "Vn0 n0 0 {1*vdd}" in blocks_load and "Vn3 n3 0 {1*vdd}" in blocks_load
    assert "Vn1 n1 0 {0*vdd}" in blocks_load and "Vn4 n4 0 {0*vdd}" in blocks_load
    assert "Xb_fb_mmd 0 VDDL fb_mmd fb BUFx6f_ASAP7_75t_L" in blocks_load  # as in cel_analog
    assert "Cload clk_out 0 {50f + 1f*wires*cap_scale}" in blocks_load
    assert "Nck_load" not in blocks_load


@pytest.mark.parametrize("kind, n", [("nothing", 16), ("blocks", 7), ("blocks", 17)])
def test_unknown_load_or_modulus_fails(kind, n):
    with pytest.raises(ValueError):
        dco.ck_load(kind, n=n)


@pytest.mark.parametrize("load", ["equivalent", "blocks"])
def test_dco_decks_carry_the_load(tmp_path, decks, load):
    with pytest.raises(Captured):
        dco.measure_point(Context(tmp_path), 8, 128, "point", load=load)
    with pytest.raises(Captured):
        dco.measure_codes(Context(tmp_path), 8, [0, 255], "codes", load=load)
    for deck in decks:
        assert "Cck ck 0" not in deck
        assert dco.ck_load(load) in deck
        assert "Xdco VDD 0 vbp pd" in deck and deck.count(" ck cel_dco") == 1


def test_noise_decks_carry_the_equivalent_on_both_rings(tmp_path):
    text = noise.isf_deck(Context(tmp_path), 8, 128, [1e-9, 2e-9], 1e-15, 3e-9, rail=False)
    assert dco.ck_load() in text and dco.ck_load(node="ckq") in text
    assert "Nckq_load_n 0 ckq 0 0 nmos_lvt nfin=20 l=20n" in text and "3f" not in text
    held = noise.held_deck(Context(tmp_path), 8, 128, [[0.0] * 5], None, [], [[0.0] * 5])
    assert dco.ck_load().rstrip() in held and "Cck ck 0" not in held


def assert_both_blocks_on_ck(deck):
    assert "Xmmd VDD 0 ck n0 n1 n2 n3 n4 fb_mmd cel_mmd" in deck
    assert "Xoutdiv VDD 0 ck pd gate_en clk_out cel_outdiv" in deck


def test_divider_fit_has_cel_outdiv_beside_cel_mmd(tmp_path, decks):
    with pytest.raises(Captured):
        fit.measure_mmd(Context(tmp_path))
    assert_both_blocks_on_ck(decks[0])
    assert "Cload clk_out 0 {50f + 1f*wires*cap_scale}" in decks[0] and "3f" not in decks[0]


def test_loop_offset_run_has_cel_outdiv_beside_cel_mmd():
    from celbench import loop
    deck = loop.offset_deck(Context(Path(".")), 20e-12, "offset.txt")
    assert_both_blocks_on_ck(deck)
    assert "Cload clk_out 0 {50f + 1f*wires*cap_scale}" in deck and "Cck ck 0" not in deck


def test_powerup_has_both_blocks_on_ck_with_the_gate_closed(tmp_path, decks):
    with pytest.raises(Captured):
        blocks.powerup(Context(tmp_path))
    assert_both_blocks_on_ck(decks[0])
    assert "Vgate_en gate_en 0 0\n" in decks[0]


def test_count_deck_places_each_change_after_its_fb_edge(tmp_path):
    text = divider.count_deck(Context(tmp_path), 1 / T_CK, (16, 8, 9), "count.txt")
    for line in CK_LOAD_BLOCKS:
        assert line.replace("VDDL", "VDD") in text
    assert "Rck ck_src ck_in {50*res_scale}" in text and "Xb_ck 0 VDDB ck_in ck" in text
    assert "Rn4 n4_src n4_l {1k*res_scale}" in text and "Xb_n4 0 VDDB n4_l n4" in text
    times = {name: float(value) for name, value in re.findall(r"let (cel_[tu]\d_\d) = cel_fb \+ (\S+)", text)}
    # 16 to 8: n4 falls and n3 rises two ck periods after the first fb edge
    assert times["cel_t4_1"] == pytest.approx(2 * T_CK, rel=1e-5)
    assert times["cel_t3_1"] == pytest.approx(2 * T_CK, rel=1e-5)
    assert times["cel_u3_1"] == pytest.approx(2 * T_CK + 50e-12, rel=1e-5)
    # 8 to 9: n0 rises two ck periods after the second fb edge, 16 periods later
    assert times["cel_t0_2"] == pytest.approx(18 * T_CK, rel=1e-5)
    assert "cel_t4_2" not in times and "cel_t0_1" not in times
    assert "alter @vn4[pwl] = [ 0 0.7 $&cel_t4_1 0.7 $&cel_u4_1 0 ]" in text
    assert "alter @vn0[pwl] = [ 0 0 $&cel_t0_2 0 $&cel_u0_2 0.7 ]" in text
    assert f"let cel_end = cel_fb + {36 * T_CK:.6e}" in text


# COUNT CHECK

def test_right_counts_pass():
    moduli = (16, 8, 8, 16, 9, 15)
    time, ck, fb, first = counted(moduli)
    errors, periods, delay = divider.check_counts(time, ck, fb, VDD, first, moduli)
    assert (errors, periods) == (0, 6)
    assert delay == pytest.approx(25e-12, abs=0.5e-12)


@pytest.mark.parametrize("made, expected", [((16, 8, 8, 16), (8, 16, 8, 16)), ((8, 16, 8, 16), (16, 8, 8, 16))])
def test_swapped_moduli_are_caught_in_both_orders(made, expected):
    time, ck, fb, first = counted(made)
    errors, _, _ = divider.check_counts(time, ck, fb, VDD, first, expected)
    assert errors == 2


@pytest.mark.parametrize("made", [(16, 15, 8, 16), (16, 17, 8, 16)])
def test_one_period_off_by_one_is_caught(made):
    time, ck, fb, first = counted(made)
    errors, _, _ = divider.check_counts(time, ck, fb, VDD, first, (16, 16, 8, 16))
    assert errors == 1


def test_a_missing_fb_edge_fails_the_count():
    moduli = (16, 8, 8, 16)
    time, ck, fb, first = counted(moduli, drop=4)
    errors, periods, _ = divider.check_counts(time, ck, fb, VDD, first, moduli)
    assert periods == 3 and errors == 1
    time, ck, fb, first = counted(moduli, drop=2)
    errors, _, _ = divider.check_counts(time, ck, fb, VDD, first, moduli)
    assert errors >= 2


def test_no_fb_edge_at_the_placed_time_fails():
    moduli = (16, 8)
    time, ck, fb, first = counted(moduli)
    with pytest.raises(ValueError, match="no fb edge where"):
        divider.check_counts(time, ck, fb, VDD, first + 30e-12, moduli)
    with pytest.raises(ValueError):
        divider.check_counts(time, ck, np.zeros_like(fb), VDD, first, moduli)


def test_count_errors_takes_one_modulus_a_period():
    ck = T_CK * np.arange(200)
    fb = ck[2 + np.concatenate(([0], np.cumsum([16, 8, 9])))] + 0.2 * T_CK
    assert measure.count_errors(ck, fb, np.array([16, 8, 9])) == 0
    assert measure.count_errors(ck, fb, np.array([16, 9, 8])) == 2
    with pytest.raises(ValueError, match="moduli for"):
        measure.count_errors(ck, fb, np.array([16, 8]))


# LOAD EQUIVALENCE

def test_edge_times_and_ring_delay_have_known_answers():
    time = np.arange(0, 4e-9, 0.1e-12)
    rises = 0.3e-9 + 0.5e-9 * np.arange(7)
    ck = VDD * (np.clip((time[:, None] - rises) / 10e-12, 0, 1)
                - np.clip((time[:, None] - rises - 0.25e-9) / 5e-12, 0, 1)).sum(axis=1)
    rise, fall = divider.edge_times(time, ck, VDD)
    assert rise == pytest.approx(6e-12, abs=0.2e-12) and fall == pytest.approx(3e-12, abs=0.2e-12)
    ring = square(time, rises - 15e-12, 0.25e-9)
    assert divider.ring_to_ck(time, ring, ck, VDD) == pytest.approx(20e-12, abs=0.3e-12)


def loads(freqs=(4.0e9, 4.3e9, 4.6e9), rise=8e-12, fall=7e-12, delay=15e-12):
    return {"freqs": np.array(freqs), "rise": rise, "fall": fall, "delay": delay}


def test_an_equal_load_passes():
    differences, misses = divider.compare_loads(loads(), loads((4.0e9 * (1 + 1e-4), 4.3e9, 4.6e9), 8.3e-12))
    assert misses == []
    assert differences["freq"] == pytest.approx(1e-4, rel=1e-3) and differences["rise"] == pytest.approx(0.0375)


@pytest.mark.parametrize("sign", [1, -1])
def test_each_margin_is_held_both_ways(sign):
    base = loads()
    for changed, word in ((loads((4.0e9, 4.3e9 * (1 + sign * 3e-4), 4.6e9)), "ring frequency"),
                          (loads(fall=7e-12 * (1 + sign * 0.15)), "ck edges"),
                          (loads(delay=15e-12 + sign * 1.5e-12), "ring to ck delay")):
        _, misses = divider.compare_loads(base, changed)
        assert len(misses) == 1 and misses[0].startswith(word)
        _, misses = divider.compare_loads(changed, base)
        assert len(misses) == 1 and misses[0].startswith(word)


def test_count_frequencies_are_the_table_ends():
    table = np.linspace(1.5e9, 6.0e9, 16 * 6).reshape(16, 6)
    assert divider.count_frequencies(table) == (1.5e9, 6.0e9)


@pytest.mark.parametrize("expected, step", [(1.2e9, "8.0000e-12"), (4.0e9, "3.1250e-12")])
def test_dco_runs_take_at_most_8_ps(tmp_path, decks, expected, step):
    # 80 steps a period at 1.2 GHz would be 10.4 ps, which collapsed at ff; at 4 GHz 80 steps give 3.125 ps
    with pytest.raises(Captured):
        dco.measure_codes(Context(tmp_path), 0, [0, 15], "codes", expected=expected)
    assert f"0 {step}\n" in decks[-1]


def test_divider_fit_ramps_the_supply_from_zero(tmp_path, decks):
    with pytest.raises(Captured):
        fit.measure_mmd(Context(tmp_path))
    assert "VDD VDD 0 pwl(0 0 5.0000e-11 {vdd})\n" in decks[0]
    assert "VDD VDD 0 {vdd}" not in decks[0]
