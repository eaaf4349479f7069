from celbench import blocks, spice


def test_fb_toggles_within_200_ns_of_power_up_at_tt(tmp_path):
    context = spice.Context.standalone("tt", tmp_path, ["cel_bias", "cel_dco", "cel_mmd"])
    assert blocks.powerup(context) < 200e-9
