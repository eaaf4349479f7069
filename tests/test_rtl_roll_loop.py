from rtl_bench import run

SOURCES = ["cel_sync.sv", "cel_reset_sync.sv", "cel_handshake.sv", "cel_regs.sv", "cel_sequencer.sv",
           "cel_loop_filter.sv", "cel_lock_detect.sv", "cel_ref_count.sv", "cel_ref_monitor.sv",
           "cel_ramp_filter.sv", "cel_logic.sv"]


def test_drift_across_a_band_boundary(tmp_path):
    output = run(tmp_path, "tb_roll_loop", SOURCES)
    assert "crossings 4, " in output
