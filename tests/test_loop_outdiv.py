import numpy as np

from celbench import measure, spice

STOP = 6e-9
GATE_ON = 1.2e-9
GATE_OFF = 3.9e-9


def test_output_divider_gates_without_runts(tmp_path):
    """pd resets the divider at power-on only; gate_en alone starts and stops clk_out."""
    context = spice.Context.standalone("tt", tmp_path, ["cel_outdiv"])
    deck = ("output divider with its gate\n"
            + context.includes()
            + "VDD VDD 0 {vdd}\n"
            "Vpd pd 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)\n"
            f"Vgate gate_en 0 pwl(0 0 {GATE_ON:.4g} 0 {GATE_ON + 20e-12:.4g} {{vdd}}"
            f" {GATE_OFF:.4g} {{vdd}} {GATE_OFF + 20e-12:.4g} 0)\n"
            "Vck ck_source 0 pulse(0 {vdd} 0.2n 15p 15p 110p 250p)\n"
            "Rck ck_source ck 200\n"
            "Xdiv VDD 0 ck pd gate_en clk_out cel_outdiv\n"
            "Cload clk_out 0 50f\n"
            + spice.control_block(f"tran 1p {STOP:.4g} 0 1p", ["v(clk_out)", "v(ck)"], "div.txt")
            + ".end\n")
    spice.run(deck, tmp_path / "div", "div", STOP)
    data = measure.read_wrdata(tmp_path / "div" / "div.txt", ["v(clk_out)", "v(ck)"])
    rises = measure.crossings(data["time"], data["v(clk_out)"], context.vdd / 2, "rise")
    falls = measure.crossings(data["time"], data["v(clk_out)"], context.vdd / 2, "fall")

    # no clock before the gate opens, none after it closes, full high phases between
    assert rises.size >= 4
    assert rises[0] > GATE_ON and falls[-1] < GATE_OFF + 2e-9
    assert np.all(rises < GATE_OFF + 1e-9)
    periods = np.diff(rises)
    np.testing.assert_allclose(periods, 500e-12, rtol=0.02)
    highs = falls[falls > rises[0]][:rises.size] - rises[:falls[falls > rises[0]].size]
    assert np.all(highs > 0.4 * 500e-12)
    assert data["v(clk_out)"][-1] < 0.1 * context.vdd
