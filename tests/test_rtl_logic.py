import pytest

import re

from rtl_bench import build, run, run_image

SOURCES = ["cel_sync.sv", "cel_reset_sync.sv", "cel_handshake.sv", "cel_regs.sv", "cel_sequencer.sv",
           "cel_loop_filter.sv", "cel_lock_detect.sv", "cel_ref_count.sv", "cel_ref_monitor.sv",
           "cel_ramp_filter.sv", "cel_logic.sv"]


@pytest.mark.parametrize("case", ["reset", "single_missing_edge", "outage", "fb_faster", "ref_faster",
                                  "wait_lock_target", "search", "search_restart", "dco_stopped", "stop_status",
                                  "late_reference", "no_reference", "close_with_target"])
def test_logic_case(tmp_path, case):
    output = run(tmp_path, "tb_logic", SOURCES, [f"case={case}"])
    assert f"case {case}" in output


def test_unknown_case_fails(tmp_path):
    with pytest.raises(AssertionError):
        run(tmp_path, "tb_logic", SOURCES, ["case=nokit"])


def test_target_landing_around_the_first_lock(tmp_path):
    """TARGET landing one fb cycle before the lock edge restarts the search with the gate closed; landing on the
    lock edge or one cycle after is a ramp with the gate open. Three bus clocks against fb reach every landing."""
    image = build(tmp_path, "tb_logic", SOURCES)
    landings = {}
    for pclk_half in (4.3, 4.8, 5.3):
        probe = run_image(image, ["case=target_on_lock", f"pclk_half={pclk_half}"])
        lock_edge = int(re.search(r"^lock edge (\d+)$", probe, re.M).group(1))
        for write_edge in range(lock_edge - 14, lock_edge - 5):
            output = run_image(image, ["case=target_on_lock", f"pclk_half={pclk_half}", f"write_edge={write_edge}",
                                       f"lock_edge={lock_edge}"])
            found = re.search(r"target landed at offset (-?\d+) from the lock edge: (search restarted|ramp)", output)
            assert found, output
            offset = int(found.group(1))
            assert (found.group(2) == "search restarted") == (offset < 0), output
            landings.setdefault(offset, found.group(2))
    assert {-1, 0, 1} <= set(landings), landings
