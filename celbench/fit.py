"""The model's parameters from this corner's own transistor runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import blocks, dco, measure, model, spice

BAND_SWITCH_AT = 1.5e-9
BAND_STOP = 4.5e-9
# A constant delay to clk_out moves no period, so the output divider's delay is not measured.
OUTDIV_DELAY_PS_DEFAULT = 0.0

BUFFER = "BUFx2_ASAP7_75t_L"
PFD_PERIOD = 1e-9
PFD_EDGE = 20e-12
MMD_CK = 4e9
MMD_N = 8
MMD_STOP = 8e-9


# DCO TABLE

def dco_points(sweep):
    """Per band, fine codes and frequencies from a sweep: the dict that blocks.sweep returns,
    a (fines, array) pair, or a dict of band to (fine, freq) pairs."""
    if isinstance(sweep, dict) and "freq_hz" in sweep:
        sweep = (sweep["fines"], sweep["freq_hz"])
    if isinstance(sweep, dict):
        table = {}
        for band, pairs in sweep.items():
            pairs = sorted(pairs)
            table[int(band)] = (np.array([p[0] for p in pairs], float), np.array([p[1] for p in pairs], float))
    elif isinstance(sweep, tuple):
        fines, array = sweep
        array = np.asarray(array, dtype=float)
        if array.shape != (16, len(fines)):
            raise ValueError(f"sweep table of shape {array.shape}, expected 16 by {len(fines)}")
        table = {band: (np.array(fines, float), array[band]) for band in range(16)}
    else:
        raise ValueError(f"a sweep of type {type(sweep).__name__}")
    if sorted(table) != list(range(16)):
        raise ValueError("the sweep does not hold all 16 bands")
    for band, (codes, freqs) in table.items():
        if codes.size < 2 or np.any(np.diff(codes) <= 0) or np.any(np.diff(freqs) <= 0):
            raise ValueError(f"band {band} is not increasing in fine")
    return table


# BANK SETTLING

def band_deck(context, band, fine, data_file):
    """cel_bias and cel_dco stepping from band to band + 1 through the kit buffers that drive
    the band lines in cel_analog; fine and the other inputs are held."""
    vdd = "{vdd}"
    before, after = dco.gray(band), dco.gray(band + 1)
    lines = []
    for bit in range(4):
        low, high = (before >> bit) & 1, (after >> bit) & 1
        if low == high:
            lines.append(f"Vband{bit} band{bit}_l 0 {{{low}*vdd}}")
        else:
            start, end = (vdd, 0) if low else (0, vdd)
            lines.append(f"Vband{bit} band{bit}_l 0 pwl(0 {start} {BAND_SWITCH_AT:.4e} {start}"
                         f" {BAND_SWITCH_AT + 20e-12:.4e} {end})")
        lines.append(f"Xb_band{bit} 0 VDD band{bit}_l band{bit} {BUFFER}")
        lines.append(f"Cw_band{bit} band{bit} 0 {{1f*wires*cap_scale}}")
    held = "".join(line for line in dco.code_sources(band, fine).splitlines(keepends=True)
                   if not line.startswith("Vband"))
    return ("DCO across a band step\n"
            + context.includes()
            + "VDD VDD 0 {vdd}\nVpd pd 0 pwl(0 {vdd} 50p {vdd} 70p 0)\nVpd_bias pd_bias 0 0\n"
            + "\n".join(lines) + "\n" + held
            + "Xbias VDD 0 pd_bias vbp cel_bias\n"
            "Xdco VDD 0 vbp pd band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7"
            " dith kp0 kp1 pbb ck cel_dco\n"
            "Cck ck 0 {3f + 1f*wires*cap_scale}\nCvbp vbp 0 {1f*wires*cap_scale}\n"
            + spice.control_block(f"tran 5p {BAND_STOP:.4e} 0 2p", ["v(ck)"], data_file)
            + ".end\n")


def settled_edges(first, stop, f0, f1, switch, delay, tau):
    """Rising edges of a clock that runs at f0 from an edge at first, and from switch + delay
    approaches f1 with the time constant tau."""
    start = switch + delay
    time = np.arange(first, stop, 0.25e-12)
    late = np.maximum(time - start, 0.0)
    phase = f0 * (np.minimum(time, start) - first) + f1 * late + (f0 - f1) * tau * (1 - np.exp(-late / tau))
    return np.interp(np.arange(1, int(phase[-1]) + 1), phase, time)


def settling_fit(edges, switch, settle=0.8e-9, tail=0.8e-9):
    """Delay and first-order time constant of the frequency after a switch, from clock edges.

    The frequencies before (periods from settle to the switch) and after (the last tail
    seconds) are means; delay and time constant are chosen on a grid so that the edges of
    settled_edges, started from the last edge before the switch, lie nearest the measured
    ones in the rms.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or np.any(np.diff(edges) <= 0) or not np.all(np.isfinite(edges)):
        raise ValueError("need at least 8 increasing edges")
    before = edges[(edges > settle) & (edges <= switch)]
    after = edges[edges > edges[-1] - tail]
    if before.size < 3 or after.size < 3:
        raise ValueError("too few edges before the switch or at the end")
    f0 = (before.size - 1) / (before[-1] - before[0])
    f1 = (after.size - 1) / (after[-1] - after[0])
    measured = edges[edges > before[-1]]
    best = None
    for delay in np.arange(0, 600e-12, 5e-12):
        for tau in np.arange(10e-12, 600e-12, 5e-12):
            predicted = settled_edges(before[-1], edges[-1] + 1e-9, f0, f1, switch, delay, tau)
            if predicted.size < measured.size:
                continue
            error = np.sqrt(np.mean((predicted[:measured.size] - measured) ** 2))
            if best is None or error < best[0]:
                best = (error, delay, tau)
    if best is None:
        raise ValueError("no settling fits the edges")
    return best[1], best[2]


def measure_band_tau(context, table, target=16 * 250e6):
    """Delay and time constant of the bank's settling at the band that holds target, one band
    up at fine 128, from the middle of the band line's source edge."""
    band = min(range(15), key=lambda b: abs(np.interp(128, *table[b]) - target))
    folder = context.folder / "fit_band"
    spice.run(band_deck(context, band, 128, "band.txt"), folder, "band", BAND_STOP)
    data = measure.read_wrdata(folder / "band.txt", ["v(ck)"])
    edges = measure.crossings(data["time"], data["v(ck)"], context.vdd / 2, "rise")
    delay, tau = settling_fit(edges, BAND_SWITCH_AT + 10e-12)
    return {"band_delay_ps": delay * 1e12, "band_tau_ps": tau * 1e12}


# DETECTOR

def pfd_deck(context, skews, data_file):
    """cel_pfd with its input buffers and the loads of cel_analog.

    Both inputs come through 50 ohm and the kit buffer that cel_analog puts before each of
    them; the fb source stands for cel_mmd's output stage. Cycle k puts the fb source skews[k]
    after the reference source.
    """
    vdd = "{vdd}"
    ref_points, fb_points = ["0 0"], ["0 0"]
    for k, skew in enumerate(skews):
        start = (k + 1) * PFD_PERIOD
        for points, at in ((ref_points, start), (fb_points, start + skew)):
            points += [f"{at:.6e} 0", f"{at + PFD_EDGE:.6e} {vdd}", f"{at + PFD_PERIOD / 2:.6e} {vdd}",
                       f"{at + PFD_PERIOD / 2 + PFD_EDGE:.6e} 0"]
    stop = (len(skews) + 1) * PFD_PERIOD
    return stop, ("detector delay and offset\n"
                  + context.includes()
                  + "VDD VDD 0 {vdd}\n"
                  + f"Vref ref_src 0 pwl({' '.join(ref_points)})\nRref ref_src ref_in {{50*res_scale}}\n"
                  + f"Vfb fb_src 0 pwl({' '.join(fb_points)})\nRfb fb_src fb_mmd {{50*res_scale}}\n"
                  + "Vrstb rstb_l 0 pwl(0 0 0.5n 0 0.52n {vdd})\n"
                  + f"Xb_ref_in 0 VDD ref_in ref {BUFFER}\n"
                  + f"Xb_ref 0 VDD ref ref_d {BUFFER}\n"
                  + f"Xb_fb_mmd 0 VDD fb_mmd fb {BUFFER}\n"
                  + f"Xb_fb 0 VDD fb fb_d {BUFFER}\n"
                  + f"Xb_rstb 0 VDD rstb_l rstb {BUFFER}\n"
                  + f"Xb_pbb 0 VDD pbb pbb_d {BUFFER}\n"
                  + f"Xb_slip_r 0 VDD slip_r_t slip_r_d {BUFFER}\n"
                  + f"Xb_slip_f 0 VDD slip_f_t slip_f_d {BUFFER}\n"
                  + "Xpfd VDD 0 ref fb rstb pbb slip_r_t slip_f_t cel_pfd\n"
                  # cel_dco's kp drivers on pbb
                  + "Cpbb_kp pbb 0 6f\n"
                  + "Cw_fb_mmd fb_mmd 0 {1f*wires*cap_scale}\n"
                  + "Cw_ref ref 0 {1f*wires*cap_scale}\nCw_fb fb 0 {1f*wires*cap_scale}\nCw_pbb pbb 0 {1f*wires*cap_scale}\n"
                  + "Cw_slip_r slip_r_t 0 {1f*wires*cap_scale}\nCw_slip_f slip_f_t 0 {1f*wires*cap_scale}\n"
                  + "Cw_rstb rstb 0 {1f*wires*cap_scale}\n"
                  # a kit flip-flop pin and a wire on each net into the logic; an unloaded buffer
                  # output rings at ff and collapses the time step
                  + "".join(f"Cin_{net} {net} 0 {{1f*wires*cap_scale + 0.6f}}\n"
                            for net in ("ref_d", "fb_d", "pbb_d", "slip_r_d", "slip_f_d"))
                  # a 5 ps step still collapses at ff at a reference edge, as in the loop decks
                  + spice.control_block(f"tran 5p {stop:.4e} 0 3p",
                                        ["v(ref_in)", "v(ref)", "v(fb)", "v(pbb)", "v(xpfd.ref_set)"],
                                        data_file)
                  + ".end\n")


def decisions(data, vdd, count):
    """Per cycle: ref and fb edges at cel_pfd, the decision and its time, the latches' clear."""
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    ref_in = measure.crossings(time, data["v(ref_in)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    if ref.size != count or fb.size != count or ref_in.size != count:
        raise spice.SimulationError(f"detector run: {ref.size} ref and {fb.size} fb edges of {count}")
    later = np.maximum(ref, fb)
    level = measure.sample_logic(time, data["v(pbb)"], np.minimum(later + 0.4 * PFD_PERIOD, time[-1]), vdd / 2)
    cleared = measure.crossings(time, data["v(xpfd.ref_set)"], vdd / 2, "fall")
    pbb_edges = np.sort(np.concatenate([measure.crossings(time, data["v(pbb)"], vdd / 2, "rise"),
                                        measure.crossings(time, data["v(pbb)"], vdd / 2, "fall")]))
    return {"ref": ref, "ref_in": ref_in, "fb": fb, "later": later, "decision": level.astype(int),
            "cleared": cleared, "pbb_edges": pbb_edges}


def flip_point(skew, decision):
    """Skew at which the decision turns from fb led (0) to ref led (1), midway between the
    largest skew that gave 0 and the smallest that gave 1; they must not overlap."""
    skew = np.asarray(skew, dtype=float)
    decision = np.asarray(decision)
    if skew.shape != decision.shape or skew.size < 2:
        raise ValueError("one decision a skew needed")
    zero, one = skew[decision == 0], skew[decision == 1]
    if zero.size == 0 or one.size == 0:
        raise ValueError("the skews do not bracket the decision point")
    if zero.max() > one.min():
        raise ValueError(f"decisions overlap between {one.min():.3g} and {zero.max():.3g}")
    return (zero.max() + one.min()) / 2


def decision_delay(later, pbb_edges, decision):
    """Mean time from the later input edge to the pbb edge, over cycles whose decision changed."""
    later = np.asarray(later, dtype=float)
    decision = np.asarray(decision)
    changed = np.flatnonzero(np.diff(decision) != 0) + 1
    if changed.size == 0:
        raise ValueError("no decision changed")
    delays = []
    for index in changed:
        after = pbb_edges[pbb_edges > later[index]]
        if after.size == 0:
            raise ValueError("a changed decision with no pbb edge")
        delays.append(after[0] - later[index])
    return float(np.mean(delays))


def measure_pfd(context):
    """Delay, offset and clear time of cel_pfd, and the reference buffer's delay."""
    folder = context.folder / "fit_pfd"
    vdd = context.vdd
    result = {}

    # coarse: alternate large skews for the delay, then a sweep through the decision point
    coarse = [20e-12, -20e-12, 15e-12, -15e-12] + [k * 2e-12 for k in range(-6, 7)]
    for name, skews in (("coarse", coarse),):
        stop, deck = pfd_deck(context, skews, "pfd.txt")
        spice.run(deck, folder / name, "pfd", stop)
        data = measure.read_wrdata(folder / name / "pfd.txt",
                                   ["v(ref_in)", "v(ref)", "v(fb)", "v(pbb)", "v(xpfd.ref_set)"])
        cycles = decisions(data, vdd, len(skews))
    skew = cycles["fb"] - cycles["ref"]
    result["pfd_delay_ps"] = decision_delay(cycles["later"][:4], cycles["pbb_edges"], cycles["decision"][:4]) * 1e12
    coarse_flip = flip_point(skew[4:], cycles["decision"][4:])
    result["ref_buffer_ps"] = float(np.mean(cycles["ref"] - cycles["ref_in"]) * 1e12)
    cleared = [cycles["cleared"][cycles["cleared"] > later][0] - later for later in cycles["later"][:4]]
    result["pfd_clear_ps"] = float(np.mean(cleared) * 1e12)

    # fine: quarter-picosecond steps around the coarse point, source skew offset by the
    # difference between the source skew and the skew at the detector
    bias = float(np.mean(skew - np.array(coarse)))
    fine = [coarse_flip - bias + k * 0.25e-12 for k in range(-6, 7)]
    stop, deck = pfd_deck(context, [20e-12, -20e-12] + fine, "pfd.txt")
    spice.run(deck, folder / "fine", "pfd", stop)
    data = measure.read_wrdata(folder / "fine" / "pfd.txt",
                               ["v(ref_in)", "v(ref)", "v(fb)", "v(pbb)", "v(xpfd.ref_set)"])
    cycles = decisions(data, vdd, len(fine) + 2)
    skew = cycles["fb"] - cycles["ref"]
    result["pfd_offset_ps"] = flip_point(skew[2:], cycles["decision"][2:]) * 1e12
    return result


# DIVIDER

def measure_mmd(context):
    """ck to fb delay of cel_mmd and the buffer behind it at N = 8, ck from a kit buffer with
    cel_outdiv beside cel_mmd, and fb loaded as in cel_analog, where fb is the detector's input."""
    folder = context.folder / "fit_mmd"
    period = 1 / MMD_CK
    n_sources = "".join(f"Vn{bit} n{bit} 0 {{{(MMD_N >> bit) & 1}*vdd}}\n" for bit in range(5))
    deck = ("divider delay\n"
            + context.includes()
            + "VDD VDD 0 {vdd}\n"
            + f"Vck ck_src 0 pulse(0 {{vdd}} 0.1n 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})\n"
            + "Rck ck_src ck_in {50*res_scale}\n"
            + f"Xb_ck 0 VDD ck_in ck {BUFFER}\n"
            + n_sources
            + "Xmmd VDD 0 ck n0 n1 n2 n3 n4 fb_mmd cel_mmd\n"
            + f"Xb_fb_mmd 0 VDD fb_mmd fb {BUFFER}\n"
            + "Vrstb rstb 0 0\nVref ref 0 0\n"
            + "Xpfd VDD 0 ref fb rstb pbb slip_r_t slip_f_t cel_pfd\n"
            + f"Xb_fb 0 VDD fb fb_d {BUFFER}\n"
            + "Vpd pd 0 0\nVgate_en gate_en 0 {vdd}\nXoutdiv VDD 0 ck pd gate_en clk_out cel_outdiv\n"
            + "Cload clk_out 0 {50f + 1f*wires*cap_scale}\n"
            + "Cw_ck ck 0 {1f*wires*cap_scale}\nCw_fb_mmd fb_mmd 0 {1f*wires*cap_scale}\nCw_fb fb 0 {1f*wires*cap_scale}\n"
            + "Cin_fb fb_d 0 {1f*wires*cap_scale + 0.6f}\n"
            + spice.control_block(f"tran 5p {MMD_STOP:.4e} 0 3p", ["v(ck)", "v(fb)"], "mmd.txt")
            + ".end\n")
    spice.run(deck, folder, "mmd", MMD_STOP)
    data = measure.read_wrdata(folder / "mmd.txt", ["v(ck)", "v(fb)"])
    return {"mmd_delay_ps": divider_delay(data["time"], data["v(ck)"], data["v(fb)"], context.vdd,
                                          MMD_N, 3e-9) * 1e12}


def divider_delay(time, ck, fb, vdd, n, settle):
    """Mean delay from the ck rising edge to the fb rising edge it starts, after settle; fb
    periods must hold n ck periods."""
    ck_edges = measure.crossings(time, ck, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > settle]
    if fb_edges.size < 2:
        raise spice.SimulationError(f"divider run: {fb_edges.size} fb edges after {settle * 1e9:.1f} ns")
    delays = []
    for edge in fb_edges:
        before = ck_edges[ck_edges < edge]
        if before.size == 0:
            raise spice.SimulationError("an fb edge with no ck edge before it")
        delays.append(edge - before[-1])
    errors = measure.count_errors(ck_edges, fb_edges, n)
    if errors:
        raise spice.SimulationError(f"{errors} of {fb_edges.size - 1} fb periods do not hold {n} ck periods")
    return float(np.mean(delays))


# WHOLE FIT

def fit(context, sweep=None):
    """Parameters of the model at this corner; sweep is the blocks bench's own DCO sweep."""
    sweep = sweep if sweep is not None else blocks.sweep(context)
    params = sweep_params(context, sweep)
    params.scalars.update(measure_band_tau(context, params.table))
    params.scalars.update(measure_pfd(context))
    params.scalars.update(measure_mmd(context))
    return params


def fit_side_by_side(context, sweep, pool):
    """fit() with its three measurements side by side in pool."""
    params = sweep_params(context, sweep)
    jobs = [pool.submit(measure_band_tau, context, params.table), pool.submit(measure_pfd, context),
            pool.submit(measure_mmd, context)]
    for job in jobs:
        params.scalars.update(job.result())
    return params


def sweep_params(context, sweep):
    """The parameters that come from the sweep alone: the DCO table and the kp weight."""
    # kp moves f by a few hundredths of a percent, so its weight comes from the sweep's long
    # windows rather than from a run of its own
    table = dco_points(sweep)
    if not isinstance(sweep, dict) or not sweep.get("kp_weight", 0) > 0:
        raise ValueError("the sweep gives no kp weight")
    scalars = {"kp_weight": float(sweep["kp_weight"]),
               "outdiv_delay_ps": OUTDIV_DELAY_PS_DEFAULT}
    return model.Params(context.corner, table, scalars)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model at one corner from transistor runs.")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", help="with --header and --netlist, a run outside signoff")
    parser.add_argument("--header", help="corner header as signoff writes it ($SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells as signoff writes them ($SIGNOFF_NETLIST), kit buffer included")
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "fit"))
    arguments = parser.parse_args(argv)
    if arguments.corner:
        if not (arguments.header and arguments.netlist):
            raise ValueError("--corner needs --header and --netlist")
        folder = Path(arguments.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        context = spice.Context(arguments.corner, folder, Path(arguments.header).resolve(),
                                Path(arguments.netlist).resolve(),
                                spice.corner_table()[arguments.corner]["vdd"])
        command = (f"python3 -m celbench.fit --out {arguments.out} --corner {arguments.corner}"
                   " --header HEADER --netlist NETLIST (header and cells as signoff writes them for"
                   " bench blocks)")
    else:
        context = spice.Context.from_signoff()
        command = f"python3 -m celbench.fit --out {arguments.out} (run by signoff at {context.corner})"
    started = model.cpu_seconds()
    params = fit(context)
    model.write_params(Path(arguments.out), params, command)
    print(f"wrote {arguments.out}")
    print(f"cpu_s = {model.cpu_seconds() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        sys.exit(1)
