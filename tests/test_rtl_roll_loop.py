import re

from rtl_bench import run

SOURCES = ["cel_sync.sv", "cel_reset_sync.sv", "cel_handshake.sv", "cel_regs.sv", "cel_sequencer.sv",
           "cel_loop_filter.sv", "cel_lock_detect.sv", "cel_ref_count.sv", "cel_ref_monitor.sv",
           "cel_ramp_filter.sv", "cel_logic.sv"]


def test_drift_across_a_band_boundary(tmp_path):
    output = run(tmp_path, "tb_roll_loop", SOURCES)
    assert "crossings 4, " in output
    # ki raised after each roll keeps even the first crossing, with the step 12 LSB off, from slipping
    assert "rolls 4, slips 0;" in output
    # A roll up is about 15 % slow for the 0.6 ns high time plus the 0.5 ns bank delay (about
    # 153 ps), a roll down for the 0.1 ns between them (about 14 ps); a whole fb cycle would be
    # about 650 ps.
    lost = re.search(r"phase lost a roll: up (\d+) ps, down (\d+) ps at most", output)
    assert lost, output[-2000:]
    up, down = int(lost.group(1)), int(lost.group(2))
    assert 140 <= up <= 165
    assert 8 <= down <= 20
