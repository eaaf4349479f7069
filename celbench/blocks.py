"""Bench blocks: the DCO's tuning range at one corner, and start-up from power-up."""

import sys

import numpy as np

from . import dco, measure, model, spice

FINES = (0, 128, 255)
POWERUP_STOP = 20e-9


def sweep(context):
    """Frequency of every band at the bottom, middle and top of the fine range."""
    table = np.zeros((16, len(FINES)))
    expected = 1e9
    for band in range(16):
        for column, fine in enumerate(FINES):
            table[band, column] = dco.measure_point(context, band, fine, f"b{band}_f{fine}",
                                                    expected=expected).freq
            expected = table[band, column]
        expected = table[band, 0]
    return table


def figures(table):
    """Range, overlap and band step of a sweep table (rows: band, columns: fine 0, 128, 255)."""
    low, mid, high = table[:, 0], table[:, 1], table[:, 2]
    if np.any(high <= low):
        raise ValueError("a band whose top fine code is not faster than its bottom")
    overlap = (high[:-1] - low[1:]) / (high[:-1] - low[:-1]) * 100
    lsb = (high - low) / dco.FINE_TOP
    step = (mid[1:] - mid[:-1]) / lsb[:-1]
    return {"dco_fmin_ghz": low.min() / 1e9, "dco_fmax_ghz": high.max() / 1e9,
            "dco_overlap_min_pct": overlap.min(), "band_step_min_lsb": step.min(),
            "band_step_max_lsb": step.max(),
            "band_step_spread_pct": (step.max() / step.min() - 1) * 100,
            "fine_lsb_max_pct": (lsb / low).max() * 100}


def powerup(context):
    """Bias, DCO and divider from a supply ramp, with the logic's inputs held as in reset."""
    deck = ("power-up of bias, DCO and divider\n"
            + context.includes()
            + "VDD VDD 0 pwl(0 0 1n {vdd})\n"
            "Vpd pd 0 0\n"
            "Vn0 n0 0 0\nVn1 n1 0 0\nVn2 n2 0 0\nVn3 n3 0 {vdd}\nVn4 n4 0 0\n"
            + dco.code_sources(8, 128)
            + "Xbias VDD 0 pd vbp cel_bias\n"
            "Xdco VDD 0 vbp pd band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7"
            " dith kp0 kp1 pbb ck cel_dco\n"
            "Xmmd VDD 0 ck n0 n1 n2 n3 n4 fb cel_mmd\n"
            "Cck ck 0 {1f*wires}\nCvbp vbp 0 {1f*wires}\nCfb fb 0 {3f*wires}\n"
            + spice.control_block(f"tran 10p {POWERUP_STOP:.4g} 0 2p", ["v(fb)"], "powerup.txt")
            + ".end\n")
    folder = context.folder / "powerup"
    spice.run(deck, folder, "powerup", POWERUP_STOP)
    data = measure.read_wrdata(folder / "powerup.txt", ["v(fb)"])
    edges = measure.crossings(data["time"], data["v(fb)"], context.vdd / 2, "rise")
    if edges.size < 3:
        raise spice.SimulationError(f"fb rose {edges.size} times in {POWERUP_STOP * 1e9:.0f} ns")
    return edges[2]


def main():
    context = spice.Context.from_signoff()
    table = sweep(context)
    for band in range(16):
        print(f"band {band}: " + ", ".join(f"fine {fine} {freq / 1e9:.4f} GHz"
                                          for fine, freq in zip(FINES, table[band])))
    for name, value in figures(table).items():
        print(f"{name} = {value:.4f}")
    print(f"powerup_fb_ns = {powerup(context) * 1e9:.2f}")
    model.bench(context, table)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
