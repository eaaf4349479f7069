from rtl_bench import run


def test_loop_filter(tmp_path):
    output = run(tmp_path, "tb_loop_filter", ["cel_loop_filter.sv"])
    assert "roll-down words: (9,17) (9,16) rising (8,16) falling (8,199) (8,198)" in output
    assert "roll-up words: (8,239) rising (9,56) falling (9,56) (9,57)" in output
    assert "feed-forward cycle 1: rising-edge word band 10 fine 232" in output
    assert "sums after the sweep: up 1472 1646 2750, down 1449" in output
    # a learned up step seeds its own down entry 13 LSB lower and every down entry not set at its own boundary
    assert "down entries after the up entry 8 learned 174: 161 at boundary 8 and elsewhere" in output
    assert "down entry 8 after a roll-down and a walk of +40 LSB: 193 (bounded)" in output
