"""Bench duty: the tile clock's duty cycle at 2.0 GHz over the mismatch seeds, with whole pulses at the clock gate."""

import re
import resource
import sys
import time

import numpy as np

from . import dco, measure, pfd, spice

STAGE = spice.ROOT / "benches" / "duty" / "duty_stage.sp"
TARGET = 4.0e9         # ck, so a 2.0 GHz output
N = 16                 # cel_mmd's modulus at 4.0 GHz
OUT_PERIOD = 2 / TARGET
SEEDS = range(1, 21)
SEARCH_PERIODS = 3
LOWER_FINES = (0, 64, 128)
UPPER_FINES = (128, 192, 255)
FREQUENCY_TOLERANCE = 0.01   # ck of the nominal run against the target

# STIMULUS
# The gate's edges sit at odd fractions of the output period, so they hold no fixed phase of
# the clock. The first pulse comes one to two output periods after the gate opens and the last
# one to two after it closes, so every run has five or six pulses and ends on a quiet period.
# The ring's first periods after pd falls run up to 80 % long at ss, so the gate opens late
# enough for the first pulse to find it settled.
GATE_EDGE = 50e-12
GATE_OPEN = 0.413e-9
GATE_CLOSE = 3.521e-9
STOP = GATE_CLOSE + 3.2 * OUT_PERIOD
# 10 ps ends in a time step collapse at ss, and 5 ps at ff (at 1.5 ns, "trouble with node
# xstage.xbias.pd_n"), so ff takes the loop's transistor run's 3 ps.
MAX_STEP = {"tt": "5p", "ss": "5p", "ff": "3p"}

# CHECKS
WHOLE = 0.97           # least share of the settled period, high phase or low phase
RUNT_LOW = 0.1         # an excursion past one share of vdd must reach the other
RUNT_HIGH = 0.9
OPEN_LATENCY = 3.5     # output periods from a gate edge to the first or last pulse
MIN_PULSES = 5         # the first and the last, and two settled cycles between them
QUIET = 1.0            # output periods of low output after the last pulse

PROBES = ("clk_out", "xstage.ck", "xstage.gate_en")


def cpu_seconds():
    return (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            + resource.getrusage(resource.RUSAGE_SELF).ru_utime)


# MEASUREMENT

def runts(time, value, vdd, low=RUNT_LOW, high=RUNT_HIGH):
    """Times of excursions that pass low * vdd rising without reaching high * vdd, or pass
    high * vdd falling without reaching low * vdd before they turn back."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    found = []
    for start, end in excursions(value >= low * vdd):
        if value[start:end].max() < high * vdd:
            found.append(float(time[start]))
    for start, end in excursions(value <= high * vdd):
        if value[start:end].min() > low * vdd:
            found.append(float(time[start]))
    return sorted(found)


def excursions(inside):
    """(start, end) index ranges where inside holds, leaving out ranges that touch either end
    of the record, which are the steady levels before and after the pulses."""
    inside = np.asarray(inside, dtype=bool)
    edges = np.flatnonzero(np.diff(inside.astype(int))) + 1
    bounds = np.concatenate([[0], edges, [inside.size]])
    ranges = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        if inside[start] and start > 0 and end < inside.size:
            ranges.append((int(start), int(end)))
    return ranges


def pulses(time, value, vdd):
    """(rise, fall) of every whole output pulse at vdd / 2. The output must start and end low."""
    level = vdd / 2
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    if value[0] >= level:
        raise ValueError("the output is high at the start of the run")
    if value[-1] >= level:
        raise ValueError("the output is high at the end of the run, so the gate did not close")
    if rises.size != falls.size or np.any(falls <= rises):
        raise ValueError("output rises and falls do not pair")
    return rises, falls


def duty_cycle(rises, falls):
    """High time over the period, in percent, summed over the cycles rise k to rise k + 1."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2 or falls.size < rises.size - 1:
        raise ValueError("a duty cycle needs at least one whole cycle")
    high = falls[:rises.size - 1] - rises[:-1]
    period = np.diff(rises)
    if np.any(high <= 0) or np.any(high >= period):
        raise ValueError("a fall lies outside its cycle")
    return 100.0 * float(high.sum() / period.sum())


def seed_result(time, value, vdd, gate_open, gate_close, period=OUT_PERIOD):
    """Duty cycle of the settled cycles and the failures of the gate checks, for one run.

    Cycle k runs from rise k to rise k + 1. The cycles that start at the first pulse after the
    gate opens and end at the last pulse before it closes are judged against the settled cycles
    between them: period, high phase and low phase each at least WHOLE of the settled one, and
    no runt anywhere. The output must stay low until the gate opens, start within OPEN_LATENCY
    periods of it, stop within as many after it closes, and stay low for QUIET periods after
    that. Too few pulses, or a record too short to show the stop, is a measurement that cannot
    be made and raises ValueError.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rises, falls = pulses(time, value, vdd)
    count = rises.size
    if count < MIN_PULSES:
        raise ValueError(f"{count} output pulses, need {MIN_PULSES}")
    if time[-1] - falls[-1] < QUIET * period:
        raise ValueError("the record ends too soon after the last pulse to show the gate closed")

    highs = falls - rises                  # pulse k
    lows = rises[1:] - falls[:-1]          # before pulse k + 1
    periods = np.diff(rises)               # cycle k
    settled_period = float(np.median(periods[1:-1]))
    settled_high = float(np.median(highs[1:-1]))
    settled_low = float(np.median(lows[1:-1]))

    failures = []
    if rises[0] < gate_open:
        failures.append(f"a pulse at {rises[0] * 1e9:.3f} ns, before the gate opened")
    elif rises[0] > gate_open + OPEN_LATENCY * period:
        failures.append(f"the first pulse came {(rises[0] - gate_open) * 1e9:.3f} ns after the gate opened")
    if falls[-1] < gate_close:
        failures.append(f"the output stopped at {falls[-1] * 1e9:.3f} ns, before the gate closed")
    elif falls[-1] > gate_close + OPEN_LATENCY * period:
        failures.append(f"the last pulse ended {(falls[-1] - gate_close) * 1e9:.3f} ns after the gate closed")
    for k, high in enumerate(highs):
        if high < WHOLE * settled_high:
            failures.append(f"pulse {k}: high for {high * 1e12:.1f} ps of a settled {settled_high * 1e12:.1f} ps")
    for k, low in enumerate(lows):
        if low < WHOLE * settled_low:
            failures.append(f"pulse {k + 1}: low for {low * 1e12:.1f} ps before it, of a settled"
                            f" {settled_low * 1e12:.1f} ps")
    for k, length in enumerate(periods):
        if length < WHOLE * settled_period:
            failures.append(f"cycle {k}: period {length * 1e12:.1f} ps,"
                            f" {length / settled_period * 100:.1f} % of the settled one")
    for at in runts(time, value, vdd):
        failures.append(f"a runt at {at * 1e9:.3f} ns")

    duty = duty_cycle(rises[1:-1], falls[1:-2])
    return {"duty": duty, "error": abs(duty - 50.0), "pulses": int(count),
            "settled_period": settled_period, "settled": (float(rises[1]), float(rises[-2])),
            "cycle_duties": 100.0 * highs[1:-2] / periods[1:-1],
            "first": (float(highs[0] / settled_high), float(periods[0] / settled_period)),
            "last": (float(highs[-1] / settled_high), float(periods[-1] / settled_period)),
            "failures": failures}


def worst(duties):
    """The seed whose duty cycle lies furthest from 50 %, and that distance; duties is seed to %."""
    if not duties:
        raise ValueError("no duty cycles")
    values = np.array(list(duties.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a duty cycle is not a number")
    if np.any((values <= 0) | (values >= 100)):
        raise ValueError("a duty cycle lies outside 0 to 100 %")
    seed = max(duties, key=lambda key: abs(duties[key] - 50.0))
    return seed, abs(float(duties[seed]) - 50.0)


# MISMATCH COPIES

def seed_cells(netlist_text, seed, sigma):
    """cel_outdiv and cel_dco of one seed, each FinFET with its own delvtrand, and the stage
    that uses them, as deck text. Each of the ring's five stages gets its own copy of
    cel_dco_stage. The draws go to cel_outdiv, then cel_dco's own devices, then its stages in
    instance order, each in file order. Seed 0 is the circuit without mismatch."""
    outdiv = pfd.subckt(netlist_text, "cel_outdiv")
    ring = pfd.subckt(netlist_text, "cel_dco")
    stage_block = pfd.subckt(netlist_text, "cel_dco_stage")
    instances = [line.split()[0] for line in ring
                 if line[:1] in ("X", "x") and "cel_dco_stage" in [word.lower() for word in line.split()]]
    if not instances:
        raise ValueError("cel_dco holds no instance of cel_dco_stage")
    counts = ([len(pfd.finfets(outdiv)), len(pfd.finfets(ring))]
              + [len(pfd.finfets(stage_block))] * len(instances))
    draws = pfd.seed_shifts(seed, sum(counts), sigma) if seed else np.zeros(sum(counts))
    shifts = np.split(draws, np.cumsum(counts)[:-1])

    text = pfd.mismatched(outdiv, f"cel_outdiv_s{seed}", shifts[0])
    ring_copy = pfd.mismatched(ring, f"cel_dco_s{seed}", shifts[1])
    for instance, draw in zip(instances, shifts[2:]):
        name = f"cel_dco_stage_s{seed}_{instance.lower()}"
        text += pfd.mismatched(stage_block, name, draw)
        for index, line in enumerate(ring_copy):
            words = line.split()
            if words and words[0] == instance:
                ring_copy[index] = " ".join(name if word.lower() == "cel_dco_stage" else word for word in words)
    text += ring_copy
    text += pfd.stage(STAGE.read_text(), f"duty_stage_s{seed}",
                      {"Xdco": f"cel_dco_s{seed}", "Xoutdiv": f"cel_outdiv_s{seed}"}, "duty_stage")
    return "\n".join(text) + "\n"


# DECK

def gate_source():
    return (f"Vgate gate_src 0 pwl(0 0 {GATE_OPEN:.6e} 0 {GATE_OPEN + GATE_EDGE:.6e} {{vdd}}"
            f" {GATE_CLOSE:.6e} {{vdd}} {GATE_CLOSE + GATE_EDGE:.6e} 0)\n")


def code_sources(band, fine, n=N):
    """The control word and modulus at the block pins, pbb and kp at 0. Each starts from 0 and
    takes its level at 10 to 30 ps, while the ring is still parked, because the operating point
    with the word already set fails at tt."""
    levels = {f"band{bit}": (dco.gray(band) >> bit) & 1 for bit in range(4)}
    levels.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(dco.FINE_BITS)})
    levels.update({"dith": 0, "kp0": 0, "kp1": 0, "pbb": 0})
    levels.update({f"n{bit}": (n >> bit) & 1 for bit in range(5)})
    return "".join(f"V{net} {net} 0 pwl(0 0 10p 0 30p {{{level}*vdd}})\n" for net, level in levels.items())


def circuit(context, cells, seed, band, fine):
    ports = ("pd pd_bias gate_src band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6"
             " fine7 dith kp0 kp1 pbb n0 n1 n2 n3 n4 clk_out")
    return ("cel_outdiv driven by cel_dco at 4.0 GHz, with the clock gate opened and closed\n"
            + context.includes()
            + cells
            + "VDD VDD 0 {vdd}\nVpd pd 0 pwl(0 {vdd} 50p {vdd} 70p 0)\nVpd_bias pd_bias 0 0\n"
            + code_sources(band, fine)
            + gate_source()
            + f"Xstage VDD 0 {ports} duty_stage_s{seed}\n")


def deck(context, cells, seed, band, fine, data_file, nodeset):
    return (circuit(context, cells, seed, band, fine)
            + f".include {nodeset}\n"
            + spice.control_block(f"tran 10p {STOP:.6e} 0 {MAX_STEP[context.corner]}",
                                  [f"v({probe})" for probe in PROBES], data_file)
            + ".end\n")




def nodeset_lines(text, prefix="xstage."):
    """.nodeset lines for the nodes under prefix, from wrnodev's .ic lines."""
    return spice.nodeset_lines(text, lambda node: node.startswith(prefix), f"node under {prefix}")


def operating_point(context, netlist_text, band, fine):
    """The stage's operating point without mismatch, pd high and the word at 0, as a .nodeset
    file for every run.

    From plain Newton, with gmin stepping failing on cel_mmd's floating nodes, each run spent
    some 4000 iterations on its operating point (about 25 CPU s at ss); from the nodeset it
    takes a few. Source stepping alone finds the point here, as it does for the loop bench.
    """
    folder = context.folder / "op"
    return spice.nodeset_file(circuit(context, seed_cells(netlist_text, 0, 0.0), 0, band, fine), folder,
                              "duty_stage.nodeset", nodeset_lines)


# RUNS

def operating_code(context):
    """Band and fine code of the DCO nearest TARGET: the band search, then a sweep of the half
    of that band which holds the target."""
    band, middle = dco.search_band(context, TARGET, SEARCH_PERIODS)
    upper = middle[band] <= TARGET
    codes = UPPER_FINES if upper else LOWER_FINES
    expected = (0.97 if upper else 0.9) * middle[band]
    freqs = dco.measure_codes(context, band, codes, "sweep", expected=expected)
    if np.any(np.diff(freqs) <= 0):
        raise spice.SimulationError(f"band {band}: frequency not monotonic in fine: {freqs}")
    if not freqs[0] <= TARGET <= freqs[-1]:
        raise spice.SimulationError(f"band {band} spans {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz"
                                    f" over fine {codes[0]} to {codes[-1]}, not {TARGET / 1e9:.1f} GHz")
    fine = int(round(float(np.interp(TARGET, freqs, codes))))
    return band, fine, codes, freqs


def seed_run(context, netlist_text, seed, sigma, band, fine, nodeset):
    folder = context.folder / (f"seed{seed}" if seed else "nominal")
    cells = seed_cells(netlist_text, seed, sigma)
    spice.run(deck(context, cells, seed, band, fine, "duty.txt", nodeset), folder, "duty", STOP)
    data = measure.read_wrdata(folder / "duty.txt", [f"v({probe})" for probe in PROBES])
    result = seed_result(data["time"], data["v(clk_out)"], context.vdd, GATE_OPEN, GATE_CLOSE)
    edges = measure.crossings(data["time"], data["v(xstage.ck)"], context.vdd / 2, "rise")
    low, high = result["settled"]
    edges = edges[(edges >= low) & (edges <= high)]
    if edges.size < 4:
        raise spice.SimulationError(f"seed {seed}: {edges.size} ck edges over the settled cycles")
    result["ck"] = (edges.size - 1) / (edges[-1] - edges[0])
    result["seed"] = seed
    return result


def main():
    context = spice.Context.from_signoff()
    started, wall = cpu_seconds(), time.monotonic()
    sigma = pfd.vt_sigma()
    netlist_text = pfd.read_netlist(context.netlist)
    seeds = (0,) + tuple(SEEDS)

    with spice.pool() as pool:
        band, fine, codes, freqs = pool.submit(operating_code, context).result()
        nodeset = pool.submit(operating_point, context, netlist_text, band, fine).result()
        jobs = [pool.submit(seed_run, context, netlist_text, seed, sigma, band, fine, nodeset) for seed in seeds]
        records = [job.result() for job in jobs]
    nominal = records[0]

    # DCO
    print(f"DCO search: band {band}, fine {', '.join(str(code) for code in codes)} at"
          f" {', '.join(f'{freq / 1e9:.4f}' for freq in freqs)} GHz; fine {fine} for {TARGET / 1e9:.1f} GHz")
    if abs(nominal["ck"] / TARGET - 1) > FREQUENCY_TOLERANCE:
        raise spice.SimulationError(f"ck runs at {nominal['ck'] / 1e9:.4f} GHz in the stage, more than"
                                    f" {FREQUENCY_TOLERANCE * 100:.0f} % from {TARGET / 1e9:.1f} GHz")

    # SEEDS
    failures = []
    duties = {}
    for record in records:
        name = f"seed {record['seed']}" if record["seed"] else "without mismatch"
        cycles = record["cycle_duties"]
        print(f"{name}: duty {record['duty']:.3f} % over {cycles.size} settled cycles (each"
              f" {cycles.min():.3f} to {cycles.max():.3f} %), ck {record['ck'] / 1e9:.4f} GHz, output"
              f" period {record['settled_period'] * 1e12:.1f} ps, {record['pulses']} pulses; first pulse"
              f" high {record['first'][0] * 100:.1f} % and period {record['first'][1] * 100:.1f} %, last"
              f" pulse high {record['last'][0] * 100:.1f} % and period before it"
              f" {record['last'][1] * 100:.1f} % of the settled ones")
        failures += [f"{name}: {failure}" for failure in record["failures"]]
        if record["seed"]:
            duties[record["seed"]] = record["duty"]
    for failure in failures:
        print(failure)
    seed, error = worst(duties)
    print(f"threshold shifts of {sigma * 1e3:.1f} mV sigma on every FinFET of cel_outdiv and cel_dco,"
          f" seeds {SEEDS[0]} to {SEEDS[-1]}, worst seed {seed} at {duties[seed]:.3f} %")
    print(f"duty_error_nominal_pct = {nominal['error']:.3f}")
    print(f"duty_error_max_pct = {error:.3f}")
    print(f"gate_failures = {len(failures)}")
    print(f"cpu_s = {cpu_seconds() - started:.0f}")
    print(f"sim_cpu_s = {spice.run_cpu(context.folder):.0f}")
    print(f"wall_s = {time.monotonic() - wall:.0f}")
    if failures:
        print(f"duty: {len(failures)} gate checks failed")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
