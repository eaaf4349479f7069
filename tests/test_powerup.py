from pathlib import Path

from celbench import blocks, spice

CASES = Path(__file__).parent / "cases"


def test_fb_toggles_within_200_ns_of_power_up_at_tt(tmp_path):
    context = spice.Context.standalone("tt", tmp_path, ["cel_bias", "cel_dco", "cel_mmd", "cel_outdiv"])
    with open(context.netlist, "a") as cells:
        cells.write(f".include {CASES / 'bufx2_standin.sp'}\n")
    assert blocks.powerup(context) < 200e-9
