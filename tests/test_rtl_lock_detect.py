from rtl_bench import run


def test_lock_detect(tmp_path):
    output = run(tmp_path, "tb_lock_detect", ["cel_lock_detect.sv"])
    assert "run of 9: locked 0 lost_toggle 1" in output
