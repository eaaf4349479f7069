"""cel_mmd at the DCO's own frequencies, and the DCO's ck load against the blocks it stands for."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import dco, measure, spice

# Moduli of one count run, one an fb period, with every kind of change the ramp and the search make
MODULI = (16, 8, 8, 16, 9, 15)
SETTLE = 2e-9
N_CHANGE_PERIODS = 2  # n moves this many ck periods after an fb edge, as the fb-clocked logic moves it
CK_EDGE = 20e-12
SUPPLY_RAMP = 0.5e-9
MAX_STEP = 3e-12  # as the divider fit; 8 ps collapses at a clock edge on ck_in
BUFFER = dco.BUFFER

EQUIVALENCE_BAND = 15
EQUIVALENCE_FINES = (0, 128, 255)
EQUIVALENCE_FREQ = 2e-4  # largest ring frequency difference, as a share
EQUIVALENCE_EDGE = 0.10  # largest difference of ck's 20 to 80 % edge times, as a share
EQUIVALENCE_DELAY = 1e-12  # largest difference of the ring to ck delay


# COUNT RUN

def count_deck(context, freq, moduli, data_file):
    """cel_mmd and cel_outdiv on ck, ck from 50 ohm through a kit buffer at freq.

    n comes from the logic's stand-in (1 kohm and 2 fF) through the kit buffer of
    cel_analog. The run stops at the first fb rise after SETTLE; every n change is then
    placed N_CHANGE_PERIODS ck periods after the fb edge that starts the period before the
    one it sets, counted from that edge in exact ck periods.
    """
    period = 1 / freq
    half = context.vdd / 2
    stop_periods = sum(moduli) + 3
    levels = [[(modulus >> bit) & 1 for modulus in moduli] for bit in range(5)]
    deck = (f"cel_mmd counting at {freq / 1e9:.4g} GHz\n"
            + context.includes()
            # the supplies ramp, because a step onto zero node voltages collapses the time step
            + f"VDD VDD 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})\nVDDB VDDB 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})\n"
            + "Vpd pd 0 0\n"
            + f"Vck ck_src 0 pulse(0 {{vdd}} 0.1n {CK_EDGE:.3g} {CK_EDGE:.3g} {period / 2 - CK_EDGE:.6e}"
            f" {period:.6e})\n"
            + "Rck ck_src ck_in {50*res_scale}\n"
            + f"Xb_ck 0 VDDB ck_in ck {BUFFER}\n"
            + "Cw_ck ck 0 {1f*wires*cap_scale}\n"
            + "".join(f"Vn{bit} n{bit}_src 0 pwl(0 {{{levels[bit][0]}*vdd}} 1 {{{levels[bit][0]}*vdd}})\n"
                      f"Rn{bit} n{bit}_src n{bit}_l {{1k*res_scale}}\nCn{bit} n{bit}_l 0 2f\n"
                      f"Xb_n{bit} 0 VDDB n{bit}_l n{bit} {BUFFER}\n"
                      f"Cw_n{bit} n{bit} 0 {{1f*wires*cap_scale}}\n" for bit in range(5))
            + dco.divider_load("VDD"))
    # The operating point of the divider does not converge at every corner, so the run starts
    # from zero node voltages on a supply ramp and settles first.
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
               f"stop when time > {SETTLE:.6e}", f"tran 10p 1u 0 {min(period / 40, MAX_STEP):.4e} uic",
               "delete all", f"stop when v(fb) < {half:.4f}", "resume",
               "delete all", f"stop when v(fb) > {half:.4f}", "resume",
               "let cel_fb = time[length(time)-1]", "print cel_fb"]
    vdd = f"{context.vdd:g}"
    for bit in range(5):
        points = [f"0 {levels[bit][0] and vdd or 0}"]
        start = 0
        for index in range(1, len(moduli)):
            start += moduli[index - 1]
            if levels[bit][index] != levels[bit][index - 1]:
                at = (start - moduli[index - 1] + N_CHANGE_PERIODS) * period
                before, after = levels[bit][index - 1], levels[bit][index]
                control.append(f"let cel_t{bit}_{index} = cel_fb + {at:.6e}")
                control.append(f"let cel_u{bit}_{index} = cel_fb + {at + 50e-12:.6e}")
                points.append(f"$&cel_t{bit}_{index} {before and vdd or 0}")
                points.append(f"$&cel_u{bit}_{index} {after and vdd or 0}")
        if len(points) > 1:
            control.append(f"alter @vn{bit}[pwl] = [ {' '.join(points)} ]")
    control += [f"let cel_end = cel_fb + {stop_periods * period:.6e}",
                "delete all", "stop when time > $&cel_end", "resume",
                f"wrdata {data_file} v(ck) v(fb) v(n0) v(n1) v(n2) v(n3) v(n4)",
                "let cel_final_time = time[length(time)-1]", "print cel_final_time", ".endc"]
    return deck + "\n".join(control) + "\n.end\n"


FB_PLACED = re.compile(r"^cel_fb\s*=\s*([-+0-9.eE]+)", re.M)


def count_run(context, freq, name, moduli=MODULI):
    """Counts of cel_mmd at freq through the moduli; returns (count errors, fb periods checked,
    mean ck to fb delay)."""
    folder = context.folder / "divider" / name
    text = spice.run(count_deck(context, freq, moduli, "count.txt"), folder, "count", 0.0)
    found = FB_PLACED.search(text)
    if not found:
        raise spice.SimulationError(f"{name}: no fb edge after {SETTLE * 1e9:g} ns")
    data = measure.read_wrdata(folder / "count.txt", ["v(ck)", "v(fb)"])
    end = float(found.group(1)) + (sum(moduli) + 3) / freq
    if data["time"][-1] < end - 1e-12:
        raise spice.SimulationError(f"{name}: stopped at {data['time'][-1]:.4e} s of {end:.4e} s")
    return check_counts(data["time"], data["v(ck)"], data["v(fb)"], context.vdd, float(found.group(1)),
                        moduli)


def check_counts(time, ck, fb, vdd, first, moduli):
    """Count errors of the fb periods from the fb edge at first: period k must hold moduli[k]
    ck periods. A missing fb edge counts as an error of every period it takes."""
    ck_edges = measure.crossings(time, ck, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    # the run stops at the first time point past the crossing, up to one step after it
    fb_edges = fb_edges[fb_edges > first - 2 * MAX_STEP]
    if fb_edges.size < 2 or abs(fb_edges[0] - first) > 2 * MAX_STEP:
        raise ValueError("no fb edge where the run placed the schedule")
    periods = min(fb_edges.size - 1, len(moduli))
    errors = len(moduli) - periods
    errors += measure.count_errors(ck_edges, fb_edges[:periods + 1], np.asarray(moduli[:periods]))
    delays = [edge - ck_edges[ck_edges < edge][-1] for edge in fb_edges[:periods + 1]]
    return errors, periods, float(np.mean(delays))


def count_frequencies(table):
    """The lowest and highest frequency the DCO makes at this corner, from the sweep table."""
    table = np.asarray(table, dtype=float)
    return float(table[0, 0]), float(table[-1, -1])


# CK LOAD EQUIVALENCE

def edge_times(time, value, vdd):
    """Median 20 to 80 % rise and 80 to 20 % fall time of a clock."""
    times = []
    for edge, first, last in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2)):
        start = measure.crossings(time, value, first * vdd, edge)
        end = measure.crossings(time, value, last * vdd, edge)
        if start.size < 3 or end.size < 3:
            raise ValueError(f"too few {edge} edges on ck")
        spans = [end[end > at][0] - at for at in start[:-1] if np.any(end > at)]
        times.append(float(np.median(spans)))
    return tuple(times)


def ring_to_ck(time, ring, ck, vdd):
    """Median delay from a rising ring4 crossing to the next rising ck crossing."""
    ring_edges = measure.crossings(time, ring, vdd / 2, "rise")
    ck_edges = measure.crossings(time, ck, vdd / 2, "rise")
    delays = [ck_edges[ck_edges > at][0] - at for at in ring_edges[1:-1] if np.any(ck_edges > at)]
    if len(delays) < 3:
        raise ValueError("too few ring and ck edges")
    return float(np.median(delays))


def load_run(context, load, expected):
    """Ring frequency at the equivalence codes, ck's edge times and the ring to ck delay."""
    name = f"load_{load}"
    freqs = dco.measure_codes(context, EQUIVALENCE_BAND, EQUIVALENCE_FINES, name, expected=expected,
                              load=load, probes=["v(ck)"])
    data = measure.read_wrdata(context.folder / "dco" / name / "dco.txt", ["v(xdco.ring4)", "v(ck)"])
    rise, fall = edge_times(data["time"], data["v(ck)"], context.vdd)
    delay = ring_to_ck(data["time"], data["v(xdco.ring4)"], data["v(ck)"], context.vdd)
    return {"freqs": np.asarray(freqs, dtype=float), "rise": rise, "fall": fall, "delay": delay}


def compare_loads(blocks, equivalent):
    """Differences of the equivalent load from the blocks, and the list of those past their margin."""
    freq = float(np.max(np.abs(equivalent["freqs"] / blocks["freqs"] - 1)))
    rise = abs(equivalent["rise"] / blocks["rise"] - 1)
    fall = abs(equivalent["fall"] / blocks["fall"] - 1)
    delay = abs(equivalent["delay"] - blocks["delay"])
    misses = []
    if freq > EQUIVALENCE_FREQ:
        misses.append(f"ring frequency {freq * 100:.4f} % off")
    if max(rise, fall) > EQUIVALENCE_EDGE:
        misses.append(f"ck edges {rise * 100:.1f} % and {fall * 100:.1f} % off")
    if delay > EQUIVALENCE_DELAY:
        misses.append(f"ring to ck delay {delay * 1e12:.2f} ps off")
    return {"freq": freq, "rise": rise, "fall": fall, "delay": delay}, misses


# BENCH

def check(context, table, pool):
    """Count runs at the DCO's lowest and highest frequency and the ck load comparison, side by
    side in pool; fails on a count error or a load past its margin."""
    low, high = count_frequencies(table)
    expected = float(np.asarray(table)[EQUIVALENCE_BAND, 0])
    jobs = {"low": pool.submit(count_run, context, low, "low"),
            "high": pool.submit(count_run, context, high, "high"),
            "blocks": pool.submit(load_run, context, "blocks", expected),
            "equivalent": pool.submit(load_run, context, "equivalent", expected)}
    results = {key: job.result() for key, job in jobs.items()}
    for key, freq in (("low", low), ("high", high)):
        errors, periods, delay = results[key]
        print(f"cel_mmd at {freq / 1e9:.4f} GHz, moduli {' '.join(str(n) for n in MODULI)}:"
              f" {errors} count errors in {len(MODULI)} fb periods, ck to fb {delay * 1e12:.1f} ps (schematic)")
    differences, misses = compare_loads(results["blocks"], results["equivalent"])
    print(f"ck load at band {EQUIVALENCE_BAND}, fine {', '.join(map(str, EQUIVALENCE_FINES))}: equivalent"
          f" of {dco.CK_EQUIVALENT_FINS} fins of NMOS and PMOS gate against cel_mmd and cel_outdiv, ring frequency within"
          f" {differences['freq'] * 100:.4f} %, ck rise {differences['rise'] * 100:.1f} %, fall"
          f" {differences['fall'] * 100:.1f} %, ring to ck delay {differences['delay'] * 1e12:.2f} ps (schematic)")
    count = results["low"][0] + results["high"][0]
    cpu = spice.run_cpu(context.folder / "divider") + sum(spice.run_cpu(context.folder / "dco" / f"load_{load}")
                                                          for load in ("blocks", "equivalent"))
    print(f"divider and ck load runs: {cpu:.0f} CPU s")
    print(f"mmd_count_errors = {count}")
    print(f"mmd_top_ghz = {high / 1e9:.4f}")
    print(f"ck_load_freq_pct = {differences['freq'] * 100:.5f}")
    if count:
        raise spice.SimulationError(f"cel_mmd miscounted {count} fb periods")
    if misses:
        raise spice.SimulationError("the ck load equivalent is off: " + ", ".join(misses))


def main(argv=None):
    parser = argparse.ArgumentParser(description="cel_mmd's counts at given frequencies, outside signoff.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--header", required=True, help="corner header as signoff writes it ($SIGNOFF_HEADER)")
    parser.add_argument("--netlist", required=True, help="cells as signoff writes them for bench blocks")
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "divider"))
    parser.add_argument("ghz", type=float, nargs="+")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    context = spice.Context(arguments.corner, folder, Path(arguments.header).resolve(),
                            Path(arguments.netlist).resolve(), spice.corner_table()[arguments.corner]["vdd"])
    failed = 0
    for ghz in arguments.ghz:
        errors, periods, delay = count_run(context, ghz * 1e9, f"{arguments.corner}_{ghz:g}")
        failed += errors > 0
        print(f"{arguments.corner} {ghz:g} GHz: {errors} count errors in {len(MODULI)} fb periods,"
              f" ck to fb {delay * 1e12:.1f} ps, cpu {spice.run_cpu(folder):.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"divider run failed: {error}", file=sys.stderr)
        sys.exit(1)
