import math
from pathlib import Path

import numpy as np
import pytest

from celbench import measure

CASES = Path(__file__).parent / "cases"
PS = 1e-12
F_REF = 250e6
T_CK = 250 * PS


def clock_edges(period, count, start=0.0):
    return start + period * np.arange(count)


def modulated_edges(f_out, amplitude, count, phase=0.0):
    ideal = np.arange(count) / f_out
    return ideal + amplitude * np.sin(2 * math.pi * F_REF * ideal + phase)


def assert_times(actual, expected):
    np.testing.assert_allclose(actual, expected, rtol=0, atol=0.1e-15)


def fb_from_ck(ck, lengths, delay):
    launch = 2 + np.concatenate(([0], np.cumsum(lengths)))
    return ck[launch] + delay


# WAVEFORM FILES

def test_read_wrdata_columns():
    data = measure.read_wrdata(CASES / "wrdata_good.txt", ["v(ck)", "I(VDD)"])
    assert_times(data["time"], [0, 1e-12, 2e-12, 3e-12])
    assert np.allclose(data["v(ck)"], [0, 0.35, 0.7, 0.35])
    assert np.allclose(data["I(VDD)"], [-1e-3, -2e-3, -3e-3, -2e-3])


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_short_row.txt", "fields"),
    ("wrdata_nan.txt", "NaN"),
    ("wrdata_time_backwards.txt", "time does not increase"),
    ("wrdata_two_scales.txt", "repeated column"),
    ("wrdata_header_only.txt", "fewer than two"),
    ("no_such_file.txt", "cannot read"),
])
def test_read_wrdata_rejects(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name, ["v(ck)"])


def test_read_wrdata_missing_column():
    with pytest.raises(ValueError, match="missing column v\\(fb\\)"):
        measure.read_wrdata(CASES / "wrdata_good.txt", ["v(ck)", "v(fb)"])


# EDGES AND SAMPLES

def test_crossings_square_wave_edges():
    # 25 % duty square wave with 10 ps edges, period 1 ns
    time = np.array([0, 10, 250, 260, 1000, 1010, 1250, 1260]) * PS
    value = np.array([0, 0.7, 0.7, 0, 0, 0.7, 0.7, 0])
    rise = measure.crossings(time, value, 0.35, "rise")
    fall = measure.crossings(time, value, 0.35, "fall")
    assert_times(rise, [5 * PS, 1005 * PS])
    assert_times(fall, [255 * PS, 1255 * PS])


def test_crossings_sine_interpolates():
    time = np.linspace(0, 2e-9, 2001)
    value = 0.35 + 0.35 * np.sin(2 * math.pi * 1e9 * (time - 123.4 * PS))
    rise = measure.crossings(time, value, 0.35, "rise")
    fall = measure.crossings(time, value, 0.35, "fall")
    assert_times(rise, np.array([123.4, 1123.4]) * PS)
    assert_times(fall, np.array([623.4, 1623.4]) * PS)


def test_crossings_sample_on_level_counted_once():
    time = np.arange(5) * PS
    value = np.array([0, 0.35, 0.7, 0.35, 0])
    assert measure.crossings(time, value, 0.35, "rise").size == 1
    assert measure.crossings(time, value, 0.35, "fall").size == 1


@pytest.mark.parametrize("edge", ["both", "rising", ""])
def test_crossings_unknown_edge(edge):
    with pytest.raises(ValueError, match="unknown edge"):
        measure.crossings([0, 1], [0, 1], 0.5, edge)


def test_crossings_unequal_lengths():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")


def test_sample_logic():
    time = np.array([0, 1, 2, 3]) * 1e-9
    value = np.array([0, 0.7, 0.7, 0])
    levels = measure.sample_logic(time, value, [0.2e-9, 0.8e-9, 2.9e-9], 0.35)
    assert levels.tolist() == [False, True, False]
    with pytest.raises(ValueError, match="outside"):
        measure.sample_logic(time, value, [4e-9], 0.35)


def test_cycle_frequency_step():
    # 4 GHz for 4 ns, then 2 GHz
    ck = np.concatenate((clock_edges(T_CK, 17), 4e-9 + clock_edges(2 * T_CK, 9)[1:]))
    frequency = measure.cycle_frequency(ck, [0, 2e-9, 4e-9, 6e-9, 8e-9])
    assert np.allclose(frequency, [4e9, 4e9, 2e9, 2e9])
    with pytest.raises(ValueError, match="outside"):
        measure.cycle_frequency(ck, [0, 9e-9])


# LOOP FIGURES

def test_phase_error_sign():
    ref = clock_edges(4e-9, 10, start=1e-9)
    assert_times(measure.pair_phase_error(ref, ref + 10 * PS), 10 * PS)
    assert_times(measure.pair_phase_error(ref, ref - 10 * PS), -10 * PS)


@pytest.mark.parametrize("offsets, expected", [((-30, 20), 20), ((-20, 30), -20)])
def test_phase_error_nearest_in_both_orders(offsets, expected):
    ref = np.array([10e-9])
    fb = ref + np.array(offsets) * PS
    assert_times(measure.pair_phase_error(ref, fb), [expected * PS])


def test_phase_error_per_ref_cycle():
    ref = clock_edges(4e-9, 6)
    fb = np.concatenate(([-3e-9], ref[1:] + np.array([5, -5, 0, 7, -7]) * PS))
    error = measure.pair_phase_error(ref, fb)
    assert error.size == ref.size
    assert_times(error[1:], np.array([5, -5, 0, 7, -7]) * PS)


@pytest.mark.parametrize("ref, fb", [([], [1e-9]), ([1e-9], []), ([2e-9, 1e-9], [1e-9])])
def test_phase_error_rejects(ref, fb):
    with pytest.raises(ValueError):
        measure.pair_phase_error(ref, fb)


@pytest.mark.parametrize("delay", [5 * PS, 0.45 * T_CK, 0.5 * T_CK, 0.55 * T_CK, 0.98 * T_CK])
def test_count_errors_clean_lock(delay):
    ck = clock_edges(T_CK, 200)
    fb = fb_from_ck(ck, [16] * 10, delay)
    assert measure.count_errors(ck, fb, 16) == 0
    assert measure.count_errors(ck, fb, 15) == 10


@pytest.mark.parametrize("lengths", [[16, 15, 16, 16], [16, 16, 16, 17]])
def test_count_errors_one_bad_period(lengths):
    ck = clock_edges(T_CK, 100)
    fb = fb_from_ck(ck, lengths, 0.3 * T_CK)
    assert measure.count_errors(ck, fb, 16) == 1


@pytest.mark.parametrize("delay", [0.06, 0.5, 0.97])
def test_count_errors_jittered_delay(delay):
    ck = clock_edges(T_CK, 400)
    rng = np.random.default_rng(7)
    jitter = 0.05 * rng.uniform(-1, 1, 21)
    fb = fb_from_ck(ck, [16] * 20, 0.0) + (delay + jitter) * T_CK
    assert measure.count_errors(ck, fb, 16) == 0


def test_count_errors_rejects():
    ck = clock_edges(T_CK, 100)
    with pytest.raises(ValueError, match="two fb edges"):
        measure.count_errors(ck, [ck[3] + 10 * PS], 16)
    with pytest.raises(ValueError, match="outside"):
        measure.count_errors(ck, [ck[0] - 10 * PS, ck[16]], 16)
    with pytest.raises(ValueError, match="outside"):
        measure.count_errors(ck, [ck[0] + 10 * PS, ck[-1] + 2 * T_CK], 16)


def test_lock_cycles_counts_tail():
    error = np.array([40, 3, -2, 1, -4, 2]) * PS
    lock = [0, 1, 1, 1, 1, 1]
    slipped = [1, 0, 0, 0, 0, 0]
    assert measure.lock_cycles(error, lock, slipped, 10 * PS) == 5
    assert measure.lock_cycles(error, lock, slipped, 3 * PS) == 1
    assert measure.lock_cycles(error, [1] * 6, [0] * 6, 100 * PS) == 6


@pytest.mark.parametrize("bad, expected", [(1, 4), (4, 1)])
def test_lock_cycles_bad_cycle_in_both_places(bad, expected):
    for field in ("error", "lock", "slip"):
        error = np.zeros(6)
        lock = np.ones(6, dtype=int)
        slipped = np.zeros(6, dtype=int)
        if field == "error":
            error[bad] = -11 * PS
        elif field == "lock":
            lock[bad] = 0
        else:
            slipped[bad] = 1
        assert measure.lock_cycles(error, lock, slipped, 10 * PS) == expected


def test_lock_cycles_rejects():
    with pytest.raises(ValueError, match="equal length"):
        measure.lock_cycles([0, 0], [1, 1, 1], [0, 0], 1e-11)
    with pytest.raises(ValueError, match="equal length"):
        measure.lock_cycles([], [], [], 1e-11)
    with pytest.raises(ValueError, match="0 and 1"):
        measure.lock_cycles([0, 0], [1, 2], [0, 0], 1e-11)


def loop_record(lag=2):
    decision = np.array([1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1])
    code = np.full(decision.size, 100.0)
    for k in range(decision.size - lag):
        code[k + lag:] += 0.25 if decision[k] else -0.25
    freq = 4e9 * (1 + 1e-5 * code) + 2e6 * decision
    return decision, freq, code, np.zeros(decision.size, dtype=int)


def test_sign_errors_clean_record():
    assert measure.sign_errors(*loop_record()) == 0
    assert measure.sign_errors(*loop_record(lag=3), lag=3) == 0


@pytest.mark.parametrize("lag", [1, 3])
def test_sign_errors_wrong_lag(lag):
    assert measure.sign_errors(*loop_record(), lag=lag) > 0


@pytest.mark.parametrize("cycle, step", [(4, 1e6), (8, -1e6)])
def test_sign_errors_one_proportional_step_reversed(cycle, step):
    decision, freq, code, slipped = loop_record()
    freq[cycle] = freq[cycle - 1] + step
    assert measure.sign_errors(decision, freq, code, slipped) == 1


def test_sign_errors_proportional_path_reversed_or_dead():
    decision, freq, code, slipped = loop_record()
    changes = np.count_nonzero(np.diff(decision))
    reversed_freq = 4e9 - 2e6 * decision
    dead_freq = np.full(decision.size, 4e9)
    flat_code = np.full(decision.size, 100.0)
    assert measure.sign_errors(decision, reversed_freq, flat_code, slipped) == changes
    assert measure.sign_errors(decision, dead_freq, flat_code, slipped) == changes


@pytest.mark.parametrize("cycle, shift", [(5, 0.5), (3, -0.5)])
def test_sign_errors_one_integral_step_reversed(cycle, shift):
    decision, freq, code, slipped = loop_record()
    code[cycle + 2:] += shift
    assert measure.sign_errors(decision, freq, code, slipped) == 1


@pytest.mark.parametrize("slip, expected", [(5, 0), (7, 0), (8, 1), (4, 1)])
def test_sign_errors_slip_exempts_integral_step(slip, expected):
    decision, freq, code, slipped = loop_record()
    code[7:] += 0.5
    slipped[slip] = 1
    assert measure.sign_errors(decision, freq, code, slipped) == expected


def test_sign_errors_rejects():
    decision, freq, code, slipped = loop_record()
    with pytest.raises(ValueError, match="equal length"):
        measure.sign_errors(decision, freq[:-1], code, slipped)
    with pytest.raises(ValueError, match="0 and 1"):
        measure.sign_errors(2 * decision, freq, code, slipped)
    with pytest.raises(ValueError, match="more than 2"):
        measure.sign_errors(decision[:2], freq[:2], code[:2], slipped[:2])
    with pytest.raises(ValueError, match="lag"):
        measure.sign_errors(decision, freq, code, slipped, lag=0)


# TRANSISTOR RESPONSE

KP_HZ = 3e6


def transistor_record():
    decision = np.array([1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1])
    commanded = 4e9 + 1e6 * np.cumsum(2 * decision - 1)
    freq = commanded + 50e3 + KP_HZ * decision
    return decision, freq, commanded


def test_proportional_sign_clean_record():
    decision, freq, commanded = transistor_record()
    assert measure.proportional_sign_errors(decision, freq, commanded, KP_HZ) == (0, 8)


@pytest.mark.parametrize("cycle, step", [(3, -KP_HZ), (4, KP_HZ)])
def test_proportional_sign_one_step_reversed(cycle, step):
    decision, freq, commanded = transistor_record()
    freq[cycle:] += step - KP_HZ * (decision[cycle] - decision[cycle - 1])
    assert measure.proportional_sign_errors(decision, freq, commanded, KP_HZ)[0] == 1


def test_proportional_sign_reversed_dead_or_half_path():
    decision, freq, commanded = transistor_record()
    assert measure.proportional_sign_errors(decision, commanded - KP_HZ * decision, commanded,
                                            KP_HZ) == (8, 8)
    assert measure.proportional_sign_errors(decision, commanded, commanded, KP_HZ) == (8, 8)
    assert measure.proportional_sign_errors(decision, commanded + 0.4 * KP_HZ * decision, commanded,
                                            KP_HZ) == (8, 8)
    assert measure.proportional_sign_errors(decision, commanded + 0.6 * KP_HZ * decision, commanded,
                                            KP_HZ) == (0, 8)


def test_proportional_sign_commanded_code_removed():
    # the code steps against the proportional step, twice its size, at every change
    decision, freq, commanded = transistor_record()
    commanded = commanded - 2 * KP_HZ * decision
    freq = commanded + KP_HZ * decision
    assert measure.proportional_sign_errors(decision, freq, commanded, KP_HZ) == (0, 8)
    assert measure.proportional_sign_errors(decision, freq, commanded + 2 * KP_HZ * decision,
                                            KP_HZ)[0] == 8


def test_proportional_sign_rejects():
    decision, freq, commanded = transistor_record()
    with pytest.raises(ValueError, match="no decision change"):
        measure.proportional_sign_errors(np.ones(12, dtype=int), freq, commanded, KP_HZ)
    with pytest.raises(ValueError, match="equal length"):
        measure.proportional_sign_errors(decision, freq[:-1], commanded, KP_HZ)
    with pytest.raises(ValueError, match="0 and 1"):
        measure.proportional_sign_errors(2 * decision, freq, commanded, KP_HZ)
    with pytest.raises(ValueError, match="NaN"):
        measure.proportional_sign_errors(decision, freq * np.nan, commanded, KP_HZ)
    with pytest.raises(ValueError, match="step_hz"):
        measure.proportional_sign_errors(decision, freq, commanded, -KP_HZ)


def code_record():
    decision = np.array([1, 1, 1, 0, 0, 0, 1, 1, 0, 0, 0, 0])
    commanded = 4e9 + 2.8e6 * np.array([0, 1, 1, 2, 2, 1, 1, 2, 2, 1, 0, 0])
    freq = commanded + 3.6e6 * decision + 20e3
    return decision, freq, commanded


def test_code_steps_followed():
    assert measure.code_step_errors(*code_record()) == (0, 5)


@pytest.mark.parametrize("cycle", [1, 5])
def test_code_step_reversed_in_either_direction(cycle):
    decision, freq, commanded = code_record()
    freq[cycle:] -= 2 * (commanded[cycle] - commanded[cycle - 1])
    assert measure.code_step_errors(decision, freq, commanded)[0] == 1


def test_code_step_inverted_bit_and_dead_code():
    decision, freq, commanded = code_record()
    inverted = 2 * commanded[0] - commanded + 3.6e6 * decision
    assert measure.code_step_errors(decision, inverted, commanded) == (5, 5)
    assert measure.code_step_errors(decision, 4e9 + 3.6e6 * decision, commanded) == (5, 5)
    assert measure.code_step_errors(decision, commanded[0] + 0.4 * (commanded - commanded[0])
                                    + 3.6e6 * decision, commanded) == (5, 5)


def test_code_step_rejects():
    decision, freq, commanded = code_record()
    with pytest.raises(ValueError, match="equal length"):
        measure.code_step_errors(decision[:-1], freq, commanded)
    with pytest.raises(ValueError, match="0 and 1"):
        measure.code_step_errors(decision + 1, freq, commanded)
    with pytest.raises(ValueError, match="NaN"):
        measure.code_step_errors(decision, freq, commanded * np.nan)


@pytest.mark.parametrize("decision, start, expected", [
    ([1, 1, 1, 1, 1, 0, 1, 0, 0, 1], 0, 5),
    ([0, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0], 0, 7),
    ([1, 0, 0, 1, 0, 1, 1, 0], 2, 2),
    ([0, 0, 0, 0, 1, 1, 0, 1, 0], 0, 4),
])
def test_limit_cycle_start(decision, start, expected):
    assert measure.limit_cycle_start(decision, start) == expected


@pytest.mark.parametrize("decision", [[1, 1, 1, 1, 1, 1, 1, 1], [1, 0, 1, 1, 1, 1, 0, 1, 0],
                                      [1, 0, 2, 0, 1, 0]])
def test_limit_cycle_start_rejects(decision):
    with pytest.raises(ValueError):
        measure.limit_cycle_start(decision)


@pytest.mark.parametrize("values, expected", [
    ([5, 3, 0.5, -0.2, 0.1], 2),
    ([0.1, 5, 0.2, 0.1], 2),
    ([5, 0.1, 0.1, 0.1], 1),
    ([0.1, -0.1], 0),
])
def test_settle_index(values, expected):
    assert measure.settle_index(values, 0.0, 1.0) == expected


def test_settle_index_never_settles():
    with pytest.raises(ValueError, match="ends outside"):
        measure.settle_index([0.1, 0.2, 3.0], 0.0, 1.0)


# POWER AND SPUR

def test_power_constant_current_sign():
    time = np.linspace(0, 10e-9, 11)
    assert measure.supply_power_mw(time, np.full(11, -1e-3), 0.7, 0, 10e-9) == pytest.approx(0.7)


def test_power_trapezoidal_weighting():
    # dense steps at 1 mA, sparse steps at 3 mA, equal times
    time = np.concatenate((np.linspace(0, 1e-9, 101), [1.001e-9, 1.5e-9, 2e-9]))
    current = np.where(time <= 1e-9, -1e-3, -3e-3)
    assert measure.supply_power_mw(time, current, 0.7, 0, 2e-9) == pytest.approx(1.4, rel=1e-3)


def test_power_window_interpolated():
    time = np.array([0, 2e-9])
    current = np.array([0, -2e-3])
    assert measure.supply_power_mw(time, current, 0.7, 0.5e-9, 1.5e-9) == pytest.approx(0.7)
    assert measure.supply_power_mw(time, current, 0.7, 1e-9, 2e-9) == pytest.approx(1.05)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 5e-9), (0, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_power_window_outside_data(t0, t1):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="not inside"):
        measure.supply_power_mw(time, np.full(11, -1e-3), 0.7, t0, t1)


def test_power_sinking_supply():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="wiring"):
        measure.supply_power_mw(time, np.full(11, 1e-3), 0.7, 0, 10e-9)


def expected_spur(f_out, amplitude):
    return 20 * math.log10(math.pi * f_out * amplitude)


def test_spur_one_ps_at_4ghz():
    spur = measure.ref_spur_dbc(modulated_edges(4e9, 1 * PS, 1600), F_REF)
    assert spur == pytest.approx(expected_spur(4e9, 1 * PS), abs=0.5)
    assert spur == pytest.approx(-38.0, abs=0.5)


def test_spur_doubles_with_amplitude():
    one = measure.ref_spur_dbc(modulated_edges(4e9, 1 * PS, 1600), F_REF)
    two = measure.ref_spur_dbc(modulated_edges(4e9, 2 * PS, 1600), F_REF)
    assert two - one == pytest.approx(20 * math.log10(2), abs=0.1)


def test_spur_scales_with_clock_frequency():
    spur = measure.ref_spur_dbc(modulated_edges(2e9, 1 * PS, 800), F_REF)
    assert spur == pytest.approx(-44.0, abs=0.5)


@pytest.mark.parametrize("count, phase", [(1030, 0.0), (1600, math.pi / 2), (777, 1.0)])
def test_spur_partial_record_and_phase(count, phase):
    spur = measure.ref_spur_dbc(modulated_edges(4e9, 1 * PS, count, phase), F_REF)
    assert spur == pytest.approx(expected_spur(4e9, 1 * PS), abs=0.1)


def test_spur_ignores_other_tones():
    ideal = np.arange(1600) / 4e9
    edges = ideal + 1 * PS * np.sin(2 * math.pi * 50e6 * ideal)
    assert measure.ref_spur_dbc(edges, F_REF) < -80


def test_spur_rejects():
    with pytest.raises(ValueError, match="three reference periods"):
        measure.ref_spur_dbc(modulated_edges(4e9, 1 * PS, 40), F_REF)
    with pytest.raises(ValueError, match="half the clock"):
        measure.ref_spur_dbc(clock_edges(4e-9, 10), F_REF)
    with pytest.raises(ValueError, match="increasing"):
        measure.ref_spur_dbc(modulated_edges(4e9, 1 * PS, 1600)[::-1], F_REF)
