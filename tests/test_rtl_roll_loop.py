import re

import pytest

from rtl_bench import run

SOURCES = ["cel_sync.sv", "cel_reset_sync.sv", "cel_handshake.sv", "cel_regs.sv", "cel_sequencer.sv",
           "cel_loop_filter.sv", "cel_lock_detect.sv", "cel_ref_count.sv", "cel_ref_monitor.sv",
           "cel_ramp_filter.sv", "cel_logic.sv"]


def test_drift_across_a_band_boundary(tmp_path):
    output = run(tmp_path, "tb_roll_loop", SOURCES)
    assert "crossings 4, " in output
    # ki raised after each roll keeps even the first crossing, with the step 12 LSB off, from slipping
    assert "rolls 4, slips 0;" in output
    # A roll up leaves whole and is about 14 % slow for the 0.5 ns bank delay (about 70 ps), a roll
    # down for the 0.1 ns between the bank and the falling edge (about 13 ps). Holding the band of a
    # roll up for the falling edge gave about 153 ps, and a roll down on one edge would gain phase.
    lost = re.search(r"phase lost a roll: up (\d+) ps, down (\d+) ps at most", output)
    assert lost, output[-2000:]
    up, down = int(lost.group(1)), int(lost.group(2))
    assert 60 <= up <= 80
    assert 8 <= down <= 20
    assert "SHIFT write of the loaded 161: entries 8 are 161 up and 161 down" in output


@pytest.mark.parametrize("case, band", [("top_short", 15), ("bottom_short", 0)])
def test_end_band_short_of_the_target(tmp_path, case, band):
    output = run(tmp_path, "tb_roll_loop", SOURCES, [f"case={case}"])
    found = re.search(rf"end of band {band} 3 % short of the target: cal_fail ([\d.]+) us after enable", output)
    assert found, output[-2000:]
    # search about 0.8 us, pull-in to the end of fine, then a lock window with two slips
    assert 1.0 <= float(found.group(1)) <= 2.5
    assert f"loop open on band {band} fine 128" in output


def test_reachable_target_at_the_top(tmp_path):
    output = run(tmp_path, "tb_roll_loop", SOURCES, ["case=top_reachable"])
    found = re.search(r"target at band 15 fine 250: at the top for up to (\d+) cycles, .* band 15 fine (\d+)", output)
    assert found, output[-2000:]
    # longer at the top than the lock window of 64, and settled within 2 LSBs of the target
    assert 64 < int(found.group(1)) < 512
    assert abs(int(found.group(2)) - 250) <= 2


def test_target_reached_only_with_kp(tmp_path):
    output = run(tmp_path, "tb_roll_loop", SOURCES, ["case=top_by_kp"])
    found = re.search(r"target 3 LSBs above the top of band 15: cal_fail ([\d.]+) us after enable", output)
    assert found, output[-2000:]
    # pull-in, then 512 fb cycles of about 4 ns at the top
    assert 2.5 <= float(found.group(1)) <= 5.0
    assert "loop open on band 15 fine 128" in output


def test_unknown_case_fails(tmp_path):
    with pytest.raises(AssertionError):
        run(tmp_path, "tb_roll_loop", SOURCES, ["case=nokit"])
