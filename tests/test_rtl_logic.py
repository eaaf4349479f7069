import pytest

from rtl_bench import run

SOURCES = ["cel_sync.sv", "cel_reset_sync.sv", "cel_handshake.sv", "cel_regs.sv", "cel_sequencer.sv",
           "cel_loop_filter.sv", "cel_lock_detect.sv", "cel_ref_count.sv", "cel_ref_monitor.sv",
           "cel_ramp_filter.sv", "cel_logic.sv"]


@pytest.mark.parametrize("case", ["reset", "single_missing_edge", "outage", "fb_faster", "ref_faster",
                                  "wait_lock_target", "search", "search_restart", "dco_stopped",
                                  "late_reference", "no_reference", "close_with_target"])
def test_logic_case(tmp_path, case):
    output = run(tmp_path, "tb_logic", SOURCES, [f"case={case}"])
    assert f"case {case}" in output


def test_unknown_case_fails(tmp_path):
    with pytest.raises(AssertionError):
        run(tmp_path, "tb_logic", SOURCES, ["case=nokit"])
