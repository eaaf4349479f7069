import numpy as np
import pytest

from celbench import fit, loop, spice

VDD = 0.7
PERIOD = loop.OFFSET_N / loop.OFFSET_CK


def square(time, rises, width):
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / 10e-12 + 0.5, 0, 1) - np.clip((time - rise - width) / 10e-12 + 0.5, 0, 1)
    return VDD * value


def sweep(skews, flip):
    """ref and fb edges with the given skews (fb minus ref); pbb high where the skew passes flip."""
    time = np.arange(0, (len(skews) + 2) * PERIOD, 0.25e-12)
    fb = PERIOD * (1 + np.arange(len(skews)))
    ref = fb - np.asarray(skews)
    decided = np.maximum(ref, fb) + 40e-12
    pbb = np.zeros_like(time)
    for k, skew in enumerate(skews):
        end = decided[k + 1] if k + 1 < len(skews) else time[-1] + 1
        pbb[(time >= decided[k]) & (time < end)] = VDD * (skew > flip)
    return time, square(time, ref, PERIOD / 2), square(time, fb, PERIOD / 2), pbb


def test_pairs_give_skew_and_decision():
    skews = [3e-12, 1e-12, -1e-12, -3e-12, -5e-12]
    time, ref, fb, pbb = sweep(skews, -2e-12)
    skew, decision = loop.pair_decisions(time, ref, fb, pbb, VDD, PERIOD)
    assert skew == pytest.approx(skews, abs=0.05e-12)
    assert list(decision) == [1, 1, 1, 0, 0]
    assert fit.flip_point(skew, decision) == pytest.approx(-2e-12, abs=0.05e-12)


def test_swapped_inputs_turn_the_skew_round():
    skews = [3e-12, -4e-12]
    time, ref, fb, pbb = sweep(skews, 0.0)
    skew, _ = loop.pair_decisions(time, fb, ref, pbb, VDD, PERIOD)
    assert skew == pytest.approx([-3e-12, 4e-12], abs=0.05e-12)


def test_rising_sweep_finds_the_same_point():
    skews = [-6e-12, -4e-12, -2e-12, 0.0, 2e-12]
    time, ref, fb, pbb = sweep(skews, -3e-12)
    skew, decision = loop.pair_decisions(time, ref, fb, pbb, VDD, PERIOD)
    assert list(decision) == [0, 0, 1, 1, 1]
    assert fit.flip_point(skew, decision) == pytest.approx(-3e-12, abs=0.05e-12)


def test_lone_reference_edge_fails():
    time, ref, fb, pbb = sweep([1e-12, 1e-12], 0.0)
    ref = ref + square(time, [PERIOD * 3.2], PERIOD / 4)
    with pytest.raises(ValueError, match="no fb edge near it"):
        loop.pair_decisions(time, ref, fb, pbb, VDD, PERIOD)


def test_run_cut_before_the_last_decision_fails():
    time, ref, fb, pbb = sweep([1e-12, 1e-12, 1e-12], 0.0)
    keep = time < PERIOD * 3 + 0.2 * PERIOD
    with pytest.raises(ValueError, match="ends before the last decision"):
        loop.pair_decisions(time[keep], ref[keep], fb[keep], pbb[keep], VDD, PERIOD)


def test_flat_line_fails():
    time = np.arange(0, 10e-9, 1e-12)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError):
        loop.pair_decisions(time, flat, flat, flat, VDD, PERIOD)


def test_offset_deck_drives_fb_from_the_divider_through_its_buffer():
    class Context:
        vdd = VDD

        def includes(self):
            return ""
    text = loop.offset_deck(Context(), 20e-12, "offset.txt")
    assert "Xmmd VDD 0 ck n0 n1 n2 n3 n4 fb_mmd cel_mmd" in text
    assert "Xpfd VDD 0 ref fb rstb pbb slip_r_t slip_f_t cel_pfd" in text
    assert "Xb_ref_in 0 VDDB ref_in ref BUFx6f_ASAP7_75t_L" in text
    assert "Xb_fb_mmd 0 VDDB fb_mmd fb BUFx6f_ASAP7_75t_L" in text
    assert "Cw_fb_mmd fb_mmd 0 {1f*wires*cap_scale}" in text
    assert "Vfb" not in text and "Xb_fbsrc" not in text
    assert "Vn3 n3 0 {1*vdd}" in text and "Vn4 n4 0 {0*vdd}" in text
    ref_period = PERIOD + loop.OFFSET_STEP
    assert f"{ref_period:.6e} ]" in text
    assert text.count("delete all") == 3


def test_run_cpu_sums_one_folder(tmp_path):
    spice.RUN_CPU.clear()
    spice.RUN_CPU[str(tmp_path / "settle" / "run")] = 5.0
    spice.RUN_CPU[str(tmp_path / "transistor" / "run")] = 7.0
    spice.RUN_CPU[str(tmp_path / "fit_pfd" / "coarse" / "pfd")] = 1.5
    spice.RUN_CPU[str(tmp_path / "fit_pfd" / "fine" / "pfd")] = 2.5
    assert spice.run_cpu(tmp_path / "transistor") == 7.0
    assert spice.run_cpu(tmp_path / "fit_pfd") == 4.0
    assert spice.run_cpu(tmp_path / "open") == 0.0
    spice.RUN_CPU.clear()


def test_kp_weights_cancel_a_steady_drift():
    from celbench import dco
    slope = 2e6
    drift = np.arange(5) * 0.3e6            # the ring creeping 0.15 LSB a window
    true = np.array([0.0, 3 * 0.12, 3 * 0.5, 3 * 0.12, 0.0]) * slope
    high, low = dco.kp_from_windows(4e9 + true + drift, slope, 3)
    assert high == pytest.approx(0.5, abs=1e-6) and low == pytest.approx(0.12, abs=1e-6)


def test_kp_weights_fail_on_a_kp_that_slows_or_a_short_record():
    from celbench import dco
    slope = 2e6
    with pytest.raises(ValueError, match="does not speed"):
        dco.kp_from_windows(4e9 + np.array([0, 1, -1, 1, 0]) * slope, slope, 3)
    with pytest.raises(ValueError, match="pbb does not speed"):
        dco.kp_from_windows(4e9 + np.array([0, 2, 1, 2, 0]) * slope, slope, 3)
    with pytest.raises(ValueError, match="five window"):
        dco.kp_from_windows([4e9] * 4, slope, 3)
    with pytest.raises(ValueError, match="five window"):
        dco.kp_from_windows([4e9, np.nan, 4e9, 4e9, 4e9], slope, 3)


def subckt_nodes(text, name):
    """Element names on each node of one subcircuit, continuation lines joined."""
    body = text[text.index(f".subckt {name} "):text.index(f".ends {name}")]
    lines = []
    for line in body.splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    nodes = {}
    for line in lines:
        fields = line.split(" = ")[0].split()
        count = 2 if fields[0][0] in "BRC" else len(fields) - 1
        for node in fields[1:1 + count]:
            nodes.setdefault(node, []).append(fields[0])
    return nodes


def behavioural_deck():
    from celbench import cosim, dco
    fit = dco.Fit(8, [0, 128, 255], [3.5e9, 3.7e9, 3.9e9], 0.5, 10.0, 0.1)
    return cosim.behavioural_analog(fit, 16)


def test_settling_run_drives_the_detector_through_fb_buffer():
    text = behavioural_deck()
    nodes = subckt_nodes(text, "cel_analog_behav")
    assert "Xmmd " not in text and "Bfb fb VSS" not in text and "Bfb fb_mmd" not in text

    # the behavioural divider reaches fb_mmd through 50 ohm, as the reference reaches ref_in
    assert "Rfb fb_source fb_mmd {50*res_scale}" in text
    assert sorted(nodes["fb_source"]) == ["Bfb", "Rfb"]
    assert sorted(nodes["fb_mmd"]) == ["Cw_fb_mmd", "Rfb", "Xb_fb_mmd"]
    assert "Xb_fb_mmd VSS VDDB fb_mmd fb BUFx6f_ASAP7_75t_L" in text
    assert "Xb_ref_in VSS VDDB ref_in ref BUFx6f_ASAP7_75t_L" in text

    # fb and ref at the detector: same driver cell, same wire, same loads
    assert sorted(nodes["fb"]) == ["Cw_fb", "Xb_fb", "Xb_fb_mmd", "Xpfd"]
    assert sorted(nodes["ref"]) == ["Cw_ref", "Xb_ref", "Xb_ref_in", "Xpfd"]
    assert "Cw_fb fb VSS {1f*wires*cap_scale}" in text and "Cw_ref ref VSS {1f*wires*cap_scale}" in text
    assert "Xb_fb fb VSS VDDB" not in text
    assert "Xb_fb VSS VDDB fb fb_d BUFx2_ASAP7_75t_L" in text
    assert "Xb_ref VSS VDDB ref ref_d BUFx2_ASAP7_75t_L" in text
    assert "Xpfd VDD VSS ref fb rstb pbb slip_r_t slip_f_t cel_pfd" in text


def test_settling_run_loads_every_detector_output_with_its_next_stage():
    text = behavioural_deck()
    nodes = subckt_nodes(text, "cel_analog_behav")
    assert "Cpbb_kp" in nodes["pbb"] and "Xb_pbb" in nodes["pbb"] and "Bcode" in nodes["code"]
    assert "Cpbb_kp pbb VSS 6f" in text
    assert "Xb_slip_r" in nodes["slip_r_t"] and "Xb_slip_f" in nodes["slip_f_t"]
    # the buffers into the logic end at the bench's logic load, in the loop decks' top level
    load = loop.logic_load()
    for net in loop.LOGIC_INPUTS:
        assert f"Cin_{net} {net} 0 " in load


def test_settling_run_dco_pulls_with_the_kp_units_for_pbb_high_and_low():
    text = behavioural_deck()
    line = next(line for line in text.splitlines() if line.startswith("Bcode "))
    assert "0.5000*(v(kp0_l) + 2*v(kp1_l))*v(pbb)/vdd" in line
    assert "0.1000*(v(kp0_l) + 2*v(kp1_l))*(1 - v(pbb)/vdd)" in line


def ramp_wave(time, edges, width):
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / 10e-12 + 0.5, 0, 1) - np.clip((time - edge - width) / 10e-12 + 0.5, 0, 1)
    return VDD * value


def divider_run(delay_in_reset, delay_after, reset_end):
    """ck at 4 GHz and fb every eighth ck edge, delayed by one figure before reset_end and by
    another after it."""
    time = np.arange(0, 20e-9, 1e-12)
    ck_edges = np.arange(0.1e-9, 20e-9, 250e-12)
    starts = ck_edges[4::8]
    fb_edges = starts + np.where(starts < reset_end - 50e-12, delay_in_reset, delay_after)
    return time, ramp_wave(time, ck_edges, 125e-12), ramp_wave(time, fb_edges, 500e-12)


def test_divider_delay_is_taken_in_reset_alone():
    time, ck, fb = divider_run(19e-12, 31e-12, 7.9e-9)
    delay = loop.divider_delay_in_reset(time, ck, fb, VDD, 7.9e-9)
    assert delay == pytest.approx(19e-12, abs=0.3e-12)
    time, ck, fb = divider_run(31e-12, 19e-12, 7.9e-9)
    assert loop.divider_delay_in_reset(time, ck, fb, VDD, 7.9e-9) == pytest.approx(31e-12, abs=0.3e-12)


def test_divider_delay_with_one_edge_in_reset_fails():
    time, ck, fb = divider_run(19e-12, 19e-12, 7.9e-9)
    with pytest.raises(spice.SimulationError, match="fb edges"):
        loop.divider_delay_in_reset(time, ck, fb, VDD, 4.5e-9)


def test_offset_run_keeps_ck_for_the_divider_delay():
    class Context:
        vdd = VDD

        def includes(self):
            return ""
    text = loop.offset_deck(Context(), 20e-12, "offset.txt")
    assert "wrdata offset.txt v(ref) v(fb) v(pbb) v(ck)" in text
    assert f"let cel_rstb = cel_fb + {1.5 * PERIOD:.6e}" in text


def fake_pfd_runs(monkeypatch, flip, bias):
    """measure_pfd's runs replaced by decisions at the detector: skew plus bias, ref led past flip."""
    runs = []

    def deck(context, skews, data_file):
        runs.append(list(skews))
        return 1e-9, "deck"

    def decided(data, vdd, count):
        skews = np.array(runs[-1]) + bias
        ref = np.arange(count) * 4e-9 + 1e-9
        fb = ref + skews
        later = np.maximum(ref, fb)
        return {"ref": ref, "ref_in": ref - 15e-12, "fb": fb, "later": later,
                "decision": (skews > flip).astype(int), "cleared": later + 30e-12,
                "pbb_edges": later + 40e-12}

    monkeypatch.setattr(fit, "pfd_deck", deck)
    monkeypatch.setattr(fit.spice, "run", lambda *arguments: "")
    monkeypatch.setattr(fit.measure, "read_wrdata", lambda *arguments: {})
    monkeypatch.setattr(fit, "decisions", decided)
    return runs


def test_coarse_detector_fit_takes_one_run(monkeypatch, tmp_path):
    class Context:
        folder = tmp_path
        vdd = VDD
    runs = fake_pfd_runs(monkeypatch, 1.3e-12, 0.5e-12)
    coarse = fit.measure_pfd(Context(), fine=False)
    assert len(runs) == 1
    # the coarse sweep's skews at the detector sit 2 ps apart, 0.5 ps up: 0.5 gives fb led, 2.5 ref led
    assert coarse["pfd_offset_ps"] == pytest.approx(1.5)
    assert coarse["ref_buffer_ps"] == pytest.approx(15.0)
    runs.clear()
    full = fit.measure_pfd(Context())
    assert len(runs) == 2
    assert full["pfd_offset_ps"] == pytest.approx(1.375)
