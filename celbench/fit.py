"""The model's parameters from this corner's own transistor runs."""

import argparse
import math
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks, dco, measure, model, spice

SETTLE_BANDS = (1, 8, 14)    # lower band of each step
SETTLE_START = 1.4e-9        # the ring and bias settle from pd within about this
SETTLE_UP = 1.4e-9           # a step up settles within about this
SETTLE_FINE = 0.4e-9
SETTLE_DOWN = 2.0e-9         # the bank turns on with a longer tail than it turns off
SETTLE_EDGE = 50e-12           # 20 ps collapses the time step at band0_l at ff, through 1 kohm and 2 fF
SETTLE_SPAN = 0.8e-9         # settled span fitted before a switch and at the end of a hold,
SETTLE_SPAN_PERIODS = 2      # and at least this many periods of the lower band
SETTLE_STEP_MATCH = 0.15     # share by which a run's band step may differ from the sweep's
# A constant delay to clk_out moves no period, so the output divider's delay is not measured.
OUTDIV_DELAY_PS_DEFAULT = 0.0

BUFFER = dco.BUFFER
INPUT_BUFFER = dco.INPUT_BUFFER   # the detector's two input buffers in cel_analog
PFD_PERIOD = 1e-9
PFD_EDGE = 20e-12
MMD_CK = 4e9
MMD_N = 8
MMD_STOP = 8e-9
MMD_POWER_UP = 50e-12   # the supply ramps from 0, because the operating point fails at ss, 0.665 V, -40 C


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

@dataclass
class SettleTiming:
    span: float          # fitted before each switch and at the end of each hold
    up_at: float         # middle of the source edges
    fine_at: float
    down_at: float
    stop: float


def settle_timing(freq):
    """Times of band_deck for a lower band that runs near freq."""
    # Whole picoseconds, so that the stop time the deck prints is the one the run is held to.
    span = math.ceil(max(SETTLE_SPAN, SETTLE_SPAN_PERIODS / freq) * 1e12) / 1e12
    up_at = SETTLE_START + span
    fine_at = up_at + SETTLE_UP + span
    down_at = fine_at + SETTLE_FINE + span
    return SettleTiming(span, up_at, fine_at, down_at, down_at + SETTLE_DOWN + span)


def band_deck(context, band, data_file, timing):
    """cel_bias and cel_dco stepped from band to band + 1 at the fine code a roll up lands on,
    then back down at the fine code a roll down leaves from, with the band and fine lines
    driven through the kit buffers and the logic's output stand-in as in cel_analog, at the
    times of timing."""
    up_at, fine_at, down_at, stop = timing.up_at, timing.fine_at, timing.down_at, timing.stop
    edge = SETTLE_EDGE
    points = {}
    for bit in range(4):
        levels = [(dco.gray(band) >> bit) & 1, (dco.gray(band + 1) >> bit) & 1, (dco.gray(band) >> bit) & 1]
        points[f"band{bit}"] = [(0.0, levels[0]), (up_at - edge / 2, levels[0]), (up_at + edge / 2, levels[1]),
                                (down_at - edge / 2, levels[1]), (down_at + edge / 2, levels[2])]
    high, low = blocks.ROLL_HIGH - blocks.SHIFT, blocks.ROLL_LOW
    for bit in range(dco.FINE_BITS):
        before, after = (high >> bit) & 1, (low >> bit) & 1
        points[f"fine{bit}"] = [(0.0, before), (fine_at - edge / 2, before), (fine_at + edge / 2, after)]
    lines = []
    for net, pairs in points.items():
        wave = " ".join(f"{at:.4e} {{{level}*vdd}}" for at, level in pairs)
        lines += [f"V{net} {net}_source 0 pwl({wave})",
                  # 1 kohm and 2 fF stand for the logic's output; a source straight on the
                  # buffer's input collapses the time step at its edge
                  f"R{net} {net}_source {net}_l {{1k*res_scale}}", f"C{net} {net}_l 0 2f",
                  f"Xb_{net} 0 VDD {net}_l {net} {BUFFER}", f"Cw_{net} {net} 0 {{1f*wires*cap_scale}}"]
    held = "".join(line + "\n" for line in dco.code_sources(band, high).splitlines()
                   if not line.startswith(("Vband", "Vfine")))
    ring = [f"v(xdco.ring{stage})" for stage in range(5)]
    deck = ("DCO across a band step up and down\n"
            + context.includes()
            + "VDD VDD 0 {vdd}\nVpd pd 0 pwl(0 {vdd} 50p {vdd} 70p 0)\nVpd_bias pd_bias 0 0\n"
            + "\n".join(lines) + "\n" + held
            + "Xbias VDD 0 pd_bias vbp cel_bias\n"
            "Xdco VDD 0 vbp pd band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7"
            " dith kp0 kp1 pbb ck cel_dco\n"
            + dco.ck_load() + "Cvbp vbp 0 {1f*wires*cap_scale}\n"
            # a 4 ps step gave the fits of a 2 ps one within 3 ps in 60 % of the time, but collapsed at
            # band0_l's edge at ff (band 14, 60 nm kp feet and the ck equivalent), where 3 ps ran through
            + spice.control_block(f"tran 5p {stop:.6e} 0 3p", ring, data_file)
            + ".end\n")
    return deck


def settled_edges(first, stop, f0, f1, switch, delay, tau):
    """Rising edges of a clock that runs at f0 from an edge at first, and from switch + delay
    approaches f1 with the time constant tau."""
    start = switch + delay
    time = np.arange(first, stop, 0.25e-12)
    phase = settled_phase(time, first, f0, f1, start, tau)
    return np.interp(np.arange(1, int(phase[-1]) + 1), phase, time)


def settled_phase(time, first, f0, f1, start, tau):
    """Cycles of that clock since first; start and tau may be arrays that broadcast with time."""
    late = np.maximum(time - start, 0.0)
    return f0 * (np.minimum(time, start) - first) + f1 * late + (f0 - f1) * tau * (1 - np.exp(-late / tau))


@dataclass
class Settling:
    band: int             # band the change leaves
    direction: str
    delay_ps: float
    tau_ps: float
    scatter_ps: float     # spread of delay plus tau over the ring stages fitted alone
    step: float           # fractional frequency step

    @property
    def phase_ps(self):
        return self.delay_ps + self.tau_ps


def band_steps(context, band, freq):
    """The bank's settling up from band and back down from band + 1, from one run, each fitted
    to the five ring stages together; the scatter is the spread of delay plus tau over the
    stages fitted alone. The split between delay and time constant is looser than their sum,
    which sets the phase that a change leaves."""
    folder = context.folder / "fit_band"
    name = f"band{band}"
    timing = settle_timing(freq)
    spice.run(band_deck(context, band, f"{name}.txt", timing), folder, name, timing.stop)
    nodes = [f"v(xdco.ring{stage})" for stage in range(5)]
    data = measure.read_wrdata(folder / f"{name}.txt", nodes)
    stages = [measure.crossings(data["time"], data[node], context.vdd / 2, "rise") for node in nodes]
    span = timing.span
    spans = {"up": (timing.up_at, timing.up_at - span, timing.fine_at),
             "down": (timing.down_at, timing.down_at - span, timing.stop)}
    result = {}
    for direction, (switch, begin, end) in spans.items():
        records = [stage[(stage > begin) & (stage < end)] for stage in stages]
        before = pooled_frequency([record[record <= switch] for record in records])
        after = pooled_frequency([record[record > end - span] for record in records])
        delay, tau = settling_fit(records, switch, settle=begin, tail=span)
        alone = np.array([settling_fit(record, switch, settle=begin, tail=span, frequencies=(before, after))
                          for record in records])
        result[direction] = Settling(band if direction == "up" else band + 1, direction, delay * 1e12, tau * 1e12,
                                     np.ptp(alone.sum(axis=1)) * 1e12, after / before - 1)
    return result


SETTLE_GRID_PS = 2.5
SETTLE_PASSES = 3
SETTLE_DELAYS = np.arange(0, 800e-12, SETTLE_GRID_PS * 1e-12)
SETTLE_TAUS = np.arange(10e-12, 800e-12, SETTLE_GRID_PS * 1e-12)


def pooled_frequency(records):
    """Mean frequency over the whole periods of every record, or None under two periods."""
    periods = sum(max(record.size - 1, 0) for record in records)
    if periods < 2:
        return None
    return periods / sum(record[-1] - record[0] for record in records if record.size > 1)


def settling_fit(edges, switch, settle=0.8e-9, tail=0.8e-9, frequencies=None):
    """Delay and first-order time constant of the frequency after a switch, from clock edges.

    edges holds the rising edges of one clock, or a list of such records of clocks at one
    frequency (the stages of a ring), fitted together. The frequencies before (periods from
    settle to the switch) and after (the last tail seconds) are means over the records; delay
    and time constant are chosen on a grid so that each record's edges, counted from its last
    edge before the switch, lie nearest the settled_phase of that start in the rms.
    frequencies, a pair, stands in for the two means.
    """
    several = isinstance(edges, (list, tuple)) and len(edges) > 0 and np.ndim(edges[0]) == 1
    records = list(edges) if several else [edges]
    befores, afters, measured = [], [], []
    for record in records:
        record = np.asarray(record, dtype=float)
        if record.ndim != 1 or record.size < 4 or np.any(np.diff(record) <= 0) or not np.all(np.isfinite(record)):
            raise ValueError("need at least 4 increasing edges")
        before = record[(record > settle) & (record <= switch)]
        if before.size == 0:
            raise ValueError("too few edges before the switch")
        befores.append(before)
        afters.append(record[record > record[-1] - tail])
        measured.append(record[record > before[-1]])
    f0, f1 = frequencies or (pooled_frequency(befores), pooled_frequency(afters))
    if f0 is None or f1 is None:
        raise ValueError("too few edges before the switch or at the end")
    tail_mean = f1
    tail_span = (min(after[0] for after in afters), max(after[-1] for after in afters))
    delays, taus = np.meshgrid(SETTLE_DELAYS, SETTLE_TAUS, indexing="ij")
    for _ in range(1 if frequencies else SETTLE_PASSES):
        square = np.zeros(delays.shape)
        for before, later in zip(befores, measured):
            phase = settled_phase(later[None, None, :], before[-1], f0, f1, switch + delays[..., None],
                                  taus[..., None])
            square += np.sum((phase - np.arange(1, later.size + 1)) ** 2, axis=-1)
        best = np.unravel_index(np.argmin(square), square.shape)
        delay, tau = delays[best], taus[best]

        # A slow tail leaves the end mean short of the final frequency, so the final frequency
        # is taken back out of that mean at the fitted settling before the next pass.
        start = switch + delay
        owed = tau / (tail_span[1] - tail_span[0]) * (np.exp(-(tail_span[0] - start) / tau)
                                                       - np.exp(-(tail_span[1] - start) / tau))
        f1 = (tail_mean - f0 * owed) / (1 - owed)
    return float(delay), float(tau)


def bank_settling(fits):
    """The model's bank settling from the fits of band_steps.

    Delay plus time constant is what a change leaves in phase, and the fit holds it to within
    a few ps while the split between the two trades much more. When that sum differs between
    the fits by more than the largest scatter of one fit, every fit goes into a table by band
    and direction; otherwise the slowest fit serves for every change. The slowest fit is also
    the value for a direction the table leaves out.
    """
    fits = list(fits)
    if not fits:
        raise ValueError("no bank settling fits")
    scatter = max(max(entry.scatter_ps for entry in fits), 2 * SETTLE_GRID_PS)
    slowest = max(fits, key=lambda entry: entry.phase_ps)
    sums = [entry.phase_ps for entry in fits]
    spread = max(sums) - min(sums)
    scalars = {"band_delay_ps": slowest.delay_ps, "band_tau_ps": slowest.tau_ps}
    fitted = ", ".join(f"{entry.direction} from band {entry.band} {entry.delay_ps:.1f} + {entry.tau_ps:.1f} ps"
                       for entry in fits)
    if spread > scatter:
        scalars[model.SETTLE_KEY] = tuple((entry.direction, entry.band, round(entry.delay_ps, 2), round(entry.tau_ps, 2))
                                          for entry in sorted(fits, key=lambda entry: (entry.direction, entry.band)))
        reason = (f"bank settling by band and direction: delay plus tau spans {spread:.1f} ps over the fits,"
                  f" more than the largest scatter of one fit ({scatter:.1f} ps)")
    else:
        reason = (f"bank settling of the slowest fit ({slowest.direction} from band {slowest.band}) for every"
                  f" change: delay plus tau spans {spread:.1f} ps over the fits, within the largest scatter of"
                  f" one fit ({scatter:.1f} ps)")
    scalars[model.SETTLE_NOTE] = (reason, f"fits (delay + tau): {fitted}")
    return scalars


def measure_band_tau(context, table):
    """The bank's settling up and down at a low, a middle and a high band, for the model.

    Each run's frequency step must match the sweep's table at the same codes, which catches a
    deck that switched the wrong lines.
    """
    return bank_settling([entry for band in SETTLE_BANDS
                          for entry in band_pair(context, band, table[band], table[band + 1])])


def band_pair(context, band, lower, upper):
    """The settling fits up from band and back down, checked against the sweep's rows of band
    and band + 1, each (fine codes, frequencies)."""
    high, low = blocks.ROLL_HIGH - blocks.SHIFT, blocks.ROLL_LOW
    steps = band_steps(context, band, np.interp(high, *lower))
    expected = {"up": np.interp(high, *upper) / np.interp(high, *lower) - 1,
                "down": np.interp(low, *lower) / np.interp(low, *upper) - 1}
    for direction, entry in steps.items():
        if abs(entry.step / expected[direction] - 1) > SETTLE_STEP_MATCH:
            raise spice.SimulationError(
                f"band settling run at band {band}: {direction} step {entry.step * 100:+.2f} % against"
                f" {expected[direction] * 100:+.2f} % in the sweep")
    return list(steps.values())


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
                  + f"Xb_ref_in 0 VDD ref_in ref {INPUT_BUFFER}\n"
                  + f"Xb_ref 0 VDD ref ref_d {BUFFER}\n"
                  + f"Xb_fb_mmd 0 VDD fb_mmd fb {INPUT_BUFFER}\n"
                  + f"Xb_fb 0 VDD fb fb_d {BUFFER}\n"
                  + f"Xb_rstb 0 VDD rstb_l rstb {BUFFER}\n"
                  + f"Xb_pbb 0 VDD pbb pbb_d {BUFFER}\n"
                  + f"Xb_slip_r 0 VDD slip_r_t slip_r_d {BUFFER}\n"
                  + f"Xb_slip_f 0 VDD slip_f_t slip_f_d {BUFFER}\n"
                  + "Xpfd VDD 0 ref fb rstb pbb slip_r_t slip_f_t cel_pfd\n"
                  # cel_dco's kp drivers on pbb
                  + "Cpbb_kp pbb 0 6f\n"
                  + "Cw_ref_in ref_in 0 {1f*wires*cap_scale}\nCw_fb_mmd fb_mmd 0 {1f*wires*cap_scale}\n"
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


def measure_pfd(context, fine=True):
    """Delay, offset and clear time of cel_pfd, and the reference buffer's delay.

    Without fine, the offset is the coarse sweep's, to 2 ps steps.
    """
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
    if not fine:
        result["pfd_offset_ps"] = coarse_flip * 1e12
        return result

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
            + f"VDD VDD 0 pwl(0 0 {MMD_POWER_UP:.4e} {{vdd}})\n"
            + f"Vck ck_src 0 pulse(0 {{vdd}} 0.1n 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})\n"
            + "Rck ck_src ck_in {50*res_scale}\n"
            + f"Xb_ck 0 VDD ck_in ck {BUFFER}\n"
            + n_sources
            + "Xmmd VDD 0 ck n0 n1 n2 n3 n4 fb_mmd cel_mmd\n"
            + f"Xb_fb_mmd 0 VDD fb_mmd fb {INPUT_BUFFER}\n"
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
    """fit() with its runs side by side in pool."""
    return FitRuns(context, pool).params(sweep)


class FitRuns:
    """The fit's runs in pool, started beside the sweep: the detector and the divider at once,
    and each bank settling pair as soon as the sweep holds both of its bands."""

    def __init__(self, context, pool):
        self.context, self.pool = context, pool
        self.pfd = pool.submit(measure_pfd, context)
        self.mmd = pool.submit(measure_mmd, context)
        self.rows, self.pairs = {}, {}
        self.lock = threading.Lock()

    def band_done(self, band, fines, freqs):
        """Take one band's row of the sweep (fine codes and frequencies) as its run ends."""
        with self.lock:
            self.rows[band] = (np.array(fines, float), np.array(freqs, float))
            for low in SETTLE_BANDS:
                if low not in self.pairs and low in self.rows and low + 1 in self.rows:
                    self.pairs[low] = self.pool.submit(band_pair, self.context, low, self.rows[low],
                                                       self.rows[low + 1])

    def params(self, sweep):
        """fit()'s parameters from these runs and the whole sweep; a pair that no band_done
        started goes now."""
        params = sweep_params(self.context, sweep)
        with self.lock:
            for low in SETTLE_BANDS:
                if low not in self.pairs:
                    self.pairs[low] = self.pool.submit(band_pair, self.context, low, params.table[low],
                                                       params.table[low + 1])
        params.scalars.update(bank_settling([entry for low in SETTLE_BANDS for entry in self.pairs[low].result()]))
        params.scalars.update(self.pfd.result())
        params.scalars.update(self.mmd.result())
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
