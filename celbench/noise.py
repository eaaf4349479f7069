"""DCO phase noise from impulse sensitivity and ngspice .noise, and the jitter budget around it.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate from device noise and the ring's impulse sensitivity.
"""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import dco, measure, netlist, spice

STAGES = 5
KICK_NODE = 2            # a plain stage, away from stage 0's stop devices and ring4's ck tap
KICKS = 20
KICK_SPACING = 1.5       # DCO periods between kicks
KICK_CHARGE = 10e-15
KICK_WIDTH = 10e-12
FIRST_KICK = 1.0e-9      # pd falls at 70 ps; both copies settle alike
ISF_MAX_STEP = "2.5p"    # 100 steps a cycle; the ISF rms at 5 ps lies 1.7 % higher at tt
SETTLE_PERIODS = 0.8     # edges this soon after a kick still carry its transient
PHASES = 12              # 8 give the same white c within 0.1 % and flicker b within 1.2 % at tt
NOISE_SWEEP = "dec 1 1e4 1e9"
CAP_PROBE_HZ = 1e9
CHUNK = 40               # vectors a wrdata line
HELD_DECKS = 4           # decks that share the points when they run side by side
RAIL_HOLD_HENRY = 1e3    # holds the rail's DC level, open at every noise frequency
TARGET = 4.0e9           # DCO frequency at the operating point; kicks are spaced by its period
F_OUT = 2.0e9
F_REF = 250e6
BAND = (1e6, 100e6)
BANDWIDTH_LIMIT = 25e6   # loop bandwidth row of the specification, an upper bound
PFD_NODE_CAP = 1e-15     # decision node of the detector's latches, estimated
PFD_EDGE = 20e-12        # 20 to 80 % edge at the detector's inputs, estimated
BOLTZMANN = 1.380649e-23
GROUPS = ("ring pull-down", "ring pull-up", "fine drivers", "bank", "header", "other")
SHARED_GROUPS = ("bank", "header")
DEFAULT_KI = 8           # 1/256 fine LSB a reference cycle, as the loop bench sets it
DEFAULT_KP_LSB = 1.3     # proportional step in fine LSBs, as the loop bench aims for


def cpu_seconds():
    return (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            + resource.getrusage(resource.RUSAGE_SELF).ru_utime)


# IMPULSE SENSITIVITY

def kick_times(first, period, count=KICKS, spacing=KICK_SPACING):
    """Start of each kick: one every spacing periods, stepped by a 1/count of a period."""
    index = np.arange(count)
    return first + period * (index * spacing + index / count)


def kick_pwl(kicks, charge, width):
    """Triangular current pulses of the given charge."""
    peak = 2 * charge / width
    points = ["0 0"]
    for start in kicks:
        points.append(f"{start:.6e} 0 {start + width / 2:.6e} {peak:.6e} {start + width:.6e} 0")
    return " ".join(points)


DCO_PORTS = ("VDD 0 {vbp} pd band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7"
             " dith kp0 kp1 pbb {ck} cel_dco")


def ring(instance, stage):
    return f"{instance}.ring{stage}"


def isf_deck(context, band, fine, kicks, charge, stop, rail, max_step=ISF_MAX_STEP, node=KICK_NODE):
    """Two identical biased DCOs in one transient, one kicked, so both share every time step."""
    probes = [f"v({ring(instance, stage)})" for instance in ("xdco", "xquiet")
              for stage in range(STAGES)]
    if rail:
        probes.append("v(xquiet.rail)")
    return ("DCO impulse sensitivity\n"
            + context.includes()
            + "VDD VDD 0 {vdd}\nVpd pd 0 pwl(0 {vdd} 50p {vdd} 70p 0)\nVpd_bias pd_bias 0 0\n"
            + dco.code_sources(band, fine)
            + "Xbias VDD 0 pd_bias vbp cel_bias\n"
            + "Xdco " + DCO_PORTS.format(vbp="vbp", ck="ck") + "\n"
            + dco.ck_load() + "Cvbp vbp 0 {1f*wires*cap_scale}\n"
            + "Xbiasq VDD 0 pd_bias vbpq cel_bias\n"
            + "Xquiet " + DCO_PORTS.format(vbp="vbpq", ck="ckq") + "\n"
            + dco.ck_load(node="ckq") + "Cvbpq vbpq 0 {1f*wires*cap_scale}\n"
            + f"Ikick 0 {ring('xdco', node)} pwl({kick_pwl(kicks, charge, KICK_WIDTH)})\n"
            + spice.control_block(f"tran 10p {stop:.6e} 0 {max_step}", probes, "isf.txt")
            + ".end\n")


def lasting_shifts(quiet, kicked, kicks, period, settle=SETTLE_PERIODS):
    """Lasting edge shift of each kick (positive when edges come later), and the scatter.

    quiet and kicked hold, per edge class, the crossing times of the unkicked and the
    kicked ring. The shift level between two kicks is the median of the edge-time
    differences from settle periods after a kick to the next kick.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise ValueError("need at least two kicks in increasing order")
    if len(quiet) != len(kicked) or not quiet:
        raise ValueError("quiet and kicked runs need the same edge classes")
    times, differences = [], []
    for reference, edges in zip(quiet, kicked):
        reference = np.asarray(reference, dtype=float)
        edges = np.asarray(edges, dtype=float)
        count = min(reference.size, edges.size)
        if count < 2 or abs(reference.size - edges.size) > 1:
            raise ValueError("an edge class lost or gained edges between the runs")
        difference = edges[:count] - reference[:count]
        if np.any(np.abs(difference) > period / 4):
            raise ValueError("an edge moved by more than a quarter period")
        times.append(reference[:count])
        differences.append(difference)
    times = np.concatenate(times)
    differences = np.concatenate(differences)
    end = times.max()

    bounds = np.append(kicks, end + 1e-15)
    levels = []
    residuals = []
    before = (times > kicks[0] - period) & (times < kicks[0])
    windows = [before] + [(times > bounds[k] + settle * period) & (times < bounds[k + 1])
                          for k in range(kicks.size)]
    for window in windows:
        if np.count_nonzero(window) < 3:
            raise ValueError("fewer than three settled edges between two kicks")
        level = float(np.median(differences[window]))
        levels.append(level)
        residuals.append(differences[window] - level)
    scatter = float(np.std(np.concatenate(residuals)))
    return np.diff(levels), scatter


def kick_phases(kicks, width, rises, period):
    """Phase in cycles of each kick's centre after the kicked node's last rising edge."""
    rises = np.asarray(rises, dtype=float)
    centres = np.asarray(kicks, dtype=float) + width / 2
    index = np.searchsorted(rises, centres) - 1
    if np.any(index < 0):
        raise ValueError("a kick before the first rising edge of its node")
    return ((centres - rises[index]) / period) % 1.0


def periodic(phases, values, query):
    """Linear interpolation of samples of a function of period 1."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    return np.interp(np.asarray(query) % 1.0, phases[order], np.asarray(values)[order], period=1.0)


def measure_isf(context, band, fine, expected, max_step=ISF_MAX_STEP, node=KICK_NODE,
                charge=KICK_CHARGE):
    """Kick one ring node and return its impulse sensitivity and the quiet ring's waveforms."""
    period_guess = 1 / expected
    kicks = kick_times(FIRST_KICK, period_guess)
    stop = kicks[-1] + KICK_SPACING * period_guess + 0.05e-9
    rail = has_rail(context)
    folder = context.folder / "noise" / "isf"
    spice.run(isf_deck(context, band, fine, kicks, charge, stop, rail, max_step, node), folder,
              "isf", stop)
    names = [f"v({ring(instance, stage)})" for instance in ("xdco", "xquiet")
             for stage in range(STAGES)] + (["v(xquiet.rail)"] if rail else [])
    data = measure.read_wrdata(folder / "isf.txt", names)
    time = data["time"]
    half = context.vdd / 2

    quiet, kicked = [], []
    for stage in range(STAGES):
        for edge in ("rise", "fall"):
            quiet.append(measure.crossings(time, data[f"v({ring('xquiet', stage)})"], half, edge))
            kicked.append(measure.crossings(time, data[f"v({ring('xdco', stage)})"], half, edge))
    rises = quiet[2 * node]
    settled = rises[rises > FIRST_KICK - 2 * period_guess]
    if settled.size < 4:
        raise spice.SimulationError(f"ring{node} rose {settled.size} times after settling")
    period = float(np.mean(np.diff(settled)))
    shifts, scatter = lasting_shifts(quiet, kicked, kicks, period)
    phases = kick_phases(kicks, KICK_WIDTH, rises, period)

    # each node's rising edge after the kicked node's, in cycles
    offsets = np.array([((quiet[2 * stage][quiet[2 * stage] > settled[0]][0] - settled[0]) / period)
                        % 1.0 for stage in range(STAGES)])
    return {"period": period, "phases": phases, "shift_per_charge": shifts / charge,
            "scatter": scatter, "offsets": offsets, "data": data, "rises": settled, "rail": rail}


# DEVICE NOISE AT HELD POINTS OF THE CYCLE

def cells(context):
    return netlist.subcircuits(netlist.read_lines(context.netlist))


def has_rail(context):
    return "rail" in netlist.internal_nodes(cells(context), "cel_dco")


def noisy_devices(context):
    table = cells(context)
    dco_ports = DCO_PORTS.format(vbp="vbp", ck="ck").lower().split()[:-1]
    bias_ports = ["vdd", "0", "pd_bias", "vbp"]
    devices = netlist.flat_devices(table, "cel_dco", "xdco",
                                   dict(zip(table["cel_dco"]["ports"], dco_ports)))
    devices += netlist.flat_devices(table, "cel_bias", "xbias",
                                    dict(zip(table["cel_bias"]["ports"], bias_ports)))
    return devices


def device_group(name):
    """Budget group of a device, from its ngspice name."""
    parts = name.lower().split(".")
    leaf = parts[-1]
    if "xbias" in parts or "header" in leaf:
        return "header"
    if any(word in leaf for word in ("bank", "trim")) or re.match(r"n(band\d_inv|pair_|triple_|line)", leaf):
        return "bank"
    if any(word in leaf for word in ("fine", "dith", "kp")):
        return "fine drivers"
    if "pull_down" in leaf:
        return "ring pull-down"
    if "pull_up" in leaf:
        return "ring pull-up"
    if "ring" in leaf or "stop" in leaf:
        return "ring pull-up" if leaf.endswith("_p") else "ring pull-down"
    return "other"


def held_deck(context, band, fine, holds, rails, devices, weights):
    """.noise of the running DCO with its ring nodes held at each point of the cycle.

    Each ring node is held through a zero-volt sense source, so every device's noise
    current into that node flows in the sense source, which a current-controlled source
    turns into an output voltage (1 V a A). A sixth output sums the five node currents
    weighted by each node's impulse sensitivity at that point.
    """
    return held_deck_of(context, band, fine, holds, rails, devices, weights, range(len(holds)))


def held_deck_of(context, band, fine, holds, rails, devices, weights, points):
    """held_deck() at the listed points of the cycle only, its files named by point as there."""
    points = list(points)
    first = points[0]
    lines = ["DCO device noise at held points of the cycle", context.includes().rstrip(),
             # KLU breaks .noise. With Sparse the held operating point meets near-singular
             # internal nodes of the bank's capacitor devices, and gmin stepping then takes some
             # 20 s a point, while source stepping reaches the same point in under a second.
             ".options sparse gminsteps=0",
             "VDD VDD 0 {vdd}", "Vpd pd 0 0", "Vpd_bias pd_bias 0 0",
             dco.code_sources(band, fine).rstrip(),
             "Xbias VDD 0 pd_bias vbp cel_bias",
             "Xdco " + DCO_PORTS.format(vbp="vbp", ck="ck"),
             dco.ck_load().rstrip(), "Cvbp vbp 0 {1f*wires*cap_scale}"]
    for stage in range(STAGES):
        ac = " ac 1" if stage == KICK_NODE else ""
        lines += [f"Vsense{stage} {ring('xdco', stage)} hold{stage} 0",
                  f"Vhold{stage} hold{stage} 0 dc {holds[first][stage]:.6f}{ac}",
                  f"Hnode{stage} node{stage} 0 Vsense{stage} 1",
                  f"Hweight{stage} weight{stage} {'weight' + str(stage - 1) if stage else '0'}"
                  f" Vsense{stage} {weights[first][stage]:.6e}"]
    if rails is not None:
        lines += [f"Lrail xdco.rail railhold {RAIL_HOLD_HENRY:g}",
                  f"Vrail railhold 0 dc {rails[first]:.6f}"]
    names = [f"onoise_{name}" for name, _ in devices]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for point in points:
        hold = holds[point]
        control += [f"alter vhold{stage} dc = {hold[stage]:.6f}" for stage in range(STAGES)]
        control += [f"alter hweight{stage} gain = {weights[point][stage]:.6e}" for stage in range(STAGES)]
        if rails is not None:
            control.append(f"alter vrail dc = {rails[point]:.6f}")
        control += [f"ac lin 1 {CAP_PROBE_HZ:g} {CAP_PROBE_HZ:g}",
                    f"let cel_node_cap = abs(imag(vsense{KICK_NODE}#branch))/(2*pi*{CAP_PROBE_HZ:g})",
                    "print cel_node_cap", "destroy all"]
        for output in [f"node{stage}" for stage in range(STAGES)] + [f"weight{STAGES - 1}"]:
            control += [f"noise v({output}) vhold{KICK_NODE} {NOISE_SWEEP} 1", "setplot previous"]
            for part in range(0, len(names), CHUNK):
                control.append(f"wrdata p{point}_{output}_{part // CHUNK}.txt "
                               + " ".join(names[part:part + CHUNK]))
            control.append("destroy all")
    control += ["let cel_final_time = 0", "print cel_final_time", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_spectra(path, names):
    """Columns of a wrdata file of a noise sweep, with its frequency scale."""
    path = Path(path)
    try:
        with path.open() as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    columns = [name.lower() for name in header]
    if not columns or columns[0] != "frequency":
        raise ValueError(f"{path}: no frequency column")
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: missing column {missing[0]}")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"{path}: not a number ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise ValueError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise ValueError(f"{path}: NaN, infinity or a negative density")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not increase")
    return frequency, np.array([data[:, columns.index(name.lower())] for name in names])


CAP_LINE = re.compile(r"^cel_node_cap\s*=\s*([-+0-9.eE]+)", re.M)


def device_noise(context, band, fine, isf, phases=PHASES):
    """Noise current densities into each ring node at points of the cycle.

    Returns frequency, the densities (A^2/Hz) by device, node, point and frequency, the
    weighted output's densities by device, point and frequency, and the node capacitance.
    """
    held = held_points(context, isf, phases)
    folder = context.folder / "noise" / "held"
    text = spice.run(held_deck(context, band, fine, *held), folder, "held", 0.0)
    return read_held(held[2], [(folder, text)], phases)


def device_noise_side_by_side(context, band, fine, isf, pool, decks=HELD_DECKS, phases=PHASES):
    """device_noise() with the points of the cycle shared out over decks run side by side.

    The first deck runs in the calling thread and the others in pool. The caller may hold a
    worker of pool itself, so a deck that no worker has taken yet runs in the calling thread
    too, rather than wait on a worker that may never come free.
    """
    held = held_points(context, isf, phases)
    shares = [[int(point) for point in points] for points in np.array_split(np.arange(phases), decks)
              if len(points)]

    def run(index):
        folder = context.folder / "noise" / "held" / f"deck{index + 1}"
        text = spice.run(held_deck_of(context, band, fine, *held, shares[index]), folder, "held", 0.0)
        return folder, text

    jobs = [pool.submit(run, index) for index in range(1, len(shares))]
    runs = [run(0)]
    for index, job in enumerate(jobs, start=1):
        runs.append(run(index) if job.cancel() else job.result())
    return read_held(held[2], runs, phases, shares)


def held_points(context, isf, phases):
    """Ring voltages, rail, devices and node weights at the points of the cycle, in held_deck()'s order."""
    data, period, rises = isf["data"], isf["period"], isf["rises"]
    start = rises[-2]
    times = start + period * np.arange(phases) / phases
    holds = np.array([[np.interp(t, data["time"], data[f"v({ring('xquiet', stage)})"])
                       for stage in range(STAGES)] for t in times])
    rails = (np.interp(times, data["time"], data["v(xquiet.rail)"]) if isf["rail"] else None)
    weights = node_weights(isf, np.arange(phases) / phases)
    return holds, rails, noisy_devices(context), weights


def read_held(devices, runs, phases, shares=None):
    """The densities of device_noise() from held runs, each (folder, log text) with its points."""
    shares = shares or [list(range(phases))]
    folders, caps = {}, np.full(phases, np.nan)
    for (folder, text), points in zip(runs, shares):
        found = np.array([float(value) for value in CAP_LINE.findall(text)])
        if found.size != len(points):
            raise spice.SimulationError(f"{folder}: {found.size} node capacitances of {len(points)}")
        caps[points] = found
        folders.update({point: folder for point in points})
    if sorted(folders) != list(range(phases)):
        raise ValueError(f"held runs cover points {sorted(folders)} of {phases}")

    names = [f"onoise_{name}" for name, _ in devices]
    outputs = [f"node{stage}" for stage in range(STAGES)] + [f"weight{STAGES - 1}"]
    frequency = None
    blocks = []
    for point in range(phases):
        per_output = []
        for output in outputs:
            parts = []
            for part in range(0, len(names), CHUNK):
                path = folders[point] / f"p{point}_{output}_{part // CHUNK}.txt"
                sweep, columns = read_spectra(path, names[part:part + CHUNK])
                if frequency is None:
                    frequency = sweep
                elif not np.allclose(sweep, frequency):
                    raise ValueError(f"{path}: another frequency sweep")
                parts.append(columns)
            per_output.append(np.concatenate(parts) ** 2)
        blocks.append(per_output)
    # devices, outputs, points, frequencies
    density = np.transpose(np.array(blocks), (2, 1, 0, 3))
    return {"frequency": frequency, "nodes": density[:, :STAGES], "weighted": density[:, STAGES],
            "devices": devices, "node_cap": float(np.mean(caps)), "phases": np.arange(phases) / phases}


def node_weights(isf, point_phases):
    """Impulse sensitivity (s/C) of every ring node at the points, from the kicked node's.

    The stages are alike, so node k's sensitivity is the kicked node's moved by the
    delay from the kicked node's rising edge to node k's.
    """
    return np.array([[periodic(isf["phases"], isf["shift_per_charge"], phase - isf["offsets"][stage])
                      for stage in range(STAGES)] for phase in point_phases])


# WHITE AND FLICKER PARTS

def white_flicker(frequency, density):
    """Fit density = white + flicker / f to each row, by least relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.atleast_2d(np.asarray(density, dtype=float))
    if frequency.ndim != 1 or frequency.size < 3:
        raise ValueError("need at least three frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if density.shape[-1] != frequency.size:
        raise ValueError("density and frequency lengths differ")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density holds NaN, infinity or a negative value")
    shape = density.shape[:-1]
    rows = density.reshape(-1, frequency.size)
    white = np.zeros(rows.shape[0])
    flicker = np.zeros(rows.shape[0])
    live = rows.max(axis=1) > 0
    if np.any(live):
        scale = 1 / np.maximum(rows[live], 1e-12 * rows[live].max(axis=1, keepdims=True))
        basis = np.stack([scale, scale / frequency], axis=-1)
        normal = np.einsum("rfi,rfj->rij", basis, basis)
        right = np.einsum("rfi,rf->ri", basis, np.ones_like(scale))
        solution = np.linalg.solve(normal, right[..., None])[..., 0]
        white[live] = np.clip(solution[:, 0], 0, None)
        flicker[live] = np.clip(solution[:, 1], 0, None)
    return white.reshape(shape), flicker.reshape(shape)


def signed_transfer(nodes_amplitude, groups):
    """Signs of each device's noise current into each node.

    Shared drivers (header and bias, bank lines) feed every node the same way. Any other
    device feeds its own node, the one it reaches most, and through the shared rail takes
    the opposite sign from the others.
    """
    signs = np.ones(nodes_amplitude.shape[:2])
    for device, group in enumerate(groups):
        if group in SHARED_GROUPS:
            continue
        own = int(np.argmax(nodes_amplitude[device].mean(axis=-1)))
        signs[device] = -1
        signs[device, own] = 1
    return signs


def phase_noise_coefficients(weights, white_nodes, flicker_nodes, signs, f0):
    """White and flicker FM coefficients of each device.

    weights (points x nodes) in s/C; white_nodes and flicker_nodes (devices x nodes x
    points) in A^2/Hz and A^2; signs (devices x nodes). Returns dco_white_c (s), with
    L(df) = f0^2 c / df^2, and dco_flicker_b (Hz^2), with L(df) = b / df^3.
    """
    weights = np.asarray(weights, dtype=float)
    white_gain = np.einsum("pk,dk,dkp->dp", weights, signs, np.sqrt(white_nodes))
    flicker_gain = np.einsum("pk,dk,dkp->dp", weights, signs, np.sqrt(flicker_nodes))

    # timing rate dx/dt has a one-sided density <G^2> a for white noise and <G>^2 b / f for
    # flicker, whose slow noise sees only the cycle's mean sensitivity
    white_c = np.mean(white_gain ** 2, axis=1) / 2
    flicker_b = f0 ** 2 * np.mean(flicker_gain, axis=1) ** 2 / 2
    return white_c, flicker_b


# PHASE NOISE LINES AND JITTER

def dco_line(offset, white_c, flicker_b, f0, f_out=F_OUT):
    """Free-running DCO phase noise at the divided output, in 1/Hz."""
    offset = np.asarray(offset, dtype=float)
    return (f0 ** 2 * white_c / offset ** 2 + flicker_b / offset ** 3) * (f_out / f0) ** 2


def dither_line(offset, lsb_hz, f_ref=F_REF, f_out=F_OUT, f0=None):
    """First-order sigma-delta dither of one fine LSB, held for a reference cycle."""
    f0 = 2 * f_out if f0 is None else f0
    offset = np.asarray(offset, dtype=float)
    shaped = 2 * lsb_hz ** 2 / 12 / f_ref * (2 * np.sin(np.pi * offset / f_ref)) ** 2
    phase = shaped * np.sinc(offset / f_ref) ** 2 / offset ** 2
    return phase / 2 * (f_out / f0) ** 2


def limit_cycle_line(offset, step_hz, f_ref=F_REF, f_out=F_OUT, f0=None):
    """Bang-bang limit cycle: a phase error bounded by one step, white up to half the reference rate.

    step_hz is the frequency step that a decision makes about the mean (half the
    proportional step plus one integral step), so the phase moves by step_hz / f0
    reference periods a cycle, and the error is taken as uniform within that step.
    """
    f0 = 2 * f_out if f0 is None else f0
    offset = np.asarray(offset, dtype=float)
    step = step_hz / f0 / f_ref
    variance = (2 * math.pi * f_out * step) ** 2 / 3
    return np.where(offset <= f_ref / 2, variance / (f_ref / 2) / 2, 0.0)


def detector_line(offset, node_cap=PFD_NODE_CAP, edge=PFD_EDGE, f_ref=F_REF, f_out=F_OUT,
                  bandwidth=BANDWIDTH_LIMIT, vdd=0.7, temperature=298.15):
    """kT/C timing noise of the detector's decision, passed up to the loop bandwidth."""
    offset = np.asarray(offset, dtype=float)
    sigma = math.sqrt(BOLTZMANN * temperature / node_cap) / (0.6 * vdd / edge)
    level = (2 * math.pi * f_out * sigma) ** 2 / f_ref
    return np.where(offset <= bandwidth, level, 0.0), sigma


def integrated_jitter(offset, line, f_out=F_OUT, band=BAND):
    """rms jitter in s of a single-sideband phase noise line over the band, trapezoidal in log f."""
    offset = np.asarray(offset, dtype=float)
    line = np.asarray(line, dtype=float)
    if offset.shape != line.shape or offset.ndim != 1 or offset.size < 2:
        raise ValueError("offset and line must be 1-D arrays of equal length")
    if np.any(np.diff(offset) <= 0) or not np.all(np.isfinite(line)) or np.any(line < 0):
        raise ValueError("offsets must increase and the line must be finite and not negative")
    if offset[0] > band[0] * (1 + 1e-9) or offset[-1] < band[1] * (1 - 1e-9):
        raise ValueError("the line does not cover the band")
    inside = (offset >= band[0] * (1 - 1e-9)) & (offset <= band[1] * (1 + 1e-9))
    power = 2 * np.trapezoid(line[inside] * offset[inside], np.log(offset[inside]))
    return math.sqrt(power) / (2 * math.pi * f_out)


def offsets(points_per_decade=40):
    return np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 2 * points_per_decade + 1)


# THE BUDGET

def dco_noise(context, band, fine):
    """Phase noise of the DCO at one code, an estimate from device noise and impulse sensitivity.

    One transient of cel_bias and cel_dco kicks ring2 with 20 charges of 10 fC, one every
    1.5 periods, at phases 1/20 of a cycle apart, against an unkicked copy in the same deck.
    The lasting edge shifts give ring2's impulse sensitivity, and the stages being alike give
    the other nodes'. ngspice .noise at 12 points of the cycle, with the ring nodes held at the
    unkicked copy's voltages, gives each device's noise current into each node.

    Returns a dict:
      f0_hz, dco_noise_f0   DCO frequency at the code (unkicked copy), Hz
      dco_white_c           white FM, s (rms period jitter sqrt(c T), L(df) = f0^2 c / df^2)
      dco_flicker_b         flicker FM, Hz^2 (L(df) = b / df^3 at f0)
      dco_white_c_exact     white FM from the weighted sum of node currents (signs exact)
      period_jitter_s       sqrt(dco_white_c / f0)
      groups                per device group: {"white_c": s, "flicker_b": Hz^2}
      isf_phase, isf_s_per_c  ring2's sensitivity samples (edge delay per injected charge)
      isf_scatter_s         rms scatter of settled edge shifts between kicks
      node_cap_f, gamma_rms, gamma_dc  ISF normalised to q_max = node capacitance x vdd
      isf_cpu_s, noise_cpu_s, cpu_s  CPU time of the kicked transient, of the .noise deck, and
                            of the whole function
    """
    started = cpu_seconds()
    isf = measure_isf(context, band, fine, TARGET)
    isf_cpu = cpu_seconds() - started
    noise = device_noise(context, band, fine, isf)
    noise_cpu = cpu_seconds() - started - isf_cpu
    result = noise_coefficients(context, band, fine, isf, noise)
    result.update({"isf_cpu_s": isf_cpu, "noise_cpu_s": noise_cpu, "cpu_s": cpu_seconds() - started})
    return result


def dco_noise_side_by_side(context, band, fine, pool):
    """dco_noise() with the .noise points run side by side in pool, without the CPU entries,
    because other runs in pool share the process's CPU count."""
    isf = measure_isf(context, band, fine, TARGET)
    return noise_coefficients(context, band, fine, isf, device_noise_side_by_side(context, band, fine, isf, pool))


def noise_coefficients(context, band, fine, isf, noise):
    """dco_noise()'s result from the kicked run and the device noise, CPU entries left out."""
    f0 = 1 / isf["period"]
    groups = [device_group(name) for name, _ in noise["devices"]]
    white_nodes, flicker_nodes = white_flicker(noise["frequency"], noise["nodes"])
    white_weighted, _ = white_flicker(noise["frequency"], noise["weighted"])
    weights = node_weights(isf, noise["phases"])
    signs = signed_transfer(np.sqrt(white_nodes + flicker_nodes / 1e6), groups)
    white_c, flicker_b = phase_noise_coefficients(weights, white_nodes, flicker_nodes, signs, f0)
    exact_c = np.mean(white_weighted, axis=1) / 2

    by_group = {}
    for group in GROUPS:
        members = np.array([name == group for name in groups])
        by_group[group] = {"white_c": float(white_c[members].sum()),
                           "white_c_exact": float(exact_c[members].sum()),
                           "flicker_b": float(flicker_b[members].sum()),
                           "devices": int(members.sum())}
    charge_max = noise["node_cap"] * context.vdd
    gamma = -2 * math.pi * f0 * isf["shift_per_charge"] * charge_max
    total_c = float(white_c.sum())
    return {"f0_hz": f0, "dco_noise_f0": f0, "band": band, "fine": fine, "dco_white_c": total_c,
            "dco_white_c_exact": float(exact_c.sum()), "dco_flicker_b": float(flicker_b.sum()),
            "period_jitter_s": math.sqrt(total_c / f0), "groups": by_group,
            "isf_phase": isf["phases"], "isf_s_per_c": isf["shift_per_charge"],
            "isf_scatter_s": isf["scatter"], "node_cap_f": noise["node_cap"],
            "gamma_rms": float(np.sqrt(np.mean(gamma ** 2))), "gamma_dc": float(np.mean(gamma))}


def smallest_kp(kp_weight, lsb_share, white_c, t_ref=1 / F_REF, margin=3.0, largest=3):
    """Smallest kp setting whose phase step in a reference cycle is at least margin times the DCO's
    random walk in that cycle; returns (kp or None, step per unit in s, walk in s)."""
    if not all(math.isfinite(value) and value > 0 for value in (kp_weight, lsb_share, white_c, t_ref)):
        raise ValueError("kp weight, LSB share, white noise and reference period must be positive")
    walk = math.sqrt(white_c * t_ref)
    unit_step = kp_weight * lsb_share * t_ref
    for kp in range(1, largest + 1):
        if kp * unit_step >= margin * walk:
            return kp, unit_step, walk
    return None, unit_step, walk


def budget(result, lsb_hz, kp_weight, kp_units, ki=DEFAULT_KI, vdd=0.7):
    """Phase noise lines by source at the 2.0 GHz output, and their jitter 1 to 100 MHz."""
    f0 = result["f0_hz"]
    offset = offsets()
    detector, sigma = detector_line(offset, vdd=vdd)
    lines = {
        "DCO (free running)": dco_line(offset, result["dco_white_c"], result["dco_flicker_b"], f0),
        "fine dither": dither_line(offset, lsb_hz, f0=f0),
        "limit cycle of kp and ki": limit_cycle_line(offset, (kp_units * kp_weight / 2 + ki / 256) * lsb_hz,
                                                  f0=f0),
        "detector": detector,
        "reference (ideal)": np.zeros_like(offset),
    }
    for group in GROUPS:
        figures = result["groups"][group]
        lines[f"DCO {group}"] = dco_line(offset, figures["white_c"], figures["flicker_b"], f0)
    jitter = {name: integrated_jitter(offset, line) for name, line in lines.items()}
    sources = [name for name in lines if not name.startswith("DCO ") or name == "DCO (free running)"]
    total = math.sqrt(sum(jitter[name] ** 2 for name in sources))
    return offset, lines, jitter, total, sigma


def write_lines(path, offset, lines):
    names = list(lines)
    header = "offset_hz," + ",".join(name.replace(",", ";") for name in names)
    np.savetxt(path, np.column_stack([offset] + [lines[name] for name in names]), delimiter=",",
               header=header, comments="", fmt="%.6e")


def operating_point(context):
    """Band and fine at the target frequency, found as the loop bench finds them."""
    band, middle = dco.search_band(context, TARGET)
    fit, _ = dco.fit_band(context, band, middle[band])
    fine = int(round(fit.code_for(TARGET)))
    if not 0 <= fine <= dco.FINE_TOP:
        raise spice.SimulationError(f"the target lies outside band {band}")
    return band, fine, fit


def isf_check(context, arguments, started):
    """Hand check of the ISF at another node, charge or step."""
    if arguments.band is None or arguments.fine is None:
        raise ValueError("an ISF check needs --band and --fine")
    if not 0 <= arguments.isf_node < STAGES:
        raise ValueError(f"no ring node {arguments.isf_node}")
    isf = measure_isf(context, arguments.band, arguments.fine, TARGET, arguments.step,
                      arguments.isf_node, arguments.charge)
    grid = np.linspace(0, 1, 400, endpoint=False)
    sensitivity = periodic(isf["phases"], isf["shift_per_charge"], grid)
    print(f"ISF of ring{arguments.isf_node} at band {arguments.band}, fine {arguments.fine}"
          f" ({context.corner}, schematic), {KICKS} kicks of {arguments.charge * 1e15:g} fC,"
          f" maximum step {arguments.step}: period {isf['period'] * 1e12:.3f} ps,"
          f" rms {np.sqrt(np.mean(sensitivity ** 2)):.3f} s/C, mean {sensitivity.mean():.3f} s/C,"
          f" scatter {isf['scatter'] * 1e15:.1f} fs")
    print(f"cpu_s = {cpu_seconds() - started:.0f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO phase noise and jitter budget (estimate)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int)
    parser.add_argument("--fine", type=int)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--lines", default=None, help="csv of the phase noise lines")
    parser.add_argument("--isf-node", type=int, help="only measure the ISF of this ring node")
    parser.add_argument("--charge", type=float, default=KICK_CHARGE, help="kick charge, C")
    parser.add_argument("--step", default=ISF_MAX_STEP, help="maximum step of the kicked run")
    arguments = parser.parse_args(argv)
    started = cpu_seconds()

    if os.environ.get("SIGNOFF_HEADER"):
        context = spice.Context.from_signoff()
    else:
        folder = Path(arguments.folder or spice.ROOT / "build" / "noise" / arguments.corner).resolve()
        context = spice.Context.standalone(arguments.corner, folder, ["cel_bias", "cel_dco"])

    if arguments.isf_node is not None:
        return isf_check(context, arguments, started)

    # OPERATING POINT
    if arguments.band is None or arguments.fine is None:
        band, fine, fit = operating_point(context)
    else:
        band, fine = arguments.band, arguments.fine
        fit, _ = dco.fit_band(context, band, TARGET)
    lsb = fit.lsb_hz(fine)
    kp_units = int(np.clip(round(DEFAULT_KP_LSB / fit.kp_weight), 1, 3))
    print(f"operating point: band {band}, fine {fine}, fine LSB {lsb / 1e6:.3f} MHz,"
          f" kp unit {fit.kp_weight:.3f} LSB, kp {kp_units}, ki {DEFAULT_KI}/256 LSB (schematic,"
          f" corner {context.corner})")

    # DCO NOISE
    budget_started = cpu_seconds()
    result = dco_noise(context, band, fine)
    print(f"DCO at {result['f0_hz'] / 1e9:.4f} GHz. All figures below are estimates from ngspice"
          " .noise device noise and the impulse sensitivity (schematic), not from a noisy run.")
    print(f"ISF of ring{KICK_NODE}: {KICKS} kicks of {KICK_CHARGE * 1e15:.0f} fC, edge shift per charge"
          f" {result['isf_s_per_c'].min() * 1e-3:.4f} to {result['isf_s_per_c'].max() * 1e-3:.4f}"
          f" ps/fC, scatter {result['isf_scatter_s'] * 1e15:.1f} fs; node capacitance"
          f" {result['node_cap_f'] * 1e15:.0f} fF, Gamma rms {result['gamma_rms']:.3f},"
          f" Gamma dc {result['gamma_dc']:.3f}")
    print(f"{'group':16s} {'white c (s)':>12s} {'exact c (s)':>12s} {'flicker b (Hz^2)':>17s}"
          f" {'L(1 MHz) dBc/Hz at 2 GHz':>26s}")
    for group, figures in result["groups"].items():
        line = dco_line(np.array([1e6]), figures["white_c"], figures["flicker_b"], result["f0_hz"])[0]
        level = 10 * math.log10(line) if line > 0 else float("-inf")
        print(f"{group:16s} {figures['white_c']:12.4e} {figures['white_c_exact']:12.4e}"
              f" {figures['flicker_b']:17.4e} {level:26.1f}")
    print(f"dco_white_c = {result['dco_white_c']:.4e}")
    print(f"dco_white_c_exact = {result['dco_white_c_exact']:.4e}")
    print(f"dco_flicker_b = {result['dco_flicker_b']:.4e}")
    print(f"dco_noise_f0 = {result['dco_noise_f0']:.6e}")
    print(f"dco_period_jitter_fs = {result['period_jitter_s'] * 1e15:.3f}")

    # BUDGET
    offset, lines, jitter, total, sigma = budget(result, lsb, fit.kp_weight, kp_units, vdd=context.vdd)
    print(f"jitter 1 to 100 MHz at {F_OUT / 1e9:.1f} GHz output by source (estimate, each line"
          " open loop; the jitter row comes from the model run with this noise on):")
    for name, value in jitter.items():
        print(f"  {name:28s} {value * 1e12:8.4f} ps")
    print(f"  detector decision noise taken as {sigma * 1e15:.1f} fs rms (kT/C estimate)")
    print(f"jitter_budget_ps = {total * 1e12:.4f}")
    if arguments.lines:
        write_lines(arguments.lines, offset, lines)
    print(f"budget_cpu_s = {cpu_seconds() - budget_started:.0f} (kicked transient"
          f" {result['isf_cpu_s']:.0f}, .noise {result['noise_cpu_s']:.0f})")
    print(f"cpu_s = {cpu_seconds() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
