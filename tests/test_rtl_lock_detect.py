from rtl_bench import run


def test_lock_detect(tmp_path):
    output = run(tmp_path, "tb_lock_detect", ["cel_lock_detect.sv"])
    assert "run of 29 in lock: locked 0 lost_toggle 1" in output
    assert "run of 28 in lock: locked 1 lost_toggle 0" in output
