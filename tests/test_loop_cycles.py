import json

import numpy as np
import pytest

from celbench import dco, loop, measure, spice

VDD = 0.7
T = loop.T_REF
START = 10e-9
COUNT = 12


def square(time, rises, width):
    """Rail-to-rail pulses with 10 ps edges, rising at the given times."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / 10e-12 + 0.5, 0, 1) - np.clip((time - rise - width) / 10e-12 + 0.5, 0, 1)
    return VDD * value


def level(time, changes, initial=0):
    """A logic level that flips at each of the given times."""
    flips = np.searchsorted(np.sort(changes), time, side="right")
    return VDD * ((initial + flips) % 2)


def synthetic_run(errors, band=9, fines=None):
    time = np.arange(0, START + (COUNT + 1) * T, 2e-12)
    ref = START + T * np.arange(COUNT + 1)
    fb = ref + np.append(errors, errors[-1])
    data = {"time": time,
            loop.PROBES["ref"]: square(time, ref, T / 2),
            loop.PROBES["fb"]: square(time, fb, 0.5e-9)}
    decide = np.maximum(ref, fb) + 60e-12
    pbb_changes = [decide[k] for k in range(1, COUNT) if (errors[k] > 0) != (errors[k - 1] > 0)]
    data[loop.PROBES["pbb"]] = level(time, pbb_changes, int(errors[0] > 0))
    data[loop.PROBES["lock"]] = level(time, [ref[5] + 0.1e-9])
    data[loop.PROBES["slip_r"]] = level(time, [ref[7] - 0.2e-9])
    data[loop.PROBES["slip_f"]] = level(time, [])
    data[loop.PROBES["dith"]] = level(time, [ref[3] + 0.1e-9, ref[4] + 0.1e-9])
    fines = fines if fines is not None else [100 + k % 3 for k in range(COUNT + 1)]
    for bit in range(8):
        changes = [ref[k] + 0.1e-9 for k in range(1, COUNT + 1)
                   if ((fines[k] >> bit) & 1) != ((fines[k - 1] >> bit) & 1)]
        data[f"v(fine{bit}_l)"] = level(time, changes, (fines[0] >> bit) & 1)
    for bit in range(4):
        data[f"v(band{bit}_l)"] = level(time, [], (dco.gray(band) >> bit) & 1)
    return data


def test_cycles_of_a_known_run():
    errors = np.array([30, 25, 20, 15, 10, 5, -5, -10, 4, -3, 2, -1]) * 1e-12
    result = loop.cycles(synthetic_run(errors), VDD, START, COUNT, 144, 0.0)
    assert result["error"] == pytest.approx(errors, abs=0.05e-12)
    assert list(result["lock"]) == [False] * 5 + [True] * 7
    assert list(np.flatnonzero(result["slipped"])) == [7]
    assert list(result["decision"]) == list(errors > 0)
    assert list(result["fine"]) == [100 + k % 3 for k in range(COUNT)]
    assert list(result["dith"]) == [0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert set(result["band"]) == {9}
    assert list(result["code"]) == [9 * 144 + 100 + k % 3 for k in range(COUNT)]


def test_fb_leading_gives_negative_error():
    errors = -np.linspace(40, 10, COUNT) * 1e-12
    result = loop.cycles(synthetic_run(errors), VDD, START, COUNT, 144, 0.0)
    assert np.all(result["error"] < 0)
    assert not np.any(result["decision"])


def test_too_few_reference_edges_fail():
    errors = np.zeros(COUNT)
    with pytest.raises(Exception):
        loop.cycles(synthetic_run(errors), VDD, START, COUNT + 5, 144, 0.0)


def test_missing_probe_fails():
    data = synthetic_run(np.zeros(COUNT))
    del data[loop.PROBES["lock"]]
    with pytest.raises(KeyError):
        loop.cycles(data, VDD, START, COUNT, 144, 0.0)


def test_sources_release_reset_and_hold_the_bus_idle():
    text = loop.sources(6e-9)
    assert "Vrst rst_n 0 pwl(0 0 6.000000e-09 0 6.020000e-09 {vdd})" in text
    assert "Vpclk pclk 0 0\n" in text and "Vgo go 0 0\n" in text
    assert "Vref ref_src 0 pulse(0 {vdd} 1 " in text


def test_every_net_into_the_logic_is_loaded():
    text = loop.sources(2e-9)
    for net in ("ref_d", "fb_d", "pbb_d", "slip_r_t_d", "slip_f_t_d"):
        assert f"Cin_{net} {net} 0 {{1f*wires*cap_scale + 0.6f}}" in text


@pytest.mark.parametrize("measured", [False, True])
def test_placement_closes_then_places_the_reference(measured):
    text = loop.placement(VDD, 4e-9, 0.0, 12, "run.txt", ["v(a)"], "5p", measured, 20e-12)
    closing = text.index("stop when v(xa.rstb)")
    assert closing < text.index("tran 10p 1u 0 5p") < text.index("alter @vref[pulse]")
    assert ("print cel_open_change" in text) == measured
    assert ("let cel_period = 4.000000e-09" in text) != measured
    assert "@vtrim" not in text and "@vgo" not in text and "@vpclk" not in text
    assert text.count("alter @vref[pulse]") == 2
    assert "let cel_stepped = cel_start + 2.000000e-11" in text
    # the transistor run stops a quarter of the way up rstb, the settling run half way
    level = VDD / 4 if measured else VDD / 2
    assert f"stop when v(xa.rstb) > {level:.4f}\n" in text


def step_record(folder):
    result = {"error": np.array([1.0, -2.0, 0.5, -19.5, -14.0, -9.0]) * 1e-12,
              "decision": np.array([1, 0, 1, 0, 0, 1])}
    return loop.save_step_response(folder, result, 9, 95, 2)


def test_step_response_round_trip(tmp_path):
    step_record(tmp_path)
    record = loop.step_response(tmp_path)
    assert (record["band"], record["fine"], record["n"], record["kp"]) == (9, 95, loop.N, 2)
    assert record["step_ps"] == pytest.approx(loop.REFERENCE_STEP * 1e12)
    assert record["phase_error_ps"] == [1.0, -2.0, 0.5, -19.5, -14.0, -9.0]


@pytest.mark.parametrize("edit", ["drop", "short", "garble"])
def test_step_response_rejects_bad_records(tmp_path, edit):
    path = step_record(tmp_path)
    record = json.loads(path.read_text())
    if edit == "drop":
        del record["fine"]
    elif edit == "short":
        record["phase_error_ps"] = record["phase_error_ps"][:2]
    path.write_text("{ not json" if edit == "garble" else json.dumps(record))
    with pytest.raises(ValueError):
        loop.step_response(tmp_path)


@pytest.mark.parametrize("error", [0.0, 9.9e-12, -9.9e-12])
def test_start_within_the_limit_passes(error):
    loop.check_start(error)


@pytest.mark.parametrize("error", [10.2e-12, -10.2e-12, 20e-12, float("nan")])
def test_start_off_lock_fails(error):
    with pytest.raises(spice.SimulationError):
        loop.check_start(error)


def test_open_deck_holds_the_word_of_the_open_transistor_run():
    class Context:
        def includes(self):
            return ""
    text = loop.open_deck(Context(), 11, 165, 7e-9, loop.OPEN_MAX_STEP, "open.txt")
    def held(net, level):
        return f"V{net} {net} 0 pwl(0 0 10p 0 30p {{{level}*vdd}})" in text
    assert held("band0_l", 0) and held("band1_l", 1) and held("band2_l", 1) and held("band3_l", 1)
    assert held("fine0_l", 1) and held("fine1_l", 0) and held("fine7_l", 1)
    assert held("n4_l", 1) and held("n0_l", 0)
    assert held("rstb_l", 0) and held("gate_en_l", 1) and held("dith_l", 0)
    # the sequencer forces kp to 0 while the loop is open
    assert held("kp0_l", 0) and held("kp1_l", 0)
    assert "Xbias VDD VSS VSS vbp cel_bias" in text and "cel_analog_biased\n" in text
    assert loop.OPEN_MAX_STEP == loop.TRANSISTOR_MAX_STEP
    assert f"tran 10p 7.000000e-09 0 {loop.TRANSISTOR_MAX_STEP}" in text
    assert loop.LOOP_OPTIONS in text


NODE_VOLTAGES = """* Intermediate Transient Solution
* Circuit: cel_analog open at band 0, fine 0
* Recorded at simulation time: 0
.ic v(vdd) = 0.7
.ic v(xa.vbp) = 0.178481
.ic v(xa.xdco.ring0) = 0.000179286
.ic v(band0_l) = 0
"""


def test_nodeset_keeps_the_nodes_of_cel_analog():
    text = loop.nodeset_lines(NODE_VOLTAGES)
    assert text == ".nodeset v(xa.vbp)=0.178481\n.nodeset v(xa.xdco.ring0)=0.000179286\n"


@pytest.mark.parametrize("text", [
    NODE_VOLTAGES.replace(".ic v(xa.vbp) = 0.178481", ".ic v(xa.vbp) 0.178481"),
    NODE_VOLTAGES.replace("0.178481", "nan"),
    ".ic v(vdd) = 0.7\n", "",
])
def test_nodeset_of_a_garbled_or_empty_point_fails(text):
    with pytest.raises(ValueError):
        loop.nodeset_lines(text)


def test_locating_run_ends_at_its_stop_with_the_placement_printed():
    text = loop.placement(VDD, 4e-9, 0.0, 12, "run.txt", ["v(a)"], "3p", True, 20e-12, locate=True)
    assert f"stop when v(xa.rstb) > {VDD / 4:.4f}\n" in text
    assert "print cel_start" in text and "print cel_open_change" in text
    assert "alter" not in text and "resume" not in text and "wrdata" not in text
    assert text.rstrip().endswith(".endc")


def test_reference_source_places_edges_and_delays_from_the_step_on():
    start, step = 20e-9, 20e-12
    stop = start + 5.5 * loop.T_REF
    text = loop.reference_source(start, stop, step)
    words = text[text.index("pwl(") + 4:text.rindex(")")].split()
    times = np.array([float(word) for word in words[0::2]])
    levels = words[1::2]
    rises = times[1:][np.array([a == "{0*vdd}" and b == "{1*vdd}" for a, b in zip(levels, levels[1:])])] - loop.REF_EDGE
    expected = start + np.arange(6) * loop.T_REF + np.where(np.arange(6) >= loop.STEP_AFTER, step, 0.0)
    assert rises == pytest.approx(expected, abs=1e-15)
    assert np.all(np.diff(times) > 0)
    # every edge before the stop, none after, and the low level first
    assert levels[0] == "{0*vdd}" and times[0] == 0.0
    assert loop.reference_source(start, start + 0.5 * loop.T_REF).count("{1*vdd}") == 2


def test_reference_source_needs_an_edge():
    with pytest.raises(ValueError, match="no edge"):
        loop.reference_source(20e-9, 19e-9)


def test_placed_deck_replaces_the_pulse_reference():
    class Context:
        vdd = VDD

        def includes(self):
            return ""

    source = loop.reference_source(20e-9, 30e-9)
    text = loop.loop_deck(Context(), "transistor", "lib.so", 4e-9, 0.0, 2, "run.txt", (), "3p",
                          placed=(source, 30e-9))
    assert source in text and loop.REF_SOURCE not in text
    assert "tran 10p 3.000000e-08 0 3p" in text
    assert "stop when" not in text and "alter" not in text


def test_located_values_fail_on_a_missing_print():
    text = ("cel_first_ref = 2.0e-08\ncel_closing = 1.6e-08\ncel_start = 1.99e-08\n"
            "cel_open_change = 4.0e-14\ncel_period = 4.0e-09\n")
    values = loop.located_values(text, "transistor")
    assert values["start"] == 1.99e-08 and values["open_period"] == 4.0e-09
    with pytest.raises(Exception, match="cel_start"):
        loop.located_values(text.replace("cel_start", "cel_begin"), "transistor")
