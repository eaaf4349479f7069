"""Bench bandswitch: the shortest output period across the worst band roll-over, on transistors."""

import argparse
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import dco, measure, signs, spice

HERE = spice.ROOT / "benches" / "bandswitch"
STAGE = HERE / "bandswitch_stage.sp"
TESTBENCH = HERE / "tb_roll_sequence.sv"
RTL = spice.ROOT / "rtl"
RTL_SOURCES = ("cel_common_pkg.sv", "cel_loop_filter.sv")
ANALOG = spice.ROOT / "circuits" / "cel_analog.sp"

BAND_BITS = 4
CODE_NETS = ([f"band{bit}" for bit in range(BAND_BITS)] + [f"fine{bit}" for bit in range(dco.FINE_BITS)]
             + ["dith"])
STATIC_NETS = ("kp0", "kp1", "n0", "n1", "n2", "n3", "n4", "gate_en", "rstb")
DIRECTIONS = ("down", "up")

REFERENCE = 250e6
N_MIN, N_MAX = 8, 16
CLOCK_TO_OUTPUT = 70e-12   # fb at the logic's clock pin to its output: flop and XOR of the kit's cells
BIT_SKEW = 30e-12          # band-to-fine skew budget of the routed logic (doc/notes/band_switch.md)
CODE_EDGE = 20e-12
# The bias starts from its running point (.ic on vbp), and the output period is settled to 0.02 %
# from its first period after pd falls.
SETTLE_BEFORE = 1e-9
SETTLE_AFTER = 2e-9        # the bank settles to 0.1 % within about 2 ns of a band change
BEFORE_PERIODS = 3.2       # output periods on the starting code before the run looks for the roll's edge
GATE_OPENING = 3           # output periods from pd falling to the first clk_out edge, 2.4 at ff
AFTER_PERIODS = 3.2        # output periods on the landing code after SETTLE_AFTER
# Every figure compares periods of one run, so trap's mean period error mostly cancels, but its scatter
# from edge to edge does not. At 53 steps a DCO period (ff, roll up from band 14) clk_out's periods
# scattered by 0.2 %, at 107 by 0.013 %, so the step is held to a hundredth of the faster period.
STEPS = 100
MAX_STEP = 3e-12          # 5 ps collapsed the time step at ff (band1_l, roll down from band 1)
SWEEP_STEPS = 50
SWEEP_PERIODS = 1
SWEEP_LEAD = 0.5e-9
SWEEP_FIRST = 1.2e9        # below band 0 at every corner, for a first run of one code
SWEEP_BELOW = 0.98         # a band's sweep expects this share of the band below's landing frequency
STEP_AGREEMENT = 0.5       # percent between the sweep's roll step and the transient's
SETTLED_SPREAD = 0.2       # percent between a settled window's longest and shortest period


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    return (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            + resource.getrusage(resource.RUSAGE_SELF).ru_utime)


# ROLL SEQUENCES FROM THE LOGIC

def gray_to_binary(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


@dataclass(frozen=True)
class Word:
    gray: int
    fine: int
    dith: int

    @property
    def band(self):
        return gray_to_binary(self.gray)

    def levels(self):
        levels = {f"band{bit}": (self.gray >> bit) & 1 for bit in range(BAND_BITS)}
        levels.update({f"fine{bit}": (self.fine >> bit) & 1 for bit in range(dco.FINE_BITS)})
        levels["dith"] = self.dith
        return levels


@dataclass(frozen=True)
class Change:
    edge: int        # index of the fb edge from the first closed edge
    kind: str        # "rise" or "fall"
    net: str
    level: int       # new level
    speeds: bool     # whether this change alone speeds the DCO


@dataclass(frozen=True)
class Roll:
    direction: str
    band: int        # band rolled from
    start: Word
    edges: tuple     # (kind, Word) after each fb edge

    @property
    def land(self):
        return self.edges[-1][1]

    def changes(self):
        """Every bit change, at the edge that makes it, with whether it alone speeds the DCO.

        fine and dith add drive as they rise. A band bit is a bit of the Gray code, so it speeds
        the DCO when flipping it alone gives a higher band.
        """
        result = []
        before = self.start
        for index, (kind, word) in enumerate(self.edges):
            old, new = before.levels(), word.levels()
            for net in CODE_NETS:
                if old[net] == new[net]:
                    continue
                if net.startswith("band"):
                    flipped = before.gray ^ (1 << int(net[4:]))
                    speeds = gray_to_binary(flipped) > before.band
                else:
                    speeds = new[net] > old[net]
                result.append(Change(index, kind, net, new[net], speeds))
            before = word
        return result


WORD_LINE = re.compile(r"word (down|up) (\d+) (-?\d+) (start|rise|fall) band (\d+) gray (\d+) fine (\d+)"
                       r" dith ([01])")


def read_sequences(text):
    """Rolls, shift and kp from the roll testbench's output.

    Returns (rolls, shift, kp), rolls keyed by (direction, band rolled from). Every roll must
    start on its band at a roll point, print its edges in order, alternating from a falling
    edge, and end one band over, with its last full cycle unchanged. Any other line that
    starts with "word", or a missing "finished", fails.
    """
    lines = [line.strip() for line in text.splitlines()]
    if "finished" not in lines:
        raise BenchError("the roll testbench did not finish")
    shift = kp = None
    found = {}
    for line in lines:
        if line.startswith("shift "):
            shift = int(line.split()[1]) if re.fullmatch(r"shift \d+", line) else None
        elif line.startswith("kp "):
            kp = int(line.split()[1]) if re.fullmatch(r"kp [0-3]", line) else None
        elif line.startswith("word"):
            match = WORD_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"unreadable line of the roll testbench: {line!r}")
            direction, band, index, kind = match.group(1), int(match.group(2)), int(match.group(3)), match.group(4)
            word = Word(int(match.group(6)), int(match.group(7)), int(match.group(8)))
            if gray_to_binary(word.gray) != int(match.group(5)):
                raise BenchError(f"band and Gray code disagree: {line!r}")
            found.setdefault((direction, band), []).append((index, kind, word))
    if shift is None or kp is None:
        raise BenchError("the roll testbench printed no readable shift or kp")
    rolls = {}
    for (direction, band), entries in found.items():
        if entries[0][:2] != (-1, "start") or len(entries) < 5:
            raise BenchError(f"roll {direction} from band {band}: no start word or too few edges")
        for position, (index, kind, _) in enumerate(entries[1:]):
            if index != position or kind != ("fall", "rise")[position % 2]:
                raise BenchError(f"roll {direction} from band {band}: edge {index} {kind} out of order")
        roll = Roll(direction, band, entries[0][2], tuple((kind, word) for _, kind, word in entries[1:]))
        step = -1 if direction == "down" else 1
        if roll.start.band != band or roll.land.band != band + step:
            raise BenchError(f"roll {direction} from band {band} ends in band {roll.land.band}")
        if any(word != roll.land for _, word in roll.edges[-2:]):
            raise BenchError(f"roll {direction} from band {band} has not settled in its last cycle")
        rolls[(direction, band)] = roll
    expected = {("down", band) for band in range(1, 16)} | {("up", band) for band in range(15)}
    if set(rolls) != expected:
        raise BenchError(f"the roll testbench printed {len(rolls)} rolls, expected {len(expected)}")
    return rolls, shift, kp


def logic_sequences(folder):
    """Run the roll testbench on the loop filter in Icarus and read its rolls."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_roll_sequence.vvp"
    files = [str(RTL / name) for name in RTL_SOURCES] + [str(TESTBENCH)]
    with spice.core():
        build = subprocess.run(["iverilog", "-g2012", f"-I{RTL}", "-s", "tb_roll_sequence", "-o", str(image)]
                               + files, capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError(f"the roll testbench did not build: {build.stderr[-2000:]}")
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (folder / "roll_sequence.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the roll testbench exited with {result.returncode}")
    return read_sequences(result.stdout)


# ROLL STEPS

def sweep_codes(rolls):
    """Fine codes to measure in each band: every roll's start and landing code."""
    codes = {band: set() for band in range(16)}
    for roll in rolls.values():
        for word in (roll.start, roll.land):
            if word.dith:
                raise BenchError(f"roll {roll.direction} from band {roll.band} holds the dither bit, which the"
                                 " sweep does not set")
            codes[word.band].add(word.fine)
    return {band: sorted(fines) for band, fines in codes.items()}


def sweep(context, rolls, kp):
    """Frequency of every roll's start and landing code, from one DCO run a band.

    Each band's run expects SWEEP_BELOW of the frequency that the roll down from it lands
    on in the band below, which lies within about 1 % of its own slowest code, so every run
    takes about the same steps a period at its slowest code. Band 0 expects the same share of
    its own slowest code, from a first run of that code alone.
    """
    codes = sweep_codes(rolls)

    def run(band, fines, expected, name):
        # measure_codes holds every run to dco.CODES_MAX_STEP (8 ps), below which a 16.7 ps step
        # of the first band 0 run had collapsed at the bias's pd_n node at ff
        measured = dco.measure_codes(context, band, fines, name, kp=kp, expected=expected,
                                     periods=SWEEP_PERIODS, steps=SWEEP_STEPS, lead=SWEEP_LEAD)
        return {(band, fine): float(freq) for fine, freq in zip(fines, measured)}

    head = run(0, codes[0][:1], SWEEP_FIRST, "sweep_b0_head")
    expected = SWEEP_BELOW * head[(0, codes[0][0])]
    freqs = {}
    for band in range(16):
        freqs.update(run(band, codes[band], expected, f"sweep_b{band}"))
        if band < 15:
            expected = SWEEP_BELOW * freqs[(band, rolls[("down", band + 1)].land.fine)]
    return freqs


def roll_steps(rolls, freqs):
    """Leftover step of every roll in percent, landing against start; positive lands faster."""
    return {key: (freqs[(roll.land.band, roll.land.fine)] / freqs[(roll.start.band, roll.start.fine)] - 1) * 100
            for key, roll in rolls.items()}


def worst_rolls(steps):
    """The band of each direction whose roll lands fastest against its start, and that step.

    A roll that lands fast adds its step to the overshoot of the bank's tail, and one that lands
    slow takes it off, so the most positive step is the worst one.
    """
    worst = {}
    for direction in DIRECTIONS:
        candidates = {band: step for (way, band), step in steps.items() if way == direction}
        if not candidates:
            raise BenchError(f"no roll {direction}")
        values = np.array(list(candidates.values()), dtype=float)
        if not np.all(np.isfinite(values)):
            raise BenchError(f"a roll step {direction} is not a number")
        band = max(candidates, key=lambda key: candidates[key])
        worst[direction] = (band, candidates[band])
    return worst


def divider_ratio(freq):
    """N that the loop would run at this DCO frequency."""
    return int(min(N_MAX, max(N_MIN, round(freq / REFERENCE))))


# DECK

# The operating point of cel_analog with the divider's ratio at 16 is not found at ff (source stepping
# fails), while at 8 source stepping finds it at every corner.
# Every run therefore takes its point at N_MIN and moves the ratio bits to N while pd holds the ring
# parked (pd falls from 50 ps).
RATIO_MOVE = (10e-12, 30e-12)


def ratio_source(net, start, level):
    """A ratio bit's source: its level at N_MIN for the operating point, then its level at N."""
    if start == level:
        return f"V{net} {net}_src 0 {{{level}*vdd}}\n"
    return (f"V{net} {net}_src 0 pwl(0 {{{start}*vdd}} {RATIO_MOVE[0]:.4e} {{{start}*vdd}}"
            f" {RATIO_MOVE[1]:.4e} {{{level}*vdd}})\n")


def code_sources(word, kp, n):
    """The logic's outputs at the starting word, each a source behind its stand-in in the stage."""
    if not N_MIN <= n <= N_MAX:
        raise BenchError(f"divider ratio {n} outside {N_MIN} to {N_MAX}")
    levels = word.levels()
    text = "".join(f"V{net} {net}_src 0 pwl(0 {{{levels[net]}*vdd}} 1 {{{levels[net]}*vdd}})\n"
                   for net in CODE_NETS)
    static = {"kp0": kp & 1, "kp1": (kp >> 1) & 1, "gate_en": 1, "rstb": 0}
    text += "".join(f"V{net} {net}_src 0 {{{static[net]}*vdd}}\n" for net in ("kp0", "kp1"))
    text += "".join(ratio_source(f"n{bit}", (N_MIN >> bit) & 1, (n >> bit) & 1) for bit in range(5))
    return text + "".join(f"V{net} {net}_src 0 {{{static[net]}*vdd}}\n" for net in ("gate_en", "rstb"))


STAGE_INSTANCE = ("Xstage VDD 0 VDDB pd " + " ".join(f"{net}_src" for net in CODE_NETS + list(STATIC_NETS))
                  + " fb_d clk_out bandswitch_stage\n")
PROBES = ["v(clk_out)", "v(fb_d)"] + [f"v(xstage.xa.{net})" for net in CODE_NETS]


def schedule(roll, skew):
    """Per fb edge from the first change to the last: its index, kind and changes with their delays.

    Every change that slows the DCO leaves skew later than every change that speeds it.
    """
    changes = roll.changes()
    if not changes:
        raise BenchError(f"roll {roll.direction} from band {roll.band} changes no bit")
    first, last = changes[0].edge, changes[-1].edge
    plan = []
    for edge in range(first, last + 1):
        kind = roll.edges[edge][0]
        plan.append((edge, kind, [(change, CLOCK_TO_OUTPUT + (0.0 if change.speeds else skew))
                                  for change in changes if change.edge == edge]))
    return plan


def control(roll, skew, arm, end_offset, max_step, data_file):
    """Control block: the run stops at each fb edge of the roll and moves the changing sources.

    Each edge is found at the logic's clock pin (fb_d) and the sources are moved to change
    their delay after it, so the later edges come from the ring as the first half has moved it.
    """
    text = (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            "let cel_half = vdd/2\nlet cel_high = vdd\n"
            f"stop when time > {arm:.6e}\n"
            f"tran 10p {arm + 100e-9:.6e} 0 {max_step:.4e}\n")
    start = roll.start.levels()
    points = {net: [("0", "$&cel_high" if start[net] else "0")] for net in CODE_NETS}
    count = {}
    for edge, kind, changes in schedule(roll, skew):
        before, after = ("<", ">") if kind == "rise" else (">", "<")
        text += (f"delete all\nstop when v(fb_d) {before} $&cel_half\nresume\n"
                 f"delete all\nstop when v(fb_d) {after} $&cel_half\nresume\n"
                 f"meas tran cel_edge{edge} when v(fb_d)=$&cel_half {kind}=last\n"
                 f"let cel_at{edge} = cel_edge{edge}\nprint cel_at{edge}\n")
        for change, delay in changes:
            index = count[change.net] = count.get(change.net, 0) + 1
            name = f"cel_{change.net}_{index}"
            text += (f"let {name}a = cel_edge{edge} + {delay:.4e}\n"
                     f"let {name}b = {name}a + {CODE_EDGE:.4e}\n")
            level = points[change.net][-1][1]
            points[change.net] += [(f"$&{name}a", level), (f"$&{name}b", "$&cel_high" if change.level else "0")]
            vector = " ".join(f"{at} {value}" for at, value in points[change.net])
            text += f"alter @v{change.net}[pwl] = [ {vector} ]\n"
        last = edge
    return text + (f"let cel_end = cel_edge{last} + {end_offset:.6e}\nprint cel_end\n"
                   "delete all\nstop when time > $&cel_end\nresume\n"
                   f"wrdata {data_file} {' '.join(PROBES)}\n"
                   "let cel_final_time = time[length(time)-1]\nprint cel_final_time\n.endc\n")


# gmin stepping fails on these points and takes some 35 CPU s to do so, and source stepping then finds
# them, so the decks skip gmin stepping, and a run whose operating point still fails is made again
# with ngspice's whole sequence.
QUICK_OPERATING_POINT = ".options gminsteps=0\n"
OPERATING_POINT_FAILED = ("operating point could not be simulated", "Transient op failed")


def deck(includes, roll, kp, n, skew, arm, end_offset, max_step, data_file, quick=True):
    return (f"band roll {roll.direction} from band {roll.band}, DCO, dividers and output stage\n"
            + includes + ".csparam vdd={vdd}\n" + (QUICK_OPERATING_POINT if quick else "")
            + "VDD VDD 0 {vdd}\nVDDB VDDB 0 {vdd}\nVpd pd 0 pwl(0 {vdd} 50p {vdd} 70p 0)\n"
            + code_sources(roll.start, kp, n)
            + STAGE_INSTANCE
            + control(roll, skew, arm, end_offset, max_step, data_file)
            + ".end\n")


def bench_includes(context):
    return (context.includes() + f".include {ANALOG}\n.include {STAGE}\n"
            f".include {context.folder / VBP_FILE}\n")


VBP_FILE = "vbp.ic"
HAND_ROLL = ("down", 9)
HAND_FREQ = 3.0e9     # band 9 near fine 15 at tt
HAND_INCLUDES = (".param wires=1\n.options klu abstol=1e-10 itl1=500 itl2=500 rshunt=1e9\n"
                 ".include header.spice\n.include cells.spice\n.include ../../circuits/cel_analog.sp\n"
                 ".include bandswitch_stage.sp\n.include vbp.ic\n")


def write_bias(context, vbp):
    """The bias's running point as an .ic line for the decks, in the run folder."""
    (context.folder / VBP_FILE).write_text(f".ic v(xstage.xa.vbp)={vbp:.6f}\n")


def timing(start, land, skew):
    """N, arm time, end after the last edge and maximum step of a run between two frequencies."""
    n = divider_ratio(start)
    arm = max(SETTLE_BEFORE, GATE_OPENING * 2 / start) + BEFORE_PERIODS * 2 / start
    end_offset = CLOCK_TO_OUTPUT + skew + SETTLE_AFTER + AFTER_PERIODS * 2 / land
    return n, arm, end_offset, min(MAX_STEP, 1 / (STEPS * max(start, land)))


def hand_deck(path, folder):
    """The deck of HAND_ROLL from the loop filter's present sequence, for a run by hand."""
    rolls, _, kp = logic_sequences(folder)
    roll = rolls[HAND_ROLL]
    n, arm, end_offset, max_step = timing(HAND_FREQ, HAND_FREQ, BIT_SKEW)
    text = deck(HAND_INCLUDES, roll, kp, n, BIT_SKEW, arm, end_offset, max_step, "bandswitch.txt")
    title, rest = text.split("\n", 1)
    Path(path).write_text(f"{title}\n* Written by python3 -m celbench.bandswitch --hand-deck from the loop filter's sequence.\n"
                          + rest)


# MEASUREMENT

def clock_edges(rises, falls):
    """Rising and falling edges as arrays, which must be finite, increasing and alternate."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    for name, edges in (("rising", rises), ("falling", falls)):
        if edges.ndim != 1 or edges.size < 3:
            raise ValueError(f"fewer than three {name} edges of clk_out")
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name} edges of clk_out are not finite and increasing")
    kinds = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])[np.argsort(np.concatenate([rises, falls]))]
    if np.any(np.diff(kinds) == 0):
        raise ValueError("rising and falling edges of clk_out do not alternate")
    return rises, falls


def settled_period(rises, falls, window):
    """Mean of the periods, rising to rising and falling to falling, that lie inside window."""
    values = []
    for edges in (rises, falls):
        inside = edges[(edges >= window[0]) & (edges <= window[1])]
        if inside.size < 3:
            raise ValueError(f"fewer than two periods of clk_out in {window[0] * 1e9:.3f} to"
                             f" {window[1] * 1e9:.3f} ns")
        values.append(np.diff(inside))
    values = np.concatenate(values)
    spread = (values.max() - values.min()) / values.mean() * 100
    if spread > SETTLED_SPREAD:
        raise ValueError(f"clk_out has not settled in {window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns:"
                         f" its periods spread by {spread:.2f} %")
    return float(values.mean())


def switch_figures(rises, falls, before, after):
    """Shortest clk_out period from the start of before to the end of after, as a share of the
    settled period at the higher of the two frequencies.

    before and after are (start, end) windows on the starting and the landing code. Every period
    counts, rising to rising and falling to falling.
    """
    rises, falls = clock_edges(rises, falls)
    if not before[0] < before[1] <= after[0] < after[1]:
        raise ValueError("the settled windows are not in order")
    settled_before = settled_period(rises, falls, before)
    settled_after = settled_period(rises, falls, after)
    starts, lengths = [], []
    for edges in (rises, falls):
        inside = edges[(edges >= before[0]) & (edges <= after[1])]
        starts.append(inside[:-1])
        lengths.append(np.diff(inside))
    starts, lengths = np.concatenate(starts), np.concatenate(lengths)
    shortest = int(np.argmin(lengths))
    higher = min(settled_before, settled_after)
    return {"settled_before": settled_before, "settled_after": settled_after, "higher": higher,
            "shortest": float(lengths[shortest]), "shortest_at": float(starts[shortest]),
            "min_period_pct": float(lengths[shortest] / higher * 100)}


# RUNS

AT = re.compile(r"^cel_at(\d+)\s*=\s*([-+0-9.eE]+)", re.M)
END = re.compile(r"^cel_end\s*=\s*([-+0-9.eE]+)", re.M)


@dataclass
class Switch:
    roll: Roll
    skew: float
    n: int
    figures: dict
    step_pct: float
    arrivals: list   # (change, arrival after its fb edge at cel_dco's input)


def operating_point_failed(folder):
    log = (Path(folder) / "switch.log").read_text(errors="replace")
    return any(sign in log for sign in OPERATING_POINT_FAILED)


def switch_run(context, roll, kp, freqs, skew, name):
    """One transient across the roll, with the changes timed on the run's own fb edges."""
    start, land = freqs[(roll.start.band, roll.start.fine)], freqs[(roll.land.band, roll.land.fine)]
    n, arm, end_offset, max_step = timing(start, land, skew)
    folder = context.folder / name
    arguments = (bench_includes(context), roll, kp, n, skew, arm, end_offset, max_step, "switch.txt")
    try:
        text = spice.run(deck(*arguments), folder, "switch", 0.0)
    except spice.SimulationError:
        if not operating_point_failed(folder):
            raise
        text = None
    if text is None:
        print(f"{name}: the quick operating point failed, so the run is made again with gmin stepping")
        text = spice.run(deck(*arguments, quick=False), folder, "switch", 0.0)

    plan = schedule(roll, skew)
    edges = {int(index): float(value) for index, value in AT.findall(text)}
    if sorted(edges) != [edge for edge, _, _ in plan]:
        raise BenchError(f"{name}: the run found fb edges {sorted(edges)}, expected"
                         f" {[edge for edge, _, _ in plan]}")
    times = [edges[edge] for edge, _, _ in plan]
    if times[0] < arm or np.any(np.diff(times) <= 0):
        raise BenchError(f"{name}: fb edges out of order or before {arm * 1e9:.2f} ns")
    found = END.search(text)
    if not found:
        raise BenchError(f"{name}: no end time in the log")
    end = float(found.group(1))
    data = measure.read_wrdata(folder / "switch.txt", PROBES)
    if data["time"][-1] < end - 1e-12:
        raise BenchError(f"{name}: stopped at {data['time'][-1]:.4e} s of {end:.4e} s")

    level = context.vdd / 2
    before = (SETTLE_BEFORE, times[0])
    after = (times[-1] + CLOCK_TO_OUTPUT + skew + SETTLE_AFTER, end)
    rises = measure.crossings(data["time"], data["v(clk_out)"], level, "rise")
    falls = measure.crossings(data["time"], data["v(clk_out)"], level, "fall")
    try:
        figures = switch_figures(rises, falls, before, after)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from error

    arrivals = []
    for edge, _, changes in plan:
        for change, _ in changes:
            crossed = measure.crossings(data["time"], data[f"v(xstage.xa.{change.net})"], level,
                                        "rise" if change.level else "fall")
            crossed = crossed[crossed > edges[edge]]
            if crossed.size == 0:
                raise BenchError(f"{name}: {change.net} never reached cel_dco")
            arrivals.append((change, float(crossed[0] - edges[edge])))
    step = (figures["settled_before"] / figures["settled_after"] - 1) * 100
    return Switch(roll, skew, n, figures, step, arrivals)


# REPORT

def word_text(word):
    return f"(band {word.band}, fine {word.fine}{', dith' if word.dith else ''})"


def report_switch(switch, sweep_step):
    roll, figures = switch.roll, switch.figures
    print(f"roll {roll.direction} from {word_text(roll.start)} to {word_text(roll.land)}, N = {switch.n},"
          f" slowing changes {switch.skew * 1e12:.0f} ps after the speeding ones:")
    for change, arrival in switch.arrivals:
        print(f"  {change.net} {'rises' if change.level else 'falls'} at fb edge {change.edge} ({change.kind}),"
              f" {'speeds' if change.speeds else 'slows'} the DCO, at cel_dco {arrival * 1e12:.1f} ps after the edge")
    print(f"  settled output period {figures['settled_before'] * 1e12:.2f} ps before, "
          f"{figures['settled_after'] * 1e12:.2f} ps after ({switch.step_pct:+.3f} %, the sweep {sweep_step:+.3f} %)")
    print(f"  shortest output period {figures['shortest'] * 1e12:.2f} ps from"
          f" {figures['shortest_at'] * 1e9:.3f} ns, {figures['min_period_pct']:.2f} % of the settled period"
          " at the higher frequency")


def main():
    parser = argparse.ArgumentParser(description="shortest output period across the worst band roll-over")
    parser.add_argument("--skew-ps", type=float, default=BIT_SKEW * 1e12,
                        help="slowing changes after the speeding ones (default: the skew budget)")
    parser.add_argument("--hand-deck", metavar="PATH", help="write the deck for a run by hand and stop")
    arguments = parser.parse_args()
    if arguments.hand_deck:
        hand_deck(arguments.hand_deck, spice.ROOT / "build" / "bandswitch_hand")
        return 0
    skew = arguments.skew_ps * 1e-12
    if not 0 <= skew < 1e-9:
        raise BenchError(f"a skew of {arguments.skew_ps} ps is not a skew")
    context = spice.Context.from_signoff()
    started, wall = cpu_seconds(), time.monotonic()
    rolls, shift, kp = logic_sequences(context.folder / "rtl")
    print(f"loop filter: SHIFT {shift}, kp {kp} in lock; roll down from (b, 15), roll up from (b, 240)")

    with spice.pool() as pool:
        bias = pool.submit(signs.bias_point, context)
        freqs = sweep(context, rolls, kp)
        steps = roll_steps(rolls, freqs)
        for band in range(16):
            down = f"{steps[('down', band)]:+.3f} %" if ("down", band) in steps else "-"
            up = f"{steps[('up', band)]:+.3f} %" if ("up", band) in steps else "-"
            print(f"band {band}: roll down {down}, roll up {up}")
        worst = worst_rolls(steps)
        write_bias(context, bias.result())
        jobs = {direction: pool.submit(switch_run, context, rolls[(direction, band)], kp, freqs, skew,
                                       f"switch_{direction}")
                for direction, (band, _) in worst.items()}
        switches = {direction: job.result() for direction, job in jobs.items()}

    for direction in DIRECTIONS:
        band, step = worst[direction]
        print(f"worst roll {direction}: from band {band}, {step:+.3f} %")
        report_switch(switches[direction], step)
        if abs(switches[direction].step_pct - step) > STEP_AGREEMENT:
            raise BenchError(f"roll {direction}: the transient's step is {switches[direction].step_pct:+.3f} %"
                             f" against {step:+.3f} % in the sweep")
    worst_switch = min(switches.values(), key=lambda switch: switch.figures["min_period_pct"])
    print(f"CPU s of the runs: sweep {spice.run_cpu(context.folder / 'dco'):.0f}, roll down"
          f" {spice.run_cpu(context.folder / 'switch_down'):.0f}, roll up {spice.run_cpu(context.folder / 'switch_up'):.0f}")
    for direction in DIRECTIONS:
        print(f"min_period_{direction}_pct = {switches[direction].figures['min_period_pct']:.3f}")
    print(f"worst_roll_step_pct = {max(step for _, step in worst.values()):.3f}")
    print(f"min_period_pct = {worst_switch.figures['min_period_pct']:.3f}")
    print(f"cpu_s = {cpu_seconds() - started:.0f}")
    print(f"wall_s = {time.monotonic() - wall:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, BenchError, ValueError) as error:
        print(f"bandswitch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
