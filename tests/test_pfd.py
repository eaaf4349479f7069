from pathlib import Path

import numpy as np
import pytest

from celbench import measure, pfd

VDD = 0.7
CASES = Path(__file__).parent / "cases"
BUFFER_DELAY = 15e-12
RAMP = 20e-12


# SYNTHETIC DETECTOR

def detector(after_fb, after_ref):
    """A detector that decides ref led above after_fb following an fb-led decision, and above
    after_ref following a ref-led one."""
    def decide(skew, previous):
        return int(skew > (after_ref if previous else after_fb))
    return decide


def waveforms(cycles, decide, *, drop=None, extra=None, no_clear=(), slow_set=()):
    """Probe waveforms of a run of cycles through a synthetic detector, as cycle_results reads them.

    drop=(k, net) leaves out a driven edge of cycle k, extra=(k, net) adds one where none was
    driven; cycles in no_clear leave clear_b high, and in slow_set the decision comes 0.2 ns late.
    """
    points = {probe: [(0.0, 0.0)] for probe in pfd.PROBES}
    points["xpfd.clear_b"] = [(0.0, VDD)]
    previous = 0
    toggles = {"slip_r_t": 0, "slip_f_t": 0}
    for k, (cycle, start) in enumerate(zip(cycles, pfd.starts(cycles))):
        edges = {}
        for net, at in (("ref", start), ("fb", start + cycle.skew)):
            driven = cycle.kind in ("pair", net)
            if drop == (k, net):
                driven = False
            if extra == (k, net):
                driven = True
            if driven:
                edges[net] = at
                source = "ref_in" if net == "ref" else "fb_mmd"
                high = cycle.period / 2
                for probe, delay in ((source, 0.0), (net, BUFFER_DELAY)):
                    points[probe] += [(at + delay, 0.0), (at + delay + RAMP, VDD),
                                      (at + delay + high, VDD), (at + delay + high + RAMP, 0.0)]
        later = max(edges.values()) + BUFFER_DELAY + RAMP / 2
        if cycle.kind == "pair":
            decision = decide(cycle.skew, previous)
            settle = 40e-12 + (0.2e-9 if k in slow_set else 0.0)
            level = VDD * decision
            points["pbb"] += [(later + settle - 5e-12, VDD * previous), (later + settle, level)]
            previous = decision
            if k not in no_clear:
                points["xpfd.clear_b"] += [(later + 30e-12, VDD), (later + 35e-12, 0.0),
                                           (later + 60e-12, 0.0), (later + 65e-12, VDD)]
            for net in edges:
                points[f"xpfd.{net}_set"] += [(edges[net] + 20e-12, 0.0), (edges[net] + 25e-12, VDD),
                                              (later + 40e-12, VDD), (later + 45e-12, 0.0)]
        elif cycle.kind in edges:
            net = cycle.kind
            points[f"xpfd.{net}_set"] += [(edges[net] + 20e-12, 0.0), (edges[net] + 25e-12, VDD),
                                          (edges[net] + 0.3e-9, VDD), (edges[net] + 0.3e-9 + 5e-12, 0.0)]
            if cycle.role == "lone":
                points["pbb"] += [(later + 35e-12, VDD * previous), (later + 40e-12, VDD * (net == "ref"))]
                previous = int(net == "ref")
            if cycle.role == "end":
                points["xpfd.clear_b"] += [(later + 30e-12, VDD), (later + 35e-12, 0.0),
                                           (later + 60e-12, 0.0), (later + 65e-12, VDD)]
            if cycle.role == "slip":
                slip = "slip_f_t" if net == "fb" else "slip_r_t"
                old = toggles[slip]
                toggles[slip] ^= 1
                points[slip] += [(later + 50e-12, VDD * old), (later + 55e-12, VDD * toggles[slip])]
    stop = pfd.stop_time(cycles)
    time = np.arange(0.0, stop, 0.25e-12)
    data = {"time": time}
    for probe, pairs in points.items():
        pairs = sorted(pairs)
        data[f"v(xstage.{probe})"] = np.interp(time, [at for at, _ in pairs], [level for _, level in pairs])
    return data


def rounds_through(decide, monkeypatch):
    """seed_run with run_round answered by a synthetic detector."""
    def fake_run(context, cells, seed, cycles, name):
        return waveforms(cycles, decide)
    monkeypatch.setattr(pfd, "run_round", fake_run)
    monkeypatch.setattr(pfd, "seed_cells", lambda text, seed, sigma: "")

    class Context:
        vdd = VDD
    return pfd.seed_run(Context(), "", 1, 0.015)


# SEARCH FOR THE DECISION POINT

@pytest.mark.parametrize("point", [0.73e-12, -2.21e-12, 0.0])
def test_search_finds_a_known_flip_of_either_sign(point, monkeypatch):
    record = rounds_through(detector(point, point), monkeypatch)
    assert record["offset"] == pytest.approx(point, abs=0.05e-12)
    assert record["width"] <= pfd.RESOLUTION
    assert record["rounds"] <= 4
    assert record["failures"] == []


def test_search_takes_the_middle_of_two_thresholds(monkeypatch):
    record = rounds_through(detector(-0.40e-12, -0.10e-12), monkeypatch)
    assert record["offset"] == pytest.approx(-0.25e-12, abs=0.05e-12)
    assert record["band"] / 2 == pytest.approx(0.30e-12, abs=0.1e-12)


def test_search_beyond_three_picoseconds_reports_the_sign_errors(monkeypatch):
    record = rounds_through(detector(4.4e-12, 4.4e-12), monkeypatch)
    assert record["offset"] == pytest.approx(4.4e-12, abs=0.05e-12)
    assert any("lagging by 3 ps decided fb led" in failure for failure in record["failures"])


def test_brackets_follow_the_decision_before():
    observations = [(-1e-12, 0, 0), (1e-12, 0, 1), (2e-12, 1, 1), (0.5e-12, 1, 0)]
    bracket = pfd.brackets(observations)
    assert bracket[0] == (-1e-12, 1e-12)
    assert bracket[1] == (0.5e-12, 2e-12)
    point, width = pfd.decision_point(bracket)
    assert point == pytest.approx(0.625e-12)
    assert width == pytest.approx(2e-12)


def test_brackets_fail_on_decisions_that_cross():
    with pytest.raises(ValueError, match="fb led at"):
        pfd.brackets([(1e-12, 0, 0), (0.5e-12, 0, 1), (0.0, 1, 0), (2e-12, 1, 1)])


def test_brackets_without_a_side_fall_back_to_the_sign_skews():
    bracket = pfd.brackets([(0.0, 0, 0)])
    assert bracket[0] == (0.0, max(pfd.SIGN_SKEWS))
    assert bracket[1] == (-max(pfd.SIGN_SKEWS), max(pfd.SIGN_SKEWS))


def test_ladders_start_from_the_decision_they_need():
    cycles = pfd.bracket_round((0.0, 4e-12), (1e-12, 5e-12))
    skews = [cycle.skew for cycle in cycles]
    assert skews[0] == pytest.approx(-pfd.SETTING)
    assert skews[1:4] == pytest.approx([1e-12, 2e-12, 3e-12])
    assert skews[4] == pytest.approx(5e-12 + pfd.SETTING)
    assert skews[5:] == pytest.approx([4e-12, 3e-12, 2e-12])
    assert pfd.bracket_round((0.0, 0.05e-12), (0.0, 0.05e-12)) == []


def test_ladders_allow_for_the_skew_the_sources_do_not_see():
    cycles = pfd.bracket_round((0.0, 4e-12), (0.0, 0.05e-12), bias=0.05e-12)
    assert [cycle.skew for cycle in cycles] == pytest.approx([-2.05e-12, 0.95e-12, 1.95e-12, 2.95e-12])


# WORST SEED

def test_worst_picks_the_largest_magnitude_in_either_order():
    assert pfd.worst({1: 0.5e-12, 2: -1.7e-12, 3: 1.2e-12}) == (2, pytest.approx(1.7e-12))
    assert pfd.worst({3: 1.2e-12, 2: -1.7e-12, 1: 0.5e-12}) == (2, pytest.approx(1.7e-12))
    assert pfd.worst({1: 2.5e-12, 2: -0.4e-12}) == (1, pytest.approx(2.5e-12))
    assert pfd.worst({2: -0.4e-12, 1: 2.5e-12}) == (1, pytest.approx(2.5e-12))


def test_worst_fails_on_nothing_or_a_garbled_offset():
    with pytest.raises(ValueError):
        pfd.worst({})
    with pytest.raises(ValueError):
        pfd.worst({1: 0.5e-12, 2: float("nan")})


# MEASUREMENT OF ONE RUN

def test_cycles_give_skew_decision_and_decision_time():
    cycles = pfd.first_round()
    data = waveforms(cycles, detector(0.7e-12, 0.7e-12))
    results = pfd.cycle_results(data, cycles, VDD)
    skews = [result["skew"] for result in results]
    assert skews == pytest.approx([cycle.skew for cycle in cycles], abs=0.01e-12)
    assert [result["decision"] for result in results] == [int(cycle.skew > 0.7e-12) for cycle in cycles]
    assert [result["before"] for result in results[1:]] == [result["decision"] for result in results[:-1]]
    # the clear falls 32.5 ps after the later edge crosses the middle
    assert [result["decision_time"] for result in results] == pytest.approx([32.5e-12] * len(cycles), abs=0.1e-12)
    assert all(result["ready"] for result in results)
    assert pfd.judge(results, cycles) == []


def test_swapped_inputs_turn_the_skew_round():
    cycles = [pfd.Cycle("pair", 2e-12), pfd.Cycle("pair", -5e-12)]
    data = waveforms(cycles, detector(0.0, 0.0))
    data["v(xstage.ref_in)"], data["v(xstage.fb_mmd)"] = data["v(xstage.fb_mmd)"], data["v(xstage.ref_in)"]
    results = pfd.cycle_results(data, cycles, VDD)
    assert [result["skew"] for result in results] == pytest.approx([-2e-12, 5e-12], abs=0.01e-12)


def test_check_run_passes_a_good_detector():
    cycles = pfd.check_round()
    results = pfd.cycle_results(waveforms(cycles, detector(0.0, 0.0)), cycles, VDD)
    assert pfd.judge(results, cycles) == []
    assert [result["toggles_f"] for result in results if result["kind"] == "fb"] == [0, 1, 0]
    assert [result["toggles_r"] for result in results if result["kind"] == "ref"] == [0, 0, 1]


def test_a_wrong_sign_at_ten_picoseconds_fails():
    cycles = pfd.check_round()
    results = pfd.cycle_results(waveforms(cycles, detector(12e-12, 12e-12)), cycles, VDD)
    failures = pfd.judge(results, cycles)
    assert any("lagging by 10 ps decided fb led" in failure for failure in failures)
    assert not any("lagging by 100 ps" in failure for failure in failures)


def test_a_lone_edge_that_does_not_set_fails():
    cycles = pfd.check_round()
    data = waveforms(cycles, detector(0.0, 0.0))
    lone = next(k for k, cycle in enumerate(cycles) if cycle.role == "lone" and cycle.kind == "fb")
    # the latch stays near 0.3 of the supply from the lone edge until the reference ends the slip
    low, high = pfd.windows(cycles)[lone], pfd.windows(cycles)[lone + 3]
    inside = (data["time"] >= low) & (data["time"] < high)
    data["v(xstage.xpfd.fb_set)"][inside] = 0.3 * VDD
    failures = pfd.judge(pfd.cycle_results(data, cycles, VDD), cycles)
    assert any("lone fb edge did not set its latch" in failure for failure in failures)


def test_a_missing_slip_toggle_and_a_false_one_fail():
    cycles = pfd.check_round()
    data = waveforms(cycles, detector(0.0, 0.0))
    data["v(xstage.slip_f_t)"] = np.zeros_like(data["time"])
    failures = pfd.judge(pfd.cycle_results(data, cycles, VDD), cycles)
    assert any("0 toggles of the fb slip output" in failure for failure in failures)

    cycles = pfd.first_round()
    data = waveforms(cycles, detector(0.0, 0.0))
    start = pfd.starts(cycles)[3]
    data["v(xstage.slip_r_t)"] = np.where(data["time"] > start + 50e-12, VDD, 0.0)
    failures = pfd.judge(pfd.cycle_results(data, cycles, VDD), cycles)
    assert any("a slip toggle moved" in failure for failure in failures)


def test_a_missing_or_extra_edge_fails():
    cycles = pfd.first_round()
    with pytest.raises(ValueError, match="0 edges"):
        pfd.cycle_results(waveforms(cycles, detector(0.0, 0.0), drop=(4, "fb")), cycles, VDD)
    cycles = pfd.check_round()
    lone = next(k for k, cycle in enumerate(cycles) if cycle.role == "lone")
    with pytest.raises(ValueError, match="where none was driven"):
        pfd.cycle_results(waveforms(cycles, detector(0.0, 0.0), extra=(lone, "ref")), cycles, VDD)


def test_a_missing_clear_or_a_slow_decision_fails():
    cycles = pfd.first_round()
    results = pfd.cycle_results(waveforms(cycles, detector(0.0, 0.0), no_clear={5}), cycles, VDD)
    record = {"seed": 4, "offset": 0.0, "times": [(r["skew"], r["decision_time"], r["ready"]) for r in results]}
    with pytest.raises(ValueError, match="no clear"):
        pfd.decision_times([record])


def test_decision_times_by_distance_from_the_flip():
    records = [{"seed": 1, "offset": 0.5e-12, "times": [(0.55e-12, 90e-12, True), (1.2e-12, 50e-12, True),
                                                        (-9.5e-12, 30e-12, True)]},
               {"seed": 2, "offset": -1e-12, "times": [(-1.05e-12, 70e-12, True), (2e-12, 60e-12, True)]}]
    spans = pfd.decision_times(records)
    assert spans[0.1e-12] == pytest.approx(90e-12)
    assert spans[1e-12] == pytest.approx(90e-12)
    assert spans[3e-12] == pytest.approx(90e-12)
    records[0]["times"][0] = (0.55e-12, 20e-12, True)
    spans = pfd.decision_times(records)
    assert spans[0.1e-12] == pytest.approx(70e-12)
    assert spans[1e-12] == pytest.approx(70e-12)
    assert spans[np.inf] == pytest.approx(70e-12)


def test_a_set_at_reset_release_is_found():
    cycles = pfd.first_round()
    data = waveforms(cycles, detector(0.0, 0.0))
    assert not pfd.reset_release_sets(data, VDD)
    early = (data["time"] > pfd.RSTB_RISE + 30e-12) & (data["time"] < pfd.RSTB_RISE + 80e-12)
    data["v(xstage.xpfd.ref_set)"][early] = VDD
    assert pfd.reset_release_sets(data, VDD)


def test_a_garbled_data_file_fails(tmp_path):
    names = [f"v(xstage.{probe})" for probe in pfd.PROBES]
    path = tmp_path / "run1.txt"
    path.write_text("time " + " ".join(names[:-1]) + "\n" + "0 " + " ".join(["0"] * (len(names) - 1)) + "\n" * 2)
    with pytest.raises(ValueError, match="missing column"):
        measure.read_wrdata(path, names)
    path.write_text("time " + " ".join(names) + "\n0 " + " ".join(["0"] * len(names)) + "\n1e-9 0 garbled\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, names)
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt", names)


# MISMATCH COPIES

def test_every_finfet_gets_its_shift_ahead_of_comments():
    text = pfd.read_netlist(CASES / "pfd_cells.sp")
    block = pfd.subckt(text, "cel_pfd")
    assert [block[index].split()[0] for index in pfd.finfets(block)] == ["Nfirst", "Nsecond", "Nthird"]
    copy = pfd.mismatched(block, "cel_pfd_s7", [0.01, -0.02, 0.003])
    assert copy[0].startswith(".subckt cel_pfd_s7 VDD VSS ref")
    assert copy[-1] == ".ends cel_pfd_s7"
    assert copy[2].startswith("Nsecond b fb VDD VDD pmos_lvt nfin=2 l=20n ")
    assert copy[2].endswith(" delvtrand=-2.000000e-02 $ continued on a second line")
    assert copy[4].endswith("delvtrand=3.000000e-03")
    buffer = pfd.mismatched(pfd.subckt(text, pfd.BUFFER), "b", [0.001, 0.002])
    assert "nfin=2 delvtrand=1.000000e-03 $x=0.071" in buffer[1]
    assert not any("delvtrand" in line for line in buffer if not line.startswith("N"))


def test_copies_fail_on_a_wrong_count_or_a_shift_already_set():
    block = pfd.subckt(pfd.read_netlist(CASES / "pfd_cells.sp"), "cel_pfd")
    with pytest.raises(ValueError, match="2 shifts for 3"):
        pfd.mismatched(block, "x", [0.0, 0.0])
    block[1] += " delvtrand=0.01"
    with pytest.raises(ValueError, match="already"):
        pfd.mismatched(block, "x", [0.0, 0.0, 0.0])


def test_a_missing_subcircuit_or_netlist_fails(tmp_path):
    text = pfd.read_netlist(CASES / "pfd_cells.sp")
    with pytest.raises(ValueError, match="no subcircuit"):
        pfd.subckt(text, "cel_nokit")
    with pytest.raises(ValueError, match="no .ends"):
        pfd.subckt(".subckt cel_pfd a b\nN1 a b a a nmos_lvt\n", "cel_pfd")
    with pytest.raises(ValueError, match="twice"):
        pfd.subckt(text + "\n.subckt cel_pfd a\n.ends\n", "cel_pfd")
    with pytest.raises(Exception, match="no netlist"):
        pfd.read_netlist(tmp_path / "absent.sp")


def test_includes_are_followed(tmp_path):
    (tmp_path / "cells.spice").write_text(f'.include "{CASES / "pfd_cells.sp"}"\n')
    assert len(pfd.finfets(pfd.subckt(pfd.read_netlist(tmp_path / "cells.spice"), "cel_pfd"))) == 3


def test_draws_repeat_by_seed_and_have_the_corner_sigma():
    first = pfd.seed_shifts(3, 20000, 0.015)
    assert np.array_equal(first, pfd.seed_shifts(3, 20000, 0.015))
    assert not np.allclose(first[:10], pfd.seed_shifts(4, 10, 0.015))
    assert np.std(first) == pytest.approx(0.015, rel=0.03)
    assert abs(np.mean(first)) < 0.0005
    for sigma in (0.0, -0.015, 15.0):
        with pytest.raises(ValueError):
            pfd.seed_shifts(3, 10, sigma)


def test_seed_cells_draw_for_the_detector_then_each_input_buffer():
    text = pfd.read_netlist(CASES / "pfd_cells.sp")
    cells = pfd.seed_cells(text, 5, 0.015)
    draws = pfd.seed_shifts(5, 9, 0.015)
    shifts = [float(word.split("=")[1]) for word in cells.split() if word.startswith("delvtrand=")]
    assert shifts == pytest.approx(draws, abs=1e-8)
    assert ".subckt cel_pfd_s5 " in cells and f".subckt {pfd.INPUT_BUFFER}_ref_in_s5 " in cells
    assert f".subckt {pfd.INPUT_BUFFER}_fb_mmd_s5 " in cells
    assert f".subckt {pfd.BUFFER}_" not in cells
    stage = cells[cells.index(".subckt pfd_stage_s5"):]
    assert "Xpfd VDD VSS ref fb rstb pbb slip_r_t slip_f_t cel_pfd_s5" in stage
    assert f"Xb_ref_in VSS VDD ref_in ref {pfd.INPUT_BUFFER}_ref_in_s5" in stage
    assert f"Xb_fb_mmd VSS VDD fb_mmd fb {pfd.INPUT_BUFFER}_fb_mmd_s5" in stage
    # the next stages keep the kit's own buffer
    assert f"Xb_pbb VSS VDD pbb pbb_d {pfd.BUFFER}" in stage
    nominal = pfd.seed_cells(text, 0, 0.0)
    assert all(float(word.split("=")[1]) == 0.0 for word in nominal.split() if word.startswith("delvtrand="))


def test_a_stage_without_an_instance_fails():
    text = pfd.STAGE.read_text().replace("Xb_fb_mmd ", "Xb_other ")
    with pytest.raises(ValueError, match="no instance Xb_fb_mmd"):
        pfd.stage(text, "s", {"Xpfd": "a", "Xb_ref_in": "b", "Xb_fb_mmd": "c"})


# STIMULUS

def test_sources_put_each_edge_where_its_cycle_says():
    cycles = pfd.check_round()
    text = pfd.sources(cycles)
    fb_line = next(line for line in text.splitlines() if line.startswith("Vfb"))
    numbers = fb_line[fb_line.index("(") + 1:-1].split()
    times = np.array([float(value) for value in numbers[0::2]])
    assert np.all(np.diff(times) > 0)
    first = pfd.starts(cycles)[0]
    assert times[5] == pytest.approx(first - 200e-12)
    windows = pfd.windows(cycles)
    for cycle, start, low, high in zip(cycles, pfd.starts(cycles), windows[:-1], windows[1:]):
        if cycle.kind == "pair":
            assert low < start + min(cycle.skew, 0.0) and start + max(cycle.skew, 0.0) + pfd.SAMPLE + 40e-12 < high
