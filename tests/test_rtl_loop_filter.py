from rtl_bench import run


def test_loop_filter(tmp_path):
    output = run(tmp_path, "tb_loop_filter", ["cel_loop_filter.sv"])
    assert "roll-down words: (9,17) (9,16) (8,16) (8,198) (8,197)" in output
    assert "roll-up words: (8,239) (8,56) (9,57) (9,58)" in output
