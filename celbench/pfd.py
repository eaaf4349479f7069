"""Bench pfd: cel_pfd's decision point over the mismatch seeds, its decision time, signs, lone edges and slips."""

import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice

STAGE = spice.ROOT / "benches" / "pfd" / "pfd_stage.sp"
BUFFER = "BUFx2_ASAP7_75t_L"
INPUT_BUFFER = "BUFx6f_ASAP7_75t_L"
SEEDS = range(1, 21)
# instance in the stage and the subcircuit whose devices carry a seed's mismatch
MISMATCHED = (("Xpfd", "cel_pfd"), ("Xb_ref_in", INPUT_BUFFER), ("Xb_fb_mmd", INPUT_BUFFER))

SHORT = 0.33e-9        # cycle of a small skew or a lone edge
LONG = 0.7e-9          # cycle of a skew of LONG_SKEW or more
LONG_SKEW = 100e-12
LEAD = 0.1e-9          # a cycle's window opens this long before its first source edge, or more
EDGE = 20e-12
POWER_UP = 50e-12      # the supply ramps from 0, because the operating point with the latches powered fails at some seeds
RSTB_RISE = 0.2e-9
START_HIGH = 0.3e-9    # both inputs high through the reset release
FIRST = 0.6e-9
SIGN_SKEWS = (3e-12, 10e-12, 100e-12, 200e-12)
LADDER = (1.5e-12, 3e-12, 10e-12)   # a seed's first run, both ways
RESOLUTION = 0.1e-12
POINTS = 3             # skews a later run places inside each threshold's bracket
MAX_ROUNDS = 6
SETTING = 2e-12        # beyond a bracket, where a cycle sets the decision before a ladder
SAMPLE = 0.15e-9       # after the later edge, where the decision is read
# Steps of 5 ps and more end in a time step collapse at the detector's clear at some seeds, at tt too
MAX_STEP = "3p"

PROBES = ("ref_in", "fb_mmd", "ref", "fb", "pbb", "slip_r_t", "slip_f_t",
          "xpfd.clear_b", "xpfd.ref_set", "xpfd.fb_set")


def cpu_seconds():
    return (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            + resource.getrusage(resource.RUSAGE_SELF).ru_utime)


# MISMATCH COPIES

def read_netlist(path):
    """Text of a netlist with its .include lines followed, relative to the including file."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.append(read_netlist(path.parent / words[1].strip("\"'")))
        else:
            lines.append(line)
    return "\n".join(lines)


def subckt(text, name):
    """Lines of .subckt name to its .ends, with continuation lines joined to the line above."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    start = None
    for index, line in enumerate(joined):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            if start is not None:
                raise ValueError(f"subcircuit {name} is defined twice")
            start = index
    if start is None:
        raise ValueError(f"no subcircuit {name}")
    for index in range(start + 1, len(joined)):
        if joined[index].split()[:1] and joined[index].split()[0].lower() == ".ends":
            return joined[start:index + 1]
        if joined[index].split()[:1] and joined[index].split()[0].lower() == ".subckt":
            break
    raise ValueError(f"subcircuit {name} has no .ends")


def finfets(block):
    """Indices of the FinFET instance lines (N) of a subcircuit's lines."""
    return [index for index, line in enumerate(block) if line[:1] in ("N", "n")]


def mismatched(block, new_name, shifts):
    """A copy of a subcircuit under new_name with delvtrand on each FinFET, in file order."""
    devices = finfets(block)
    if len(shifts) != len(devices):
        raise ValueError(f"{len(shifts)} shifts for {len(devices)} FinFETs")
    if any("delvtrand" in block[index].lower() for index in devices):
        raise ValueError("the subcircuit already sets delvtrand")
    lines = list(block)
    words = lines[0].split()
    lines[0] = " ".join([words[0], new_name] + words[2:])
    for index, shift in zip(devices, shifts):
        # ahead of any inline comment, which the kit's cells carry as $x=... $y=...
        found = re.search(r"\s\$", lines[index])
        cut = found.start() if found else len(lines[index])
        lines[index] = f"{lines[index][:cut]} delvtrand={shift:.6e}{lines[index][cut:]}"
    lines[-1] = f".ends {new_name}"
    return lines


def seed_shifts(seed, count, sigma):
    """count threshold shifts drawn with numpy's generator seeded by seed."""
    if sigma <= 0 or sigma > 0.1:
        raise ValueError(f"vt_sigma {sigma} V is not a threshold sigma")
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def seed_cells(netlist_text, seed, sigma):
    """cel_pfd and the two input buffers of one seed, each its own subcircuit, and the stage
    that uses them, as deck text. The draws go to cel_pfd, then the reference buffer, then
    the fb buffer, each in file order. Seed 0 is the circuit without mismatch."""
    blocks = [subckt(netlist_text, cell) for _, cell in MISMATCHED]
    counts = [len(finfets(block)) for block in blocks]
    draws = seed_shifts(seed, sum(counts), sigma) if seed else np.zeros(sum(counts))
    shifts = np.split(draws, np.cumsum(counts)[:-1])
    names = {instance: f"{cell}_s{seed}" if instance == "Xpfd" else f"{cell}_{instance[3:]}_s{seed}"
             for instance, cell in MISMATCHED}
    text = []
    for (instance, _), block, draw in zip(MISMATCHED, blocks, shifts):
        text += mismatched(block, names[instance], draw)
    text += stage(STAGE.read_text(), f"pfd_stage_s{seed}", names)
    return "\n".join(text) + "\n"


def stage(text, new_name, names, name="pfd_stage"):
    """The stage subcircuit name under new_name, with the instances in names taking their new cells."""
    lines = subckt(text, name)
    words = lines[0].split()
    lines[0] = " ".join([words[0], new_name] + words[2:])
    lines[-1] = f".ends {new_name}"
    found = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in names:
            lines[index] = " ".join(words[:-1] + [names[words[0]]])
            found.add(words[0])
    if found != set(names):
        raise ValueError(f"the stage has no instance {', '.join(sorted(set(names) - found))}")
    return lines


# STIMULUS

@dataclass(frozen=True)
class Cycle:
    kind: str        # "pair", "fb" or "ref": which inputs have an edge
    skew: float      # fb source after the reference source, for a pair
    role: str = ""   # for a lone edge: "lone" sets its latch, "slip" repeats it, "end" is the other input

    @property
    def long(self):
        return abs(self.skew) >= LONG_SKEW

    @property
    def period(self):
        return LONG if self.long else SHORT

    @property
    def lead(self):
        return max(LEAD, 0.5 * LEAD - self.skew)


def starts(cycles):
    """Reference source edge of every cycle, and the end of the last."""
    return FIRST + np.concatenate([[0.0], np.cumsum([cycle.period for cycle in cycles])])


def windows(cycles):
    """Start of every cycle's window and the end of the last."""
    edges = starts(cycles)
    return np.append(edges[:-1] - [cycle.lead for cycle in cycles], edges[-1])


def check_round():
    """Pairs from fb leading by 200 ps to lagging by 200 ps, then two lone fb edges (the second a
    slip) and the reference edge that ends them, then the same with the inputs swapped."""
    rising = sorted([-skew for skew in SIGN_SKEWS] + [0.0] + list(SIGN_SKEWS))
    return ([Cycle("pair", skew) for skew in rising]
            + [Cycle("fb", 0.0, "lone"), Cycle("fb", 0.0, "slip"), Cycle("ref", 0.0, "end")]
            + [Cycle("ref", 0.0, "lone"), Cycle("ref", 0.0, "slip"), Cycle("fb", 0.0, "end")])


def first_round():
    """A seed's first run: the LADDER skews rising from fb leading, then falling from fb lagging,
    so each threshold is bracketed after the decision it follows."""
    rising = sorted([-skew for skew in LADDER] + [0.0] + list(LADDER))
    return [Cycle("pair", skew) for skew in rising + rising[-2::-1]]


def ladder(low, high, points=POINTS):
    """points skews evenly inside (low, high), rising."""
    return [low + (high - low) * (k + 1) / (points + 1) for k in range(points)]


def bracket_round(after_fb, after_ref, bias=0.0):
    """Pairs for the next round from the two thresholds' brackets, (low, high) each.

    The threshold after an fb-led decision is approached from below, so every skew of its ladder
    follows an fb-led decision until the first that turns; the one after a ref-led decision is
    approached from above. Each ladder starts behind a cycle SETTING beyond its bracket, which
    sets the decision it needs. A bracket already RESOLUTION wide gets no ladder. The brackets are
    in skews at the buffers' inputs, which lie bias after the sources' skews.
    """
    cycles = []
    low, high = after_fb[0] - bias, after_fb[1] - bias
    if high - low > RESOLUTION:
        cycles += [Cycle("pair", low - SETTING)] + [Cycle("pair", skew) for skew in ladder(low, high)]
    low, high = after_ref[0] - bias, after_ref[1] - bias
    if high - low > RESOLUTION:
        cycles += [Cycle("pair", high + SETTING)] + [Cycle("pair", skew) for skew in reversed(ladder(low, high))]
    return cycles


def sources(cycles):
    """PWL reference and fb sources: both rise after the supply and stay high through the reset
    release, then each cycle's edges follow, high for half its period."""
    rise = [(0.0, 0), (POWER_UP, 0), (POWER_UP + EDGE, 1), (START_HIGH, 1), (START_HIGH + EDGE, 0)]
    points = {"ref": list(rise), "fb": list(rise)}
    for cycle, start in zip(cycles, starts(cycles)):
        edges = {"ref": start, "fb": start + cycle.skew}
        for net in ("ref", "fb"):
            if cycle.kind in ("pair", net):
                at = edges[net]
                high = cycle.period / 2
                points[net] += [(at, 0), (at + EDGE, 1), (at + high, 1), (at + high + EDGE, 0)]
    text = ""
    for net, pairs in points.items():
        times = [at for at, _ in pairs]
        if np.any(np.diff(times) <= 0):
            raise ValueError(f"{net} source edges overlap")
        text += (f"V{net} {net}_src 0 pwl(" + " ".join(f"{at:.6e} {{{level}*vdd}}" for at, level in pairs)
                 + ")\n")
    return text


def stop_time(cycles):
    return float(starts(cycles)[-1])


def deck(context, cells, seed, cycles, data_file):
    stop = stop_time(cycles)
    return ("cel_pfd with its input buffers and next stages\n"
            + context.includes()
            + cells
            + f"VDD VDD 0 pwl(0 0 {POWER_UP:.4e} {{vdd}})\n"
            + sources(cycles)
            + f"Vrstb rstb_l 0 pwl(0 0 {RSTB_RISE:.4e} 0 {RSTB_RISE + EDGE:.4e} {{vdd}})\n"
            + f"Xstage VDD 0 ref_src fb_src rstb_l pfd_stage_s{seed}\n"
            + spice.control_block(f"tran 10p {stop:.6e} 0 {MAX_STEP}",
                                  [f"v(xstage.{probe})" for probe in PROBES], data_file)
            + ".end\n")


# MEASUREMENT

def one_edge(edges, low, high, what):
    inside = edges[(edges >= low) & (edges < high)]
    if inside.size != 1:
        raise ValueError(f"{what}: {inside.size} edges in its window")
    return float(inside[0])


def no_edge(edges, low, high, what):
    if np.any((edges >= low) & (edges < high)):
        raise ValueError(f"{what}: an edge where none was driven")


def cycle_results(data, cycles, vdd):
    """Per cycle: skew at the buffer inputs (fb_mmd minus ref_in) for a pair, the later edge at
    the detector, the decision (pbb, 1 when ref led) and the one before it, the decision time
    (later edge to the clear, None without one), whether the detector is ready (clear_b high) at
    the window's end, slip toggles, and which latches rose.

    A cycle without its driven edges, or with one that was not driven, fails.
    """
    time = data["time"]
    level = vdd / 2
    rises = {net: measure.crossings(time, data[f"v(xstage.{net})"], level, "rise")
             for net in ("ref_in", "fb_mmd", "ref", "fb", "xpfd.ref_set", "xpfd.fb_set")}
    clears = measure.crossings(time, data["v(xstage.xpfd.clear_b)"], level, "fall")
    toggles = {net: np.sort(np.concatenate([measure.crossings(time, data[f"v(xstage.{net})"], level, edge)
                                            for edge in ("rise", "fall")]))
               for net in ("slip_r_t", "slip_f_t")}
    results = []
    bounds = windows(cycles)
    for k, cycle in enumerate(cycles):
        low, high = bounds[k], bounds[k + 1]
        name = f"cycle {k} ({cycle.kind})"
        at = {}
        for source, detector in (("ref_in", "ref"), ("fb_mmd", "fb")):
            driven = cycle.kind in ("pair", detector)
            for net in (source, detector):
                if driven:
                    at[net] = one_edge(rises[net], low, high, f"{name} {net}")
                else:
                    no_edge(rises[net], low, high, f"{name} {net}")
        later = max(at.get("ref", -1.0), at.get("fb", -1.0))
        sample = later + SAMPLE
        if sample > min(high, time[-1]):
            raise ValueError(f"{name}: its decision falls after its window")
        decisions = measure.sample_logic(time, data["v(xstage.pbb)"], [low, sample], level).astype(int)
        result = {"kind": cycle.kind, "later": later, "before": int(decisions[0]), "decision": int(decisions[1]),
                  "toggles_r": int(np.count_nonzero((toggles["slip_r_t"] >= low) & (toggles["slip_r_t"] < high))),
                  "toggles_f": int(np.count_nonzero((toggles["slip_f_t"] >= low) & (toggles["slip_f_t"] < high))),
                  "ref_set": bool(np.any((rises["xpfd.ref_set"] >= low) & (rises["xpfd.ref_set"] < high))),
                  "fb_set": bool(np.any((rises["xpfd.fb_set"] >= low) & (rises["xpfd.fb_set"] < high)))}
        after = clears[(clears >= low) & (clears < high)]
        result["decision_time"] = float(after[0] - later) if after.size else None
        result["ready"] = bool(measure.sample_logic(time, data["v(xstage.xpfd.clear_b)"],
                                                    [min(high, time[-1])], level)[0])
        if cycle.kind == "pair":
            result["skew"] = at["fb_mmd"] - at["ref_in"]
        results.append(result)
    return results


def reset_release_sets(data, vdd):
    """Whether either latch was set as rstb rose or rose between then and the first cycle's window;
    both inputs are high as rstb rises, so neither may."""
    time = data["time"]
    for net in ("ref_set", "fb_set"):
        wave = data[f"v(xstage.xpfd.{net})"]
        rises = measure.crossings(time, wave, vdd / 2, "rise")
        if measure.sample_logic(time, wave, [RSTB_RISE], vdd / 2)[0]:
            return True
        if np.any((rises > RSTB_RISE) & (rises < FIRST - max(SIGN_SKEWS) - 0.5 * LEAD)):
            return True
    return False


def brackets(observations, fallback=max(SIGN_SKEWS)):
    """Brackets (low, high) of the decision's two thresholds, one after an fb-led decision (0)
    and one after a ref-led decision (1), from (skew, decision before, decision) of each pair.

    A pair that decides fb led lies below the threshold that its decision before selects, and one
    that decides ref led lies above it. A threshold with no pair on one side is bracketed by the
    fallback skew there. A pair that lies on the wrong side of another fails, because then no
    threshold describes the decisions.
    """
    result = {}
    for before in (0, 1):
        below = [skew for skew, previous, decision in observations if previous == before and decision == 0]
        above = [skew for skew, previous, decision in observations if previous == before and decision == 1]
        low = max(below) if below else -fallback
        high = min(above) if above else fallback
        if low >= high:
            raise ValueError(f"after a {'ref' if before else 'fb'}-led decision, fb led at {low * 1e12:+.3f} ps"
                             f" and ref led at {high * 1e12:+.3f} ps")
        result[before] = (low, high)
    return result


def decision_point(bracket):
    """Offset (the mean of the two thresholds' midpoints) and the largest bracket width."""
    middles = [(low + high) / 2 for low, high in bracket.values()]
    return float(np.mean(middles)), max(high - low for low, high in bracket.values())


def worst(offsets):
    """The seed whose offset is largest in magnitude, and that magnitude; offsets is seed to s."""
    if not offsets:
        raise ValueError("no offsets")
    values = np.array(list(offsets.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("an offset is not a number")
    seed = max(offsets, key=lambda key: abs(offsets[key]))
    return seed, abs(float(offsets[seed]))


def judge(results, cycles, run=""):
    """Failures of one run: decisions against the sign of a skew of 3 ps or more, lone edges that
    did not set their latch or decide their way, slip toggles that are missing or come where no
    slip was, and clears that came where none may or did not come."""
    failures = []
    for k, (cycle, result) in enumerate(zip(cycles, results)):
        name = f"{run}cycle {k}"
        if cycle.kind == "pair":
            if abs(cycle.skew) >= min(SIGN_SKEWS) and result["decision"] != int(cycle.skew > 0):
                failures.append(f"{name}: fb {'lagging' if cycle.skew > 0 else 'leading'} by"
                                f" {abs(cycle.skew) * 1e12:.0f} ps decided {'ref' if result['decision'] else 'fb'} led")
            if result["toggles_r"] or result["toggles_f"]:
                failures.append(f"{name}: a slip toggle moved at a skew of {cycle.skew * 1e12:+.2f} ps")
            continue
        own, other = ("toggles_f", "toggles_r") if cycle.kind == "fb" else ("toggles_r", "toggles_f")
        if cycle.role in ("lone", "end") and not result[f"{cycle.kind}_set"]:
            failures.append(f"{name}: a {cycle.role} {cycle.kind} edge did not set its latch")
        # the decision stays with the input that came first
        first = cycle.kind if cycle.role in ("lone", "slip") else ("fb" if cycle.kind == "ref" else "ref")
        if result["decision"] != int(first == "ref"):
            failures.append(f"{name}: a {cycle.role} {cycle.kind} edge left pbb at {result['decision']},"
                            f" not {first} led")
        expected = int(cycle.role == "slip")
        if result[own] != expected or result[other]:
            failures.append(f"{name}: {result[own]} toggles of the {cycle.kind} slip output and"
                            f" {result[other]} of the other, against {expected} and 0")
        cleared = result["decision_time"] is not None
        if cleared != (cycle.role == "end") or not result["ready"]:
            failures.append(f"{name}: the clear {'came' if cleared else 'did not come'} after a"
                            f" {cycle.role} {cycle.kind} edge{'' if result['ready'] else ' and did not end'}")
    return failures


# RUNS

def run_round(context, cells, seed, cycles, name):
    folder = context.folder / (f"seed{seed}" if seed else "nominal")
    spice.run(deck(context, cells, seed, cycles, f"{name}.txt"), folder, name, stop_time(cycles))
    data = measure.read_wrdata(folder / f"{name}.txt", [f"v(xstage.{probe})" for probe in PROBES])
    return data


def seed_run(context, netlist_text, seed, sigma):
    """Every run of one seed: the first, then ladders until both thresholds are bracketed to
    RESOLUTION. Returns the seed's record."""
    cells = seed_cells(netlist_text, seed, sigma)
    cycles = first_round()
    observations, times, failures, biases = [], [], [], []
    rounds = 0
    while True:
        rounds += 1
        data = run_round(context, cells, seed, cycles, f"run{rounds}")
        results = cycle_results(data, cycles, context.vdd)
        failures += judge(results, cycles, f"run {rounds}, ")
        if reset_release_sets(data, context.vdd):
            failures.append(f"run {rounds}: a latch set as rstb rose with its input high")
        observations += [(result["skew"], result["before"], result["decision"]) for result in results]
        biases += [result["skew"] - cycle.skew for cycle, result in zip(cycles, results)]
        times += [(result["skew"], result["decision_time"], result["ready"]) for result in results]
        bracket = brackets(observations)
        point, width = decision_point(bracket)
        if width <= RESOLUTION:
            break
        if rounds >= MAX_ROUNDS:
            raise ValueError(f"seed {seed}: bracket still {width * 1e12:.3f} ps after {rounds} runs")
        # fb_mmd's wire behind 50 ohm delays its edge by some 0.05 ps against ref_in
        cycles = bracket_round(bracket[0], bracket[1], float(np.median(biases)))
    return {"seed": seed, "offset": point, "width": width, "band": bracket[1][0] + bracket[1][1]
            - bracket[0][0] - bracket[0][1], "rounds": rounds, "times": times, "failures": failures}


def check_run(context, netlist_text):
    """The circuit without mismatch through check_round(); returns its failures and the slowest
    decision of its pairs."""
    cycles = check_round()
    data = run_round(context, seed_cells(netlist_text, 0, 0.0), 0, cycles, "check")
    results = cycle_results(data, cycles, context.vdd)
    failures = judge(results, cycles)
    if reset_release_sets(data, context.vdd):
        failures.append("a latch set as rstb rose with its input high")
    pairs = [result for result in results if result["kind"] == "pair"]
    if any(result["decision_time"] is None or not result["ready"] for result in pairs):
        failures.append("a pair left no clear, or a clear that did not end")
        slowest = None
    else:
        slowest = max(result["decision_time"] for result in pairs)
    return failures, slowest


def decision_times(records):
    """Largest decision time over every pair, and over the pairs within 0.1, 1 and 3 ps of their
    seed's flip; a pair whose clear did not come, or did not end within its cycle, fails."""
    spans = {0.1e-12: 0.0, 1e-12: 0.0, 3e-12: 0.0, np.inf: 0.0}
    for record in records:
        for skew, value, ready in record["times"]:
            if value is None or value <= 0 or not ready:
                raise ValueError(f"seed {record['seed']}: no clear after the later edge, or no end"
                                 f" of it, at a skew of {skew * 1e12:+.3f} ps")
            for span in spans:
                if abs(skew - record["offset"]) <= span:
                    spans[span] = max(spans[span], value)
    return spans


def vt_sigma():
    """The corner's one-sigma threshold offset, which signoff passes as SIGNOFF_VT_SIGMA."""
    sigma = float(os.environ.get("SIGNOFF_VT_SIGMA", "nan"))
    if not np.isfinite(sigma):
        raise spice.SimulationError("SIGNOFF_VT_SIGMA is not set")
    return sigma


def main():
    context = spice.Context.from_signoff()
    started, wall = cpu_seconds(), time.monotonic()
    sigma = vt_sigma()
    netlist_text = read_netlist(context.netlist)
    with spice.pool() as pool:
        check = pool.submit(check_run, context, netlist_text)
        jobs = [pool.submit(seed_run, context, netlist_text, seed, sigma) for seed in (0,) + tuple(SEEDS)]
        nominal, *records = [job.result() for job in jobs]
        check_failures, check_slowest = check.result()

    # WITHOUT MISMATCH
    print("without mismatch: fb leading and lagging by 3 to 200 ps, lone fb and reference edges,"
          " two edges of one input within one of the other")
    failures = [f"without mismatch, {failure}" for failure in check_failures + nominal["failures"]]
    print(f"decision point without mismatch {nominal['offset'] * 1e12:+.3f} ps, brackets within"
          f" {nominal['width'] * 1e12:.3f} ps")
    if check_slowest is not None:
        print(f"slowest decision without mismatch: {check_slowest * 1e12:.1f} ps")

    # MISMATCH SEEDS
    offsets = {}
    for record in records:
        offsets[record["seed"]] = record["offset"]
        print(f"seed {record['seed']}: offset {record['offset'] * 1e12:+.3f} ps, threshold after a"
              f" ref-led decision {record['band'] / 2 * 1e12:+.3f} ps from the one after fb led,"
              f" brackets within {record['width'] * 1e12:.3f} ps, {record['rounds']} runs, slowest"
              f" decision {max(value for _, value, _ in record['times']) * 1e12:.1f} ps")
        failures += [f"seed {record['seed']}: {failure}" for failure in record["failures"]]
    seed, offset = worst(offsets)
    spans = decision_times(records)
    for span, value in spans.items():
        label = "every pair" if np.isinf(span) else f"pairs within {span * 1e12:g} ps of their flip"
        print(f"slowest decision, {label}: {value * 1e12:.1f} ps")
    for failure in failures:
        print(failure)
    print(f"threshold shifts of {sigma * 1e3:.1f} mV sigma, seeds {SEEDS[0]} to {SEEDS[-1]},"
          f" worst seed {seed}, mean offset {np.mean(list(offsets.values())) * 1e12:+.3f} ps")
    print(f"offset_max_ps = {offset * 1e12:.3f}")
    slowest = max([spans[np.inf], max(value for _, value, _ in nominal["times"])]
                  + ([check_slowest] if check_slowest is not None else []))
    print(f"decision_time_max_ps = {slowest * 1e12:.1f}")
    print(f"check_failures = {len(failures)}")
    print(f"cpu_s = {cpu_seconds() - started:.0f}")
    print(f"wall_s = {time.monotonic() - wall:.0f}")
    if slowest >= SAMPLE:
        print(f"pfd: a decision took {SAMPLE * 1e12:.0f} ps or more, after which pbb is read")
        return 1
    if failures:
        print(f"pfd: {len(failures)} checks failed")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
