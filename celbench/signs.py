"""Bench signs: every fine, dith and kp bit and pbb stepped once on cel_analog, each against the way it must move the DCO."""

import argparse
import itertools
import re
import resource
import sys
import time
from dataclasses import dataclass

import numpy as np

from . import dco, measure, spice

BAND = 8
BASE_FINE = 128
N = 8
REF_PERIOD = 1e-9  # faster than fb at N = 8 below an 8 GHz DCO, so every decision is ref led
REF_START = 1.0e-9
RSTB_RISE = 0.5e-9
SLOWEST = 2.4e9  # band 8 at fine 127 runs at 2.52 GHz at ss, 3.11 GHz at tt and 3.56 GHz at ff
FASTEST = 3.6e9
STEPS = 80  # time steps a DCO period at FASTEST
SMALL_PERIODS = N  # whole fb cycles, because cel_mmd loads ck differently from one DCO period to the next
LARGE_PERIODS = 2
CODE_EDGE = 50e-12
CODE_GUARD = 100e-12
FIRST_GUARD = 3.0e-9  # the first ref-led decision, and the ring's start from the preset bias
DECKS = 4  # decks run side by side, each its own share of the windows

# DCO weights from the blocks bench (fine LSB 0.049 to 0.056 % of f over the corners, kp 0.42 LSB at tt).
# A step passes between a quarter and four times its nominal size, so corners and the bend of the fine
# curve leave it inside while a reversed, dead or misrouted bit falls outside.
LSB_PCT = 0.05
KP_UNIT_LSB = 0.42
LOW_RATIO = 0.25
HIGH_RATIO = 4.0

LOGIC_NETS = ([f"band{bit}" for bit in range(4)] + [f"fine{bit}" for bit in range(8)]
              + ["dith", "kp0", "kp1"] + [f"n{bit}" for bit in range(5)] + ["gate_en", "rstb"])
OUTPUTS = ("ref_d", "fb_d", "pbb_d", "slip_r_t_d", "slip_f_t_d")


@dataclass(frozen=True)
class Window:
    name: str
    fine: int
    dith: int
    kp: int
    detector: bool     # detector running, so pbb is high; held in reset by rstb, so pbb is low
    expected: float    # step from the previous window in fine LSBs
    periods: int


def plan():
    """The windows in run order. Each one changes one input of the window before it.

    A window on either side of a step under four LSBs holds SMALL_PERIODS, and every other
    window LARGE_PERIODS.
    """
    steps = [("base", BASE_FINE, 0, 0, True, 0.0)]
    fine = BASE_FINE
    for bit in range(8):
        fine ^= 1 << bit
        rising = (fine >> bit) & 1
        steps.append((f"fine{bit} {'up' if rising else 'down'}", fine, 0, 0, True,
                      (1 if rising else -1) * 2.0 ** bit))
    steps += [("dith up", fine, 1, 0, True, 1.0),
              ("kp0 up with pbb high", fine, 1, 1, True, KP_UNIT_LSB),
              ("kp1 up with pbb high", fine, 1, 3, True, 2 * KP_UNIT_LSB),
              ("pbb down with kp 3, detector reset", fine, 1, 3, False, -3 * KP_UNIT_LSB)]
    small = [index > 0 and abs(step[5]) < 4 for index, step in enumerate(steps)] + [False]
    return [Window(*step, SMALL_PERIODS if small[index] or small[index + 1] else LARGE_PERIODS)
            for index, step in enumerate(steps)]


def window_bounds(windows, slowest=SLOWEST, start=REF_START):
    """Start of every window and the end of the last, and the guard at the head of each.

    A window holds its periods plus one at the slowest frequency after its guard, which lets
    a code settle.
    """
    guards, holds = [], []
    for index, window in enumerate(windows):
        if index == 0:
            guard = FIRST_GUARD
        else:
            guard = CODE_GUARD + 1 / slowest
        guards.append(guard)
        holds.append(round((guard + (window.periods + 1) / slowest) * 1e11) / 1e11)
    return start + np.concatenate([[0.0], np.cumsum(holds)]), np.array(guards)


def split(windows, decks=DECKS, slowest=SLOWEST):
    """Cut the windows into decks with the shortest longest run.

    Each deck starts with the last window of the deck before it, so every step is measured
    within one deck, against a window that settled from the deck's start. Returns the
    (first, last) index of each deck's windows, both included; ties go to the earliest cuts.
    """
    count = len(windows)
    if count < 2 or decks < 1:
        raise ValueError(f"{count} windows in {decks} decks: a deck needs a step")
    decks = min(decks, count - 1)
    best = None
    for cuts in itertools.combinations(range(1, count - 1), decks - 1):
        edges = (0,) + cuts + (count - 1,)
        spans = list(zip(edges[:-1], edges[1:]))
        longest = max(window_bounds(windows[first:last + 1], slowest)[0][-1] for first, last in spans)
        if best is None or longest < best[0] - 1e-15:
            best = (longest, spans)
    return best[1]


# MEASUREMENT

def window_frequency(edges, bounds, guards, periods):
    """Mean frequency over exactly periods[k] periods from the first rising edge after the guard of window k.

    Window k runs from bounds[k] to bounds[k + 1].
    """
    edges = np.asarray(edges, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if edges.ndim != 1 or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be a strictly increasing 1-D array")
    if bounds.size != len(guards) + 1 or len(periods) != len(guards) or np.any(np.diff(bounds) <= 0):
        raise ValueError("one guard and one period count a window, and rising bounds")
    freqs = np.empty(len(guards))
    for index, (guard, count) in enumerate(zip(guards, periods)):
        inside = edges[(edges > bounds[index] + guard) & (edges < bounds[index + 1])]
        if inside.size < count + 1:
            raise ValueError(f"window {index}: {inside.size} edges, need {count + 1}")
        freqs[index] = count / (inside[count] - inside[0])
    return freqs


def judge(windows, freqs):
    """Each step's size in percent of f, its ratio to nominal and a verdict.

    Returns (name, expected LSBs, step in percent, ratio, verdict), one a window after the
    first; the verdict is "ok", "against the code", "too small" or "too large".
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size != len(windows) or freqs.size < 2:
        raise ValueError("one frequency a window, at least two windows")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("frequencies must be finite and positive")
    results = []
    for index in range(1, len(windows)):
        window = windows[index]
        if window.expected == 0:
            raise ValueError(f"{window.name}: a step of no size cannot be judged")
        step = (freqs[index] / freqs[index - 1] - 1) * 100
        ratio = step / (window.expected * LSB_PCT)
        if ratio < 0:
            verdict = "against the code"
        elif ratio < LOW_RATIO:
            verdict = "too small"
        elif ratio > HIGH_RATIO:
            verdict = "too large"
        else:
            verdict = "ok"
        results.append((window.name, window.expected, step, ratio, verdict))
    return results


def held_levels(time, value, level, bounds, guards):
    """Lowest and highest logic level of a waveform over the measured part of every window."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    levels = []
    for index, guard in enumerate(guards):
        inside = (time > bounds[index] + guard) & (time < bounds[index + 1])
        if not np.any(inside):
            raise ValueError(f"window {index}: no samples")
        high = value[inside] >= level
        levels.append((int(high.min()), int(high.max())))
    return levels


# DECK

def cpu_seconds():
    return (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            + resource.getrusage(resource.RUSAGE_SELF).ru_utime)


def logic_sources(windows, bounds):
    """Every logic output through 1 kohm and 2 fF, which stand for the logic's own driver and wire."""
    codes = {f"band{bit}": [(dco.gray(BAND) >> bit) & 1] for bit in range(4)}
    codes.update({f"n{bit}": [(N >> bit) & 1] for bit in range(5)})
    codes["gate_en"] = [0]
    for bit in range(8):
        codes[f"fine{bit}"] = [(window.fine >> bit) & 1 for window in windows]
    codes["dith"] = [window.dith for window in windows]
    codes["kp0"] = [window.kp & 1 for window in windows]
    codes["kp1"] = [(window.kp >> 1) & 1 for window in windows]
    text = ""
    for net in LOGIC_NETS:
        if net == "rstb":
            levels = [0] + [int(window.detector) for window in windows]
            text += dco.window_source("rstb_src", levels, np.concatenate([[0.0, RSTB_RISE], bounds[1:-1]]),
                                      CODE_EDGE)
        else:
            levels = codes[net]
            levels = levels + [levels[-1]] * (len(windows) - len(levels))
            text += dco.window_source(f"{net}_src", levels, bounds, CODE_EDGE)
        text += f"R{net} {net}_src {net}_l {{1k*res_scale}}\nC{net} {net}_l 0 2f\n"
    return text


def reference_source():
    """The reference through 50 ohm from REF_START to the end of the run."""
    return (f"Vref ref_src 0 pulse(0 {{vdd}} {REF_START:.4e} 20p 20p {REF_PERIOD / 2 - 20e-12:.4e}"
            f" {REF_PERIOD:.4e})\nRref ref_src ref_in {{50*res_scale}}\n")


VBP = re.compile(r"^v\(vbp\)\s*=\s*([-+0-9.eE]+)", re.M)


def bias_point(context):
    """vbp of cel_bias running, from an operating point of the bias alone.

    cel_analog parks the bias with the ring for its own operating point, and the bias then
    takes some 10 ns to charge the header's gate. The run starts vbp here instead, so the
    ring runs within 0.005 % of its settled frequency about 4 ns after pd falls.
    """
    deck = ("cel_bias running\n" + context.includes()
            + "VDD VDD 0 {vdd}\nVpd pd 0 0\nXbias VDD 0 pd vbp cel_bias\n"
            ".control\nop\nprint v(vbp)\nlet cel_final_time = 0\nprint cel_final_time\n.endc\n.end\n")
    text = spice.run(deck, context.folder / "bias", "bias", 0.0)
    found = VBP.search(text)
    if not found:
        raise spice.SimulationError("the bias operating point printed no vbp")
    vbp = float(found.group(1))
    if not 0 < vbp < context.vdd:
        raise spice.SimulationError(f"vbp {vbp} V lies outside the supply")
    return vbp


def deck(context, windows, bounds, vbp):
    probes = ["v(xa.ck)", "v(pbb_d)"]
    return ("cel_analog with each control bit stepped once\n"
            + context.includes()
            + f".include {spice.ROOT / 'circuits' / 'cel_analog.sp'}\n"
            + f".ic v(xa.vbp)={vbp:.6f}\n"
            + "VDD VDD 0 {vdd}\nVDDB VDDB 0 {vdd}\nVpd pd 0 pwl(0 {vdd} 50p {vdd} 70p 0)\n"
            + logic_sources(windows, bounds)
            + reference_source()
            # a kit flip-flop pin and its wire on each output into the logic, 50 fF on the tile clock
            + "".join(f"Cin_{net} {net} 0 {{1f*wires*cap_scale + 0.6f}}\n" for net in OUTPUTS)
            + "Cload clk_out 0 50f\n"
            + "XA VDD 0 VDDB pd ref_in band0_l band1_l band2_l band3_l fine0_l fine1_l fine2_l fine3_l"
            " fine4_l fine5_l fine6_l fine7_l dith_l kp0_l kp1_l n0_l n1_l n2_l n3_l n4_l gate_en_l"
            " rstb_l ref_d fb_d pbb_d slip_r_t_d slip_f_t_d clk_out cel_analog\n"
            + spice.control_block(f"tran 10p {bounds[-1]:.6e} 0 {1 / (FASTEST * STEPS):.4e}",
                                  probes, "signs.txt")
            + ".end\n")


def run(context, windows=None, vbp=None, folder=None):
    """One deck of the windows (all of the plan by default); returns windows, frequencies and pbb."""
    windows = plan() if windows is None else windows
    vbp = bias_point(context) if vbp is None else vbp
    folder = context.folder / "signs" if folder is None else folder
    bounds, guards = window_bounds(windows)
    spice.run(deck(context, windows, bounds, vbp), folder, "signs", bounds[-1])
    data = measure.read_wrdata(folder / "signs.txt", ["v(xa.ck)", "v(pbb_d)"])
    level = context.vdd / 2
    edges = measure.crossings(data["time"], data["v(xa.ck)"], level, "rise")
    freqs = window_frequency(edges, bounds, guards, [window.periods for window in windows])
    pbb = held_levels(data["time"], data["v(pbb_d)"], level, bounds, guards)
    return windows, freqs, pbb


def run_side_by_side(context, decks=DECKS):
    """The plan cut by split() into decks that run side by side from one bias point."""
    windows = plan()
    vbp = bias_point(context)
    with spice.pool() as pool:
        jobs = [pool.submit(run, context, windows[first:last + 1], vbp,
                            context.folder / "signs" / f"deck{index + 1}")
                for index, (first, last) in enumerate(split(windows, decks))]
        return [job.result() for job in jobs]


def print_windows(windows, freqs, pbb):
    for window, freq, (low, high) in zip(windows, freqs, pbb):
        print(f"window {window.name}: fine {window.fine}, dith {window.dith}, kp {window.kp},"
              f" pbb {low if low == high else 'changing'}, {freq / 1e9:.5f} GHz")


def unheld_pbb(windows, pbb):
    """Print every window whose pbb was not held at its level; returns how many."""
    failed = 0
    for window, (low, high) in zip(windows, pbb):
        if (low, high) != ((1, 1) if window.detector else (0, 0)):
            print(f"step {window.name}: pbb was not held {'high' if window.detector else 'low'},"
                  " so the step cannot be judged")
            failed += 1
    return failed


def print_steps(windows, freqs):
    """Print every step after the first window; returns how many failed."""
    failed = 0
    for name, expected, step, ratio, verdict in judge(windows, freqs):
        print(f"step {name}: expected {expected:+.2f} LSB, measured {step:+.4f} %,"
              f" {ratio:.2f} of nominal: {verdict}")
        if verdict != "ok":
            failed += 1
            if verdict == "against the code":
                print(f"signs: {name} moved the DCO against the code")
    return failed


def report(windows, freqs, pbb):
    """Print every window and step; returns the number of failed steps."""
    print_windows(windows, freqs, pbb)
    failed = unheld_pbb(windows, pbb)
    return failed + print_steps(windows, freqs)


def report_decks(decks):
    """report() over decks of (windows, freqs, pbb) in plan order; a window shared by two
    decks is printed and checked in both."""
    for index, (windows, freqs, pbb) in enumerate(decks):
        print(f"deck {index + 1} of {len(decks)}: {windows[0].name} to {windows[-1].name}")
        print_windows(windows, freqs, pbb)
    failed = sum(unheld_pbb(windows, pbb) for windows, _, pbb in decks)
    return failed + sum(print_steps(windows, freqs) for windows, freqs, _ in decks)


def proportional_plan():
    """The kp and pbb steps of the plan, after the window they step from."""
    windows = plan()
    first = next(index for index, window in enumerate(windows) if window.kp)
    return windows[first - 1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="each control bit of cel_analog stepped once on transistors")
    parser.add_argument("--proportional", action="store_true",
                        help="only the kp and pbb steps, in one deck")
    arguments = parser.parse_args(argv)
    context = spice.Context.from_signoff()
    started, wall = cpu_seconds(), time.monotonic()
    if arguments.proportional:
        decks = [run(context, proportional_plan(), folder=context.folder / "signs" / "proportional")]
    else:
        decks = run_side_by_side(context)
    failed = report_decks(decks)
    steps = sum(len(windows) - 1 for windows, _, _ in decks)
    print(f"sign_failures = {failed}")
    print(f"cpu_s = {cpu_seconds() - started:.0f}")
    print(f"wall_s = {time.monotonic() - wall:.0f}")
    if failed:
        print(f"signs: {failed} of {steps} steps failed")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"signs bench failed: {error}", file=sys.stderr)
        sys.exit(1)
