from rtl_bench import run


def test_lock_detect(tmp_path):
    output = run(tmp_path, "tb_lock_detect", ["cel_lock_detect.sv"])
    assert "run of 1000 in lock: locked 1 lost_toggle 0" in output
    assert "pinned 255, free 1, pinned 255: locked 1 lost_toggle 1" in output
    assert "pinned 256 in a row: locked 0 lost_toggle 0" in output
    assert "40 alternating cycles pinned: locked 0 lost_toggle 0" in output
    assert "pinned 256 counted: locked 0 lost_toggle 1" in output
    assert "holds begun 1025 cycles apart: locked 1 lost_toggle 1" in output
    assert "holds begun 1024 cycles apart: locked 0 lost_toggle 0" in output
