"""The event-driven model: build, runs from a script, trace reading and the model's figures."""

import argparse
import math
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice

ROOT = spice.ROOT
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
DEFAULT_PARAMS = MODEL / "params_tt.txt"
MODEL_FILES = ["cel_model_pkg.sv"]
MODEL_BLOCKS = ["cel_model_ref.sv", "cel_model_dco.sv", "cel_model_mmd.sv", "cel_model_pfd.sv",
                "cel_model_outdiv.sv", "cel_model_checks.sv", "cel_model.sv", "cel_model_bench.sv"]

T_REF = 4e-9
REF_START = 2e-9
RESET_RELEASE = 20e-9
OPEN_NS = 400.0            # preset held with the loop open before a manual start

# REGISTERS
CONTROL, TARGET, SLEW, GAIN, LOCK, SHIFT, CODE, STATUS, TRACK = range(0, 0x24, 4)
ENABLE, MANUAL, GATE_MODE = 1, 2, 4
LOCKED, CAL_FAIL, REF_LOST, REF_LOST_NOW, STOPPED = 0x1, 0x10, 0x4, 0x40, 0x80
CAL_DONE = 0x8
SLEW_1US, SLEW_2US, SLEW_10US = 250, 500, 2500
RESET_GAINS = {"kp": 3, "ki": 16, "kf": 12}
RESET_KP_TRACK = 1
RESET_LOCK_WINDOW = 64

# BUS
PCLK_MHZ = 100
ACCESS_CYCLES = 2          # setup and access cycle of one transfer
POLL_CYCLES = 10           # cel_attach's poll_cycles at 100 MHz
PROGRAM_START_NS = RESET_RELEASE * 1e9 + 16 * 1000 / PCLK_MHZ   # the harness calls the program 16 cycles after reset

# LIMITS OF THE SPECIFICATION AND CASES
RAMP_MIN_PCT = 97.0
COLD_LOCK_US = 3.0
# Lock after a ramp's last step is held to the cold-start time, because the loop starts there on a
# settled band and needs no search.
RAMP_LOCK_US = 3.0
REFLOSS_FLAG_CYCLES = 16
REFLOSS_HOLD_PCT = 1.0
LOCK_LIMIT = 10e-12
LOCKED_CYCLES = 10_000


def cpu_seconds():
    return (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            + resource.getrusage(resource.RUSAGE_SELF).ru_utime)


# PARAMETER FILES

SCALARS = ("kp_weight", "kp_low_weight", "band_delay_ps", "band_tau_ps", "pfd_delay_ps", "pfd_offset_ps", "pfd_clear_ps",
           "ref_buffer_ps", "mmd_delay_ps", "outdiv_delay_ps", "dco_white_c", "dco_flicker_b",
           "dco_noise_f0")
REQUIRED = ("kp_weight", "pfd_delay_ps", "mmd_delay_ps")
# The bank settling table rides in the scalars as (direction, band left, delay ps, tau ps)
# entries, and the fit's reason for it as comment lines.
SETTLE_KEY = "band_settle"
SETTLE_NOTE = "band_settle_note"


def settle_entry(words):
    """(direction, band, delay, tau) of a band_settle line's words after the key."""
    if len(words) != 4 or words[0] not in ("up", "down"):
        raise ValueError
    direction, band, delay, tau = words[0], int(words[1]), float(words[2]), float(words[3])
    low, high = (0, 14) if direction == "up" else (1, 15)
    if not low <= band <= high or not delay >= 0 or not tau > 0 or not math.isfinite(delay + tau):
        raise ValueError
    return direction, band, delay, tau


@dataclass
class Params:
    """The model's parameters: a DCO table per band (fine codes, Hz) and the scalars."""
    corner: str
    table: dict
    scalars: dict
    origin: str = ""

    def freq(self, band, fine):
        codes, freqs = self.table[band]
        return float(np.interp(fine, codes, freqs))

    def fine_for(self, band, freq):
        codes, freqs = self.table[band]
        return float(np.interp(freq, freqs, codes))

    def band_for(self, freq):
        """The band whose mid code lies nearest freq, as the band search aims, of the bands in the table."""
        return min(self.table, key=lambda band: abs(self.freq(band, 128) - freq))

    @property
    def noise(self):
        return self.scalars.get("dco_white_c", 0.0) > 0 or self.scalars.get("dco_flicker_b", 0.0) > 0


def write_params(path, params, command):
    lines = [f"# {command}"]
    lines += [f"# {comment}" for comment in params.scalars.get(SETTLE_NOTE, ())]
    lines.append(f"corner {params.corner}")
    for band in range(16):
        codes, freqs = params.table[band]
        lines += [f"dco {band} {code:g} {freq:.9e}" for code, freq in zip(codes, freqs)]
    lines += [f"{key} {params.scalars[key]:.6g}" for key in SCALARS if key in params.scalars]
    lines += [f"{SETTLE_KEY} {direction} {band} {delay:.6g} {tau:.6g}"
              for direction, band, delay, tau in params.scalars.get(SETTLE_KEY, ())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read a parameter file with the checks that the model itself makes."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    corner, origin = "", ""
    points = {band: [] for band in range(16)}
    scalars = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("#"):
            if number == 1:
                origin = line.lstrip("# ").strip()
            continue
        try:
            if words[0] == "corner" and len(words) == 2:
                corner = words[1]
            elif words[0] == "dco" and len(words) == 4:
                band, fine, freq = int(words[1]), float(words[2]), float(words[3])
                if not 0 <= band < 16 or freq <= 0:
                    raise ValueError
                points[band].append((fine, freq))
            elif words[0] in SCALARS and len(words) == 2:
                scalars[words[0]] = float(words[1])
            elif words[0] == SETTLE_KEY:
                entry = settle_entry(words[1:])
                entries = scalars.setdefault(SETTLE_KEY, ())
                if any(entry[:2] == given[:2] for given in entries):
                    raise ValueError
                scalars[SETTLE_KEY] = entries + (entry,)
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    table = {}
    for band, pairs in points.items():
        if len(pairs) < 2:
            raise ValueError(f"{path}: band {band} has {len(pairs)} fine codes, at least 2 needed")
        codes = np.array([pair[0] for pair in pairs])
        freqs = np.array([pair[1] for pair in pairs])
        if np.any(np.diff(codes) <= 0) or np.any(np.diff(freqs) <= 0):
            raise ValueError(f"{path}: band {band} is not increasing in fine")
        table[band] = (codes, freqs)
    missing = [key for key in REQUIRED if key not in scalars]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return Params(corner, table, scalars, origin)


# BUILD AND RUN

def sources():
    rtl = sorted(path for path in RTL.glob("*.sv") if path.name != "cel_common_pkg.sv")
    return ([MODEL / name for name in MODEL_FILES] + [RTL / "cel_common_pkg.sv"]
            + [MODEL / name for name in MODEL_BLOCKS] + rtl)


def build(folder, simulator="verilator"):
    """Compile the model and its script testbench; returns the command that runs it."""
    return build_with_jobs(folder, simulator, 2)


def build_with_jobs(folder, simulator, jobs):
    """build() with Verilator's and the compiler's processes held to jobs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = [str(path) for path in sources()]
    log = folder / f"build_{simulator}.log"
    if simulator == "verilator":
        command = ["verilator", "--binary", "--timing", "-j", str(jobs), "--timescale", "1ps/1fs",
                   "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "cel_model_bench",
                   f"-I{RTL}", "--Mdir", str(folder / "obj_dir"), "-o", "cel_model_bench"] + files
        executable = folder / "obj_dir" / "cel_model_bench"
        run_prefix = [str(executable)]
    elif simulator == "icarus":
        executable = folder / "cel_model.vvp"
        command = ["iverilog", "-g2012", f"-I{RTL}", "-s", "cel_model_bench", "-o", str(executable)] + files
        run_prefix = ["vvp", "-n", str(executable)]
    else:
        raise ValueError(f"unknown simulator {simulator}")
    try:
        with open(log, "w") as handle, spice.core():
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise spice.SimulationError(f"{simulator} is not installed ({error.filename})") from error
    if result.returncode != 0 or not executable.is_file():
        raise spice.SimulationError(f"model build with {simulator} failed, see {log}")
    return run_prefix


@dataclass
class Trace:
    ref: np.ndarray                  # reference edges at cel_pfd, s
    fb: np.ndarray                   # fb edges at cel_pfd, s
    state: dict                      # per fb edge: band, fine, dith, kp, n, lock, ref_lost, pbb, ..., gear
    out: np.ndarray                  # clk_out rising edges, s
    reads: list = field(default_factory=list)
    refused: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    error_count: int = 0
    synchronous: float = None        # start of the moved reference in a synchronous start, s
    polls: list = field(default_factory=list)   # (end of a poll, s; reads it made)


STATE_FIELDS = ("band", "fine", "dith", "kp", "n", "lock", "ref_lost", "pbb", "slip_r", "slip_f",
                "rstb", "gate_en", "gear")


def read_trace(path, log_text):
    """Edges and states of one run, and the model's own error count from its log."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    ref, fb, out, states, reads, refused, synchronous, polls = [], [], [], [], [], [], [], []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        try:
            if words[0] == "R" and len(words) == 2:
                ref.append(float(words[1]))
            elif words[0] == "O" and len(words) == 2:
                out.append(float(words[1]))
            elif words[0] == "F" and len(words) == 2 + len(STATE_FIELDS):
                fb.append(float(words[1]))
                states.append([int(word) for word in words[2:]])
            elif words[0] == "D" and len(words) == 4:
                reads.append((float(words[1]) * 1e-12, int(words[2], 16), int(words[3], 16)))
            elif words[0] == "S" and len(words) == 2:
                synchronous.append(float(words[1]) * 1e-12)
            elif words[0] == "W" and len(words) == 5:
                refused.append((float(words[1]) * 1e-12, int(words[2], 16)))
            elif words[0] == "P" and len(words) == 3:
                polls.append((float(words[1]) * 1e-12, int(words[2])))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    summary = [line for line in log_text.splitlines() if line.startswith("cel_model_bench: errors = ")]
    if len(summary) != 1:
        raise ValueError("the model run did not finish (no error summary in its log)")
    errors = [line for line in log_text.splitlines() if line.startswith("cel_model error")]
    state = np.array(states, dtype=int).reshape(-1, len(STATE_FIELDS))
    return Trace(np.array(ref) * 1e-12, np.array(fb) * 1e-12,
                 {name: state[:, column] for column, name in enumerate(STATE_FIELDS)},
                 np.array(out) * 1e-12, reads, refused, errors, int(summary[0].split("=")[1]),
                 synchronous[0] if synchronous else None, polls)


class Runner:
    """Runs of one model build from one parameter file."""

    def __init__(self, folder, params_file, simulator="verilator"):
        self.folder = Path(folder)
        self.params_file = Path(params_file).resolve()
        self.params = read_params(self.params_file)
        self.command = build(self.folder / "build", simulator)

    @classmethod
    def built(cls, folder, params_file, command):
        """A runner of a build made already; command is what build() returned."""
        runner = cls.__new__(cls)
        runner.folder = Path(folder)
        runner.params_file = Path(params_file).resolve()
        runner.params = read_params(runner.params_file)
        runner.command = list(command)
        return runner

    def run(self, name, script, plusargs=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        # commands run in file order, so they go in time order, ties kept as given
        script = sorted(script, key=lambda line: float(line.split()[0]))
        (folder / "script.txt").write_text("\n".join(script) + "\n")
        command = self.command + [f"+params={self.params_file}", f"+script={folder / 'script.txt'}",
                                  f"+trace={folder / 'trace.txt'}"] + list(plusargs)
        with spice.core():
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise spice.SimulationError(f"model run {name} exited {result.returncode}, see {folder / 'run.log'}")
        return read_trace(folder / "trace.txt", result.stdout)


def write(at_ns, address, data):
    return f"{at_ns:.3f} write {address:02x} {data:x}"


def read(at_ns, address):
    return f"{at_ns:.3f} read {address:02x}"


def gain_word(kp, ki, kf):
    return kp | (ki << 8) | (kf << 16)


# MEASUREMENTS

def _edges(values, name, least=2):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise ValueError(f"{name}: at least {least} edges needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edges must be finite and increasing")
    return edges


def periods(edges):
    """Periods between successive edges, each placed at the edge that ends it."""
    edges = _edges(edges, "clock")
    return edges[1:], np.diff(edges)


def settled_period(edges, start, stop):
    """Mean period of the edges that fall between start and stop."""
    edges = _edges(edges, "clock")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise ValueError(f"fewer than three edges between {start:.4g} and {stop:.4g} s")
    return (inside[-1] - inside[0]) / (inside.size - 1)


def step_times(fb, n):
    """fb edges at which the divider's modulus output changes, and the values before and after."""
    fb = _edges(fb, "fb", 1)
    n = np.asarray(n)
    if n.shape != fb.shape:
        raise ValueError("one n a fb edge needed")
    index = np.flatnonzero(np.diff(n) != 0) + 1
    return fb[index], n[index - 1], n[index]


def settled_levels(out, steps, settle_fraction):
    """Settled period at each N of a stepped record, and the dwell bounds (first edge, steps, last edge)."""
    if len(steps) < 1:
        raise ValueError("no ramp steps")
    times = [step[0] for step in steps]
    if np.any(np.diff(times) <= 0):
        raise ValueError("step times must increase")
    if any(step[1] != before[2] for before, step in zip(steps[:-1], steps[1:])):
        raise ValueError("each step must start at the N that the one before it ended on")
    bounds = [out[0]] + times + [out[-1]]
    levels = [steps[0][1]] + [step[2] for step in steps]
    settled = {}
    for level, start, stop in zip(levels, bounds[:-1], bounds[1:]):
        begin = stop - settle_fraction * (stop - start)
        settled.setdefault(level, []).append(settled_period(out, begin, stop))
    return {level: float(np.mean(values)) for level, values in settled.items()}, bounds


def ramp_min_period_pct(out_edges, steps, settle_fraction=0.3):
    """Shortest output period in each step as a share of the settled period at the step's higher
    frequency, worst over the steps.

    steps holds (time, n_before, n_after) of every step in order; a step's window runs to the
    next step. The settled period at N is the mean period over the last settle_fraction of a
    dwell at N, so the first and last steps need a dwell on either side.
    """
    out = _edges(out_edges, "clk_out", 3)
    settled, bounds = settled_levels(out, steps, settle_fraction)
    worst = math.inf
    for index, (time, before, after) in enumerate(steps):
        stop = bounds[index + 2]
        mask = (out[1:] > time) & (out[1:] <= stop)
        if not np.any(mask):
            raise ValueError(f"no output edge after the step at {time:.4g} s")
        shortest = np.diff(out)[mask].min()
        reference = settled[max(before, after)]
        worst = min(worst, shortest / reference * 100)
    return worst


def ramp_periods(out_edges, steps, settle_fraction=0.3, share=RAMP_MIN_PCT):
    """Every output period of a stepped record as a share (%) of the settled period at the higher
    frequency of the step before it, or at the first N for the periods before the first step.

    Returns the shortest share, the step (time, n_before, n_after) whose window holds it (None
    before the first step) and the number of periods below share. Settled periods and windows are
    those of ramp_min_period_pct.
    """
    out = _edges(out_edges, "clk_out", 3)
    settled, bounds = settled_levels(out, steps, settle_fraction)
    ends, lengths = out[1:], np.diff(out)
    windows = [(None, steps[0][1], ends <= steps[0][0])]
    windows += [(step, max(step[1], step[2]), (ends > step[0]) & (ends <= bounds[index + 2]))
                for index, step in enumerate(steps)]
    worst, where, below = math.inf, None, 0
    for step, level, inside in windows:
        if not np.any(inside):
            continue
        shares = lengths[inside] / settled[level] * 100
        below += int(np.count_nonzero(shares < share))
        if shares.min() < worst:
            worst, where = float(shares.min()), step
    return worst, where, below


def lock_after(fb, lock, start):
    """Time from start to the first fb edge after it with lock high, and how often lock falls
    from that edge on; (None, 0) when lock is not high after start."""
    fb = _edges(fb, "fb", 1)
    lock = np.asarray(lock)
    if lock.shape != fb.shape or not np.all((lock == 0) | (lock == 1)):
        raise ValueError("lock must be one 0 or 1 a fb edge")
    high = np.flatnonzero((fb > start) & (lock == 1))
    if high.size == 0:
        return None, 0
    drops = int(np.count_nonzero(np.diff(lock[high[0]:]) == -1))
    return float(fb[high[0]] - start), drops


def phase_errors(ref, fb):
    """Per reference edge, the nearest fb edge minus the ref edge (positive when fb lags)."""
    ref = _edges(ref, "ref", 1)
    fb = _edges(fb, "fb", 1)
    later = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    earlier = np.clip(later - 1, 0, fb.size - 1)
    lag = fb[later] - ref
    lead = fb[earlier] - ref
    return np.where(np.abs(lag) < np.abs(lead), lag, lead)


def lock_time(ref, fb, lock, start, limit=LOCK_LIMIT):
    """Time from start to the rise of lock after which lock stays high and every phase error
    stays within limit to the end of the record; None when there is no such rise.
    """
    ref = _edges(ref, "ref", 1)
    fb = _edges(fb, "fb", 1)
    lock = np.asarray(lock)
    if lock.shape != fb.shape or not np.all((lock == 0) | (lock == 1)):
        raise ValueError("lock must be one 0 or 1 a fb edge")
    rises = np.flatnonzero(np.diff(lock) == 1) + 1
    if lock[0] == 1:
        rises = np.concatenate([[0], rises])
    if rises.size == 0 or np.any(lock[rises[-1]:] == 0):
        return None
    locked_at = fb[rises[-1]]
    error = phase_errors(ref, fb)
    after = ref >= locked_at
    if not np.any(after) or np.any(np.abs(error[after]) > limit):
        return None
    return locked_at - start


def flag_cycles(ref, outage_start, flag_times, period=T_REF):
    """Reference periods from the first edge missing after outage_start to the first flag time
    after it; None when the flag never came."""
    ref = _edges(ref, "ref", 1)
    before = ref[ref < outage_start]
    if before.size == 0:
        raise ValueError("no reference edge before the outage")
    missing = before[-1] + period
    flags = np.asarray(flag_times, dtype=float)
    flags = flags[flags >= missing]
    if flags.size == 0:
        return None
    return (flags[0] - missing) / period


def window_frequency(edges, start, stop, window):
    """Mean frequency of a clock over successive windows between start and stop."""
    edges = _edges(edges, "clock", 3)
    if stop - start < window or window <= 0:
        raise ValueError("the span holds no whole window")
    bounds = np.arange(start, stop + window / 2, window)
    bounds = bounds[bounds <= stop]
    if bounds[0] < edges[0] or bounds[-1] > edges[-1]:
        raise ValueError("windows outside the clock record")
    phase = np.interp(bounds, edges, np.arange(edges.size))
    return np.diff(phase) / np.diff(bounds)


def hold_error_pct(out_edges, locked_span, hold_span, window=T_REF):
    """Largest distance, in percent, of the output frequency (averaged a reference period) over
    hold_span from its mean over locked_span."""
    locked = window_frequency(out_edges, *locked_span, locked_span[1] - locked_span[0]).mean()
    held = window_frequency(out_edges, *hold_span, window)
    return float(np.abs(held / locked - 1).max() * 100)


def slips(trace, start=0.0, skip=None):
    """Number of slip toggles between successive fb edges after start, leaving out the span
    skip (a pair of times) if given; a toggle cleared by a re-arm of the detector (rstb low at
    either edge) is not a slip."""
    kept = trace.fb >= start
    if skip is not None:
        kept &= (trace.fb < skip[0]) | (trace.fb > skip[1])
    armed = trace.state["rstb"] == 1
    pairs = kept[1:] & kept[:-1] & armed[1:] & armed[:-1]
    count = 0
    for name in ("slip_r", "slip_f"):
        count += int(np.count_nonzero((np.diff(trace.state[name]) != 0) & pairs))
    return count


def tone_gain(times, values, freq):
    """Amplitude of the component of values at freq, by a least-squares fit of sine, cosine and
    offset."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 8 or freq <= 0:
        raise ValueError("need at least 8 samples of equal length and a positive frequency")
    basis = np.column_stack([np.sin(2 * np.pi * freq * times), np.cos(2 * np.pi * freq * times),
                             np.ones_like(times)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def corner_frequency(freqs, gains):
    """Frequency at which a low-pass gain, normalised to its first point, first falls below
    -3 dB, interpolated in log frequency; None when it never does."""
    freqs = np.asarray(freqs, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if freqs.shape != gains.shape or freqs.size < 2 or np.any(np.diff(freqs) <= 0) or gains[0] <= 0:
        raise ValueError("need rising frequencies and gains of equal length, the first positive")
    relative = gains / gains[0]
    below = np.flatnonzero(relative < 1 / math.sqrt(2))
    if below.size == 0:
        return None
    k = below[0]
    x0, x1 = math.log(freqs[k - 1]), math.log(freqs[k])
    y0, y1 = relative[k - 1], relative[k]
    return math.exp(x0 + (1 / math.sqrt(2) - y0) * (x1 - x0) / (y1 - y0))


def integrated_jitter(edges, low, high):
    """rms time error of a clock between low and high offset frequencies, from its edges.

    The time error is each edge less a straight line fitted through all of them, so the mean
    frequency is removed; its one-sided spectrum, through a Hann window, is summed over the band.
    """
    edges = _edges(edges, "clock", 64)
    if not 0 < low < high:
        raise ValueError("need 0 < low < high")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    error = edges - (slope * index + offset)
    window = np.hanning(edges.size)
    spectrum = np.fft.rfft(error * window)
    freqs = np.fft.rfftfreq(edges.size, slope)
    if high > freqs[-1] or low < 2 * freqs[1]:
        raise ValueError("the band lies outside what the record resolves")
    power = 2 * np.abs(spectrum) ** 2 / np.sum(window ** 2)
    power[0] /= 2
    band = (freqs >= low) & (freqs <= high)
    return float(math.sqrt(power[band].sum() / edges.size))


# CASES

@dataclass
class Case:
    name: str
    passed: bool
    note: str
    figures: dict = field(default_factory=dict)


def preset(params, n, kp=RESET_GAINS["kp"]):
    """Band and fine that put the DCO on N times the reference, allowing for half the kp step."""
    freq = n / T_REF
    band = params.band_for(freq)
    fine = params.fine_for(band, freq) - kp * params.scalars["kp_weight"] / 2
    return band, int(np.clip(round(fine), 0, 255))


def manual_start(params, n, at_ns=25.0, gains=None, lock_window=None, band=None, fine=None):
    gains = dict(RESET_GAINS, **(gains or {}))
    if band is None:
        band, fine = preset(params, n, gains["kp"])
    lines = [write(at_ns, TARGET, n), write(at_ns, CODE, band | (fine << 8)),
             write(at_ns, GAIN, gain_word(gains["kp"], gains["ki"], gains["kf"]))]
    if lock_window:
        lines.append(write(at_ns, LOCK, lock_window))
    # The preset drives the DCO while the loop is open, so it is settled when the loop closes.
    return lines + [write(at_ns, CONTROL, MANUAL), write(at_ns + OPEN_NS, CONTROL, ENABLE | MANUAL)]


# DRIVER ORDER
# The model's testbench replays the bus transfers that sw/cel.c makes, cycle for cycle at 100 MHz, rather than running
# the driver through the bring-up harness: the harness writes no edge trace and would need a second Verilator build
# at every corner. tests/test_model_driver_order.py holds driver_accesses to the transfers of the compiled driver.

class DriverProgram:
    """The bus accesses of driver calls made one after another, (bus cycle, kind, address, data) counted from the
    first, as sw/cel.c makes them. A poll of cel_init's stop is one entry, which the testbench repeats until the
    block answers; the accesses after it are counted as if it took one read."""

    def __init__(self, gate_mode=True):
        self.accesses = []
        self.cycle = 0
        self.gate = GATE_MODE if gate_mode else 0
        self.enabled = False
        self.start_pending = False

    def access(self, kind, address, data=0):
        self.accesses.append((self.cycle, kind, address, data))
        self.cycle += ACCESS_CYCLES

    def wait(self, cycles):
        self.cycle += cycles

    def wait_until(self, cycle):
        if cycle < self.cycle:
            raise ValueError(f"bus cycle {cycle} has passed (the program is at {self.cycle})")
        self.cycle = cycle

    def init(self):
        self.access("read", TARGET)
        self.access("read", CONTROL)
        if self.enabled:
            self.access("write", CONTROL, 0)
            self.access("poll", STATUS, STOPPED)
        self.access("write", GAIN, gain_word(RESET_GAINS["kp"], RESET_GAINS["ki"], RESET_GAINS["kf"]))
        self.access("write", TRACK, RESET_KP_TRACK)
        self.access("write", LOCK, RESET_LOCK_WINDOW)
        self.access("write", STATUS, 0x6)
        self.access("write", CONTROL, self.gate)
        self.access("read", CONTROL)
        self.enabled = False
        self.start_pending = True

    def start(self):
        self.access("write", CONTROL, ENABLE | self.gate)
        self.access("read", CONTROL)
        self.enabled = True
        self.start_pending = False

    def set_target(self, n, slew=SLEW_1US):
        self.access("write", SLEW, slew)
        self.access("write", TARGET, n)
        self.access("read", STATUS)
        self.access("read", TARGET)
        if self.start_pending:
            self.start()

    def wait_lock(self, wait_us):
        """cel_wait_lock(wait_us) that never sees lock."""
        limit = wait_us * PCLK_MHZ
        spent = 0
        if self.start_pending:
            self.start()
            spent += 2 * ACCESS_CYCLES
        while True:
            self.access("read", STATUS)
            spent += ACCESS_CYCLES
            if spent >= limit:
                return
            self.cycle += POLL_CYCLES
            spent += POLL_CYCLES


def driver_accesses(n, delay_cycles, wait_us, gate_mode=True):
    """(bus cycle, "read" or "write", address, data) of cel_init on a block out of reset, delay_cycles of waiting,
    cel_set_target(n, CEL_SLEW_1US) and cel_wait_lock(wait_us) that never sees lock, cycles counted from the first."""
    program = DriverProgram(gate_mode)
    program.init()
    program.wait(delay_cycles)
    program.set_target(n)
    program.wait_lock(wait_us)
    return program.accesses


def access_time(cycle):
    """Start of the transfer of an access at cycle: a quarter cycle before the falling edge at which the testbench
    starts it, ns."""
    return PROGRAM_START_NS + (cycle - 0.25) * 1000 / PCLK_MHZ


def program_script(accesses, run_us):
    """The model testbench's script of accesses from the harness's program start, to run_us after it."""
    script = []
    for cycle, kind, address, data in accesses:
        if (cycle + ACCESS_CYCLES) * 1000 / PCLK_MHZ > run_us * 1000:
            break
        at = access_time(cycle)
        if kind == "write":
            script.append(write(at, address, data))
        elif kind == "poll":
            script.append(f"{at:.3f} poll {address:02x} {data:x} {PCLK_MHZ}")
        else:
            script.append(read(at, address))
    script.append(f"{PROGRAM_START_NS + run_us * 1000:.3f} end")
    return script


def driver_script(n, delay_cycles, run_us, gate_mode=True):
    """The model testbench's script of driver_accesses from the harness's program start, polling to run_us after
    it."""
    return program_script(driver_accesses(n, delay_cycles, run_us, gate_mode), run_us)


def enable_time(n, delay_cycles):
    """Time of the access cycle of cel_set_target's CONTROL write, which starts the search, s."""
    accesses = driver_accesses(n, delay_cycles, 0)
    cycle = [cycle for cycle, kind, address, data in accesses if kind == "write" and address == CONTROL
             and data & ENABLE][0]
    return (PROGRAM_START_NS + (cycle + 1.5) * 1000 / PCLK_MHZ) * 1e-9


def wait_lock_result(reads, target, after):
    """What cel_wait_lock returns from the STATUS words read after the time after, and when: ("ok" | "calibration
    failed" | "timeout", time of the deciding read or of the last read)."""
    words = [(at, data) for at, address, data in reads if address == STATUS and at > after]
    if not words:
        raise ValueError("no STATUS read after the start")
    for at, data in words:
        if data & CAL_FAIL:
            return "calibration failed", at
        if data & (REF_LOST | REF_LOST_NOW):
            continue
        if data & LOCKED and (data >> 8) & 0x1F == target:
            return "ok", at
    return "timeout", words[-1][0]


DRIVER_DELAYS = (3, 20, 40, 60)      # pclk cycles from cel_init to cel_set_target
DRIVER_TARGETS = (8, 12, 16)


def driver_start(runner, name, n, delay_cycles, run_us, plusargs=(), prefix=()):
    return runner.run(name, list(prefix) + driver_script(n, delay_cycles, run_us), list(plusargs))


def case_driver_order(runner, name="case_driver_order", run_us=4.5):
    """cel_init, then cel_set_target(N) a number of pclk cycles later, as the driver makes them: lock, holding
    within 10 ps, must come within the cold-start time of the first driver call."""
    start = PROGRAM_START_NS * 1e-9
    times, shares, after_start, misses, waits = [], [], [], [], []
    for n in DRIVER_TARGETS:
        for delay in DRIVER_DELAYS:
            trace = driver_start(runner, f"{name}_{n}_{delay}", n, delay, run_us)
            label = f"N {n}, target {delay} cycles after cel_init"
            if trace.error_count:
                misses.append(f"{label}: {model_errors(trace)}")
            time = lock_time(trace.ref, trace.fb, trace.state["lock"], start)
            if time is None:
                misses.append(f"{label}: no lock that holds within 10 ps in {run_us:g} us")
                continue
            times.append((time * 1e6, n, delay, start_phases(trace, start, start + time)))
            share, late = period_shares(trace.out, enable_time(n, delay), n)
            shares.append((share, n, delay))
            after_start.append(late)
            result, at = wait_lock_result(trace.reads, n, enable_time(n, delay))
            waits.append((at - start) * 1e6 if result == "ok" else math.inf)
            if result != "ok":
                misses.append(f"{label}: cel_wait_lock would return {result}")
    # a start with no lock leaves the row with no figure, so that a slower start cannot hide behind it
    if len(times) < len(DRIVER_TARGETS) * len(DRIVER_DELAYS):
        return Case(name, False, "; ".join(misses))
    worst = max(times)
    if worst[0] > COLD_LOCK_US:
        misses.append(f"N {worst[1]}, target {worst[2]} cycles after cel_init: locked {worst[0]:.3f} us after"
                      f" the first call, over {COLD_LOCK_US:g} us")
    shortest = min(shares)
    if shortest[0] < RAMP_MIN_PCT:
        misses.append(f"shortest period from the first output edge {shortest[0]:.2f} % of the settled one (N"
                      f" {shortest[1]}, target {shortest[2]} cycles after cel_init), {min(after_start):.2f} % at least"
                      " from the start on")
    passed = not misses
    note = (f"{len(times)} starts, slowest N {worst[1]} with the target {worst[2]} cycles after cel_init, timed from"
            f" the first call ({PROGRAM_START_NS - RESET_RELEASE * 1e9:.0f} ns after reset release: {worst[3]});"
            f" cel_wait_lock sees lock {max(waits):.3f} us after it at the latest")
    return Case(name, passed, "; ".join([note] + misses),
                {"cold_lock_us": worst[0], "min_period_pct": shortest[0]})


def period_shares(out, start, n):
    """The shortest output period from the first edge, and the shortest of those that end after start, each as
    a share of 2 T_ref / N (infinite when there is no such period)."""
    out = np.asarray(out, dtype=float)
    if out.size < 2:
        return math.inf, math.inf
    periods = np.diff(out) / (2 * T_REF / n) * 100
    late = periods[out[1:] > start]
    return float(periods.min()), float(late.min()) if late.size else math.inf


def gate_periods(out, lock_at, n):
    """Output edges before lock_at, and the shortest period from the first output edge as a share of 2 T_ref / N."""
    out = np.asarray(out, dtype=float)
    if out.size < 2:
        raise ValueError("fewer than two output edges")
    early = int(np.count_nonzero(out < lock_at))
    return early, float(np.diff(out).min() / (2 * T_REF / n) * 100)


def gate_periods_after(out, lock_at, n):
    """The shortest period that ends after lock_at as a share of 2 T_ref / N."""
    out = np.asarray(out, dtype=float)
    late = out[np.searchsorted(out, lock_at) - 1:] if np.any(out < lock_at) else out[out >= lock_at]
    if late.size < 2:
        raise ValueError("fewer than two output edges after lock")
    return float(np.diff(late).min() / (2 * T_REF / n) * 100)


def case_driver_gate(runner, name="case_driver_gate", delay_cycles=20, run_us=6.0):
    """The driver's start with gate_mode 1: no output edge from reset release until lock, and no output period
    from the first edge on below 97 % of the settled period at the target."""
    shortest, after_lock, notes = [], [], []
    edges_before = 0
    for n in DRIVER_TARGETS:
        trace = driver_start(runner, f"{name}_{n}", n, delay_cycles, run_us)
        rise = lock_rise(trace)
        if rise is None:
            notes.append(f"N {n}: no lock in {run_us:g} us")
            continue
        early, share = gate_periods(trace.out, rise, n)
        edges_before += early
        shortest.append((share, n))
        after_lock.append(gate_periods_after(trace.out, rise, n))
        if early:
            started = int(np.count_nonzero(trace.out < enable_time(n, delay_cycles)))
            notes.append(f"N {n}: {early} output edges before lock ({started} before the enabling write), the first"
                         f" {(trace.out[0] - RESET_RELEASE) * 1e6:.3f} us after reset release, the last"
                         f" {(trace.out[early - 1] - RESET_RELEASE) * 1e6:.3f} us after it")
        if share < RAMP_MIN_PCT:
            notes.append(f"N {n}: shortest period {share:.2f} % of the settled one")
        if trace.error_count:
            notes.append(f"N {n}: {model_errors(trace)}")
    if not shortest:
        return Case(name, False, "; ".join(notes))
    worst = min(shortest)
    passed = not notes and len(shortest) == len(DRIVER_TARGETS)
    summary = f"shortest period at N {worst[1]}, from the first output edge"
    return Case(name, passed, "; ".join([summary] + notes),
                {"gate_min_period_pct": worst[0], "gate_min_period_after_lock_pct": min(after_lock),
                 "gate_edges_before_lock": float(edges_before)})


def case_unreachable_target(runner, name="case_unreachable_target", delay_cycles=20, run_us=4.0):
    """The DCO scaled so that band 15 at fine 255 lies 3 % below 4 GHz, and the driver's start at N = 16: cal_fail
    within the cold-start time of the first call, so that cel_wait_lock returns the calibration failure."""
    params = runner.params
    n = 16
    scale = 0.97 * n / T_REF / params.freq(15, 255)
    trace = driver_start(runner, name, n, delay_cycles, run_us, prefix=[f"0 scale {scale:.6f} 0"])
    start = PROGRAM_START_NS * 1e-9
    result, at = wait_lock_result(trace.reads, n, enable_time(n, delay_cycles))
    notes = []
    figures = {}
    if result == "calibration failed":
        figures["cal_fail_us"] = (at - start) * 1e6
        if figures["cal_fail_us"] > COLD_LOCK_US:
            notes.append(f"cal_fail read {figures['cal_fail_us']:.3f} us after the first call, over {COLD_LOCK_US:g} us")
    else:
        notes.append(f"cel_wait_lock would return {result} (no cal_fail read in {run_us:g} us)")
    if np.any(trace.state["lock"] == 1):
        notes.append("lock set")
    late = trace.out[trace.out > enable_time(n, delay_cycles)]
    if late.size:
        notes.append(f"{late.size} output edges after the start")
    share, _ = period_shares(trace.out, enable_time(n, delay_cycles), n)
    if math.isfinite(share):
        figures["min_period_pct"] = share
        if share < RAMP_MIN_PCT:
            notes.append(f"shortest period from the first output edge {share:.2f} % of the settled one at N = 16")
    if trace.error_count:
        notes.append(model_errors(trace))
    passed = not notes
    summary = f"DCO x{scale:.4f}, cel_wait_lock would return {result}, timed from the first call"
    return Case(name, passed, "; ".join([summary] + notes), figures)


# SECOND TARGET AND RE-INITIALISATION
# Driver programs beyond the cold start, each judged from a write or a call that comes while the loop is in a
# given state. A case whose write missed that state reports it rather than a figure.

SECOND_TARGETS = ((8, 16), (16, 8))
SECOND_AFTER_US = (0.1, 0.3)              # second cel_set_target after cal_done is read, while the loop acquires
REINIT_AT_US = 4.5                        # cel_init again, after a cold lock of at most 3 us
REINIT_RAMP_US = 1.5                      # into a ramp of one step a microsecond
REINIT_SEARCH_CYCLES = 40                 # pclk cycles after the enabling write, while the search runs
REINIT_RUN_US = 3.5                       # run after the call


def call_time(accesses, index, polls=()):
    """Time of the access cycle of accesses[index], moved by the reads after the first of the polls before it, s."""
    cycle = accesses[index][0]
    before = [entry for entry in accesses[:index] if entry[1] == "poll"]
    extra = sum(reads - 1 for _, reads in list(polls)[:len(before)])
    return (PROGRAM_START_NS + (cycle + 1.5 + extra * ACCESS_CYCLES) * 1000 / PCLK_MHZ) * 1e-9


def polled(trace, mask, which=0):
    """Whether a poll of the record ended on a read with a bit of mask set."""
    if len(trace.polls) <= which:
        return False
    end = trace.polls[which][0]
    words = [data for at, address, data in trace.reads if address == STATUS and at <= end]
    return bool(words) and bool(words[-1] & mask)


def state_at(trace, at):
    """The logic's outputs at the first fb edge after at, as a dict, or None past the record."""
    index = int(np.searchsorted(trace.fb, at))
    if index >= trace.fb.size:
        return None
    return {key: int(values[index]) for key, values in trace.state.items()}


def judge_start(trace, label, start, n, misses, limit_us=COLD_LOCK_US):
    """Lock within limit_us of start and every output period after start at least 97 % of 2 T_ref / n (n the
    highest N of the output after start); the lock time in us, or None."""
    time = lock_time(trace.ref, trace.fb, trace.state["lock"], start)
    if time is None or time <= 0:
        misses.append(f"{label}: no lock after it that holds within 10 ps")
        return None
    if time * 1e6 > limit_us:
        misses.append(f"{label}: locked {time * 1e6:.3f} us after it, over {limit_us:g} us")
    _, late = period_shares(trace.out, start, n)
    if late < RAMP_MIN_PCT:
        misses.append(f"{label}: output period {late:.2f} % of the settled one after it")
    if trace.error_count:
        misses.append(f"{label}: {model_errors(trace)}")
    return time * 1e6


def case_second_target(runner, name="case_second_target"):
    """cel_init, cel_set_target(N1), STATUS read until cal_done and, while the loop acquires after the search,
    cel_set_target(N2): lock within the cold-start time of the second TARGET write, with no output edge before
    that lock and every output period from the first edge at least 97 % of the settled one at N2."""
    times, misses, notes = [], [], []
    for first, second in SECOND_TARGETS:
        for after_us in SECOND_AFTER_US:
            program = DriverProgram()
            program.init()
            program.wait(20)
            program.set_target(first)
            program.access("poll", STATUS, CAL_DONE)
            program.wait(round(after_us * PCLK_MHZ))
            index = len(program.accesses) + 1                 # TARGET follows SLEW
            program.set_target(second)
            # the poll ends about half a microsecond after the enabling write
            run_us = program.cycle / PCLK_MHZ + 0.6 + COLD_LOCK_US + 0.5
            program.wait_lock(run_us)
            trace = runner.run(f"{name}_{first}_{second}_{after_us:g}", program_script(program.accesses, run_us))
            label = f"N {first} then {second} {after_us:g} us after cal_done"
            if not polled(trace, CAL_DONE):
                misses.append(f"{label}: cal_done never read")
                continue
            at = call_time(program.accesses, index, trace.polls)
            state = state_at(trace, at)
            if state is None or state["kp"] == 0 or state["lock"] == 1 or lock_rise(trace) is not None \
                    and lock_rise(trace) < at:
                misses.append(f"{label}: the write did not come while the loop acquired (kp"
                              f" {state and state['kp']}, lock {state and state['lock']})")
            time = judge_start(trace, f"{label}, from the second write", at, second, misses)
            if time is None:
                continue
            times.append((time, first, second, after_us))
            share, _ = period_shares(trace.out, at, second)
            early = int(np.count_nonzero(trace.out < at + time * 1e-6))
            if early:
                misses.append(f"{label}: {early} output edges before the lock")
            if share < RAMP_MIN_PCT:
                misses.append(f"{label}: output period {share:.2f} % of the settled one at N {second}")
            result, _ = wait_lock_result(trace.reads, second, at)
            if result != "ok":
                misses.append(f"{label}: cel_wait_lock would return {result}")
            notes.append(f"{label}: {time:.3f} us, {slips(trace, at)} slips")
    if len(times) < len(SECOND_TARGETS) * len(SECOND_AFTER_US):
        return Case(name, False, "; ".join(notes + misses))
    worst = max(times)
    return Case(name, not misses, "; ".join([f"slowest N {worst[1]} then {worst[2]} {worst[3]:g} us after"
                                             " cal_done, timed from the second TARGET write"] + notes + misses),
                {"cold_lock_us": worst[0]})


def reinit_program(where):
    """The driver program of a re-initialisation, the index of its cel_init's first access and the target."""
    program = DriverProgram()
    program.init()
    program.wait(20)
    program.set_target(16)
    if where == "search":
        program.wait(REINIT_SEARCH_CYCLES)
    else:
        program.wait_until(round(REINIT_AT_US * PCLK_MHZ))
    target = 16
    if where == "ramp":
        program.set_target(8)
        program.wait(round(REINIT_RAMP_US * PCLK_MHZ))
        target = 8
    index = len(program.accesses)
    program.init()
    if where == "search":
        target = 12
    if where != "locked":
        program.set_target(target)
    return program, index, target


def case_reinit(runner, name="case_reinit"):
    """cel_init on a running block while locked at 16 (then cel_wait_lock alone), in a ramp from 16 to 8 (then
    cel_set_target(8)) and during the band search for 16 (then cel_set_target(12)): lock at the target within the
    cold-start time of the call, with every output period after it at least 97 % of the settled one."""
    times, misses, notes = [], [], []
    for where in ("locked", "ramp", "search"):
        program, index, target = reinit_program(where)
        start_us = program.accesses[index][0] / PCLK_MHZ
        run_us = start_us + REINIT_RUN_US
        program.wait_lock(run_us)
        trace = runner.run(f"{name}_{where}", program_script(program.accesses, run_us))
        label = f"cel_init {'while locked' if where == 'locked' else 'in the ' + where}"
        if not polled(trace, STOPPED):
            misses.append(f"{label}: the stop was never read")
            continue
        at = call_time(program.accesses, index) - 1.5e-6 / PCLK_MHZ
        state = state_at(trace, at)
        rise = lock_rise(trace)
        expected = {"locked": state is not None and state["lock"] == 1 and state["n"] == 16,
                    "ramp": state is not None and state["kp"] != 0 and 8 < state["n"] < 16,
                    "search": state is not None and state["rstb"] == 0 and (rise is None or rise > at)}
        if not expected[where]:
            misses.append(f"{label}: the call did not come in that state ({state})")
        stop_end, reads = trace.polls[0]
        # an open gate runs on at the N of the call until the stop closes it
        running = state is not None and state["gate_en"] == 1
        time = judge_start(trace, label, at, max(target, state["n"]) if running else target, misses)
        if time is None:
            continue
        times.append((time, where))
        result, _ = wait_lock_result(trace.reads, target, stop_end)
        if result != "ok":
            misses.append(f"{label}: cel_wait_lock would return {result}")
        notes.append(f"{label}: {time:.3f} us, the stop read back at read {reads} of the poll,"
                     f" {(stop_end - at) * 1e9:.0f} ns after the call began")
    if len(times) < 3:
        return Case(name, False, "; ".join(notes + misses))
    worst = max(times)
    return Case(name, not misses, "; ".join([f"slowest {worst[1]}, timed from the start of cel_init"] + notes
                                            + misses), {"cold_lock_us": worst[0]})


def lock_rise(trace):
    """Time of the first fb edge with lock high, or None."""
    index = np.flatnonzero(trace.state["lock"] == 1)
    return trace.fb[index[0]] if index.size else None


GEAR_OFF = 6


@dataclass
class Phases:
    """Spans of a cold start, s: to the loop closing, through the capture stage, through the later stages and rolls
    of the gear, and on to lock; with the band it closed on and the band and fine it locked on."""
    search: float
    capture: float
    gear: float
    lock: float
    closed_band: int
    locked_band: int
    locked_fine: int

    def __str__(self):
        return (f"search {self.search * 1e6:.3f}, capture {self.capture * 1e6:.3f}, gear {self.gear * 1e6:.3f},"
                f" lock {self.lock * 1e6:.3f} us, closed on band {self.closed_band}, locked on band"
                f" {self.locked_band} at fine {self.locked_fine}")


def start_phases(trace, start, locked_at):
    """Phases of a start from start to locked_at. The loop closes on the first fb edge after start with the gear
    on, capture ends at the first edge with the gear past its first stage, and the gear ends at the last edge on
    which it turns off before locked_at (a roll can enter it again)."""
    fb = _edges(trace.fb, "fb", 2)
    gear = np.asarray(trace.state["gear"])
    band = np.asarray(trace.state["band"])
    fine = np.asarray(trace.state["fine"])
    if not gear.shape == band.shape == fine.shape == fb.shape:
        raise ValueError("gear, band and fine must be one a fb edge")
    if not start < locked_at <= fb[-1]:
        raise ValueError("lock must come after the start and within the record")
    span = np.flatnonzero((fb > start) & (fb <= locked_at))
    on = span[gear[span] != GEAR_OFF]
    if on.size == 0:
        raise ValueError("the gear never ran between the start and lock")
    close = on[0]
    past = span[(span > close) & (gear[span] != 0)]
    if past.size == 0:
        raise ValueError("the capture stage did not end before lock")
    capture_end = past[0]
    after = span[span >= capture_end]
    offs = after[(gear[after] == GEAR_OFF) & (gear[after - 1] != GEAR_OFF)]
    if offs.size == 0 or np.any(gear[offs[-1]:span[-1] + 1] != GEAR_OFF):
        raise ValueError("the gear was still on at lock")
    gear_end = offs[-1]
    locked = np.searchsorted(fb, locked_at, side="right") - 1
    return Phases(fb[close] - start, fb[capture_end] - fb[close], fb[gear_end] - fb[capture_end],
                  locked_at - fb[gear_end], int(band[close]), int(band[locked]), int(fine[locked]))


def model_errors(trace):
    return f"{trace.error_count} assertion errors" + (f" (first: {trace.errors[0]})" if trace.errors else "")


def case_ramp(runner, name="case_ramp", outage=None):
    """N from 8 to 16 and back at one step a microsecond, from a locked start at N = 8."""
    params = runner.params
    up_at = 6000.0
    down_at = up_at + 9 * 1000.0 + 3000.0
    stop = down_at + 9 * 1000.0 + 3000.0
    bound = T_REF / 16 * 2 * RAMP_MIN_PCT / 100 * 1e12 * 0.999
    script = manual_start(params, 8) + [f"{up_at - 1000:.3f} bound {bound:.3f}",
                                        write(up_at, SLEW, SLEW_1US), write(up_at, TARGET, 16),
                                        write(down_at, TARGET, 8)]
    if outage:
        script += [f"{up_at + outage[0]:.3f} ref 0", f"{up_at + outage[0] + outage[1]:.3f} ref 1"]
    script.append(f"{stop:.3f} end")
    trace = runner.run(name, script, ["+ref_lead_ps=0"])
    times, before, after = step_times(trace.fb, trace.state["n"])
    steps = [step for step in zip(times, before, after) if step[0] > up_at * 1e-9]
    figures = {}
    notes = []
    if not steps:
        return Case(name, False, "n never changed", figures)
    # The figure holds only for the ramp the specification names, one step at a time over
    # the whole range and back.
    shortest = ramp_min_period_pct(trace.out, steps)
    levels = [steps[0][1]] + [step[2] for step in steps]
    expected = list(range(8, 17)) + list(range(15, 7, -1))
    if levels != expected:
        notes.append(f"no figure, the ramp was not made: n went {' '.join(map(str, levels))}"
                     f" (shortest period {shortest:.2f} %)")
    else:
        figures["ramp_min_period_pct"] = shortest
    if trace.error_count:
        notes.append(model_errors(trace))
    if outage:
        start, stop = (up_at + outage[0]) * 1e-9, (up_at + outage[0] + outage[1]) * 1e-9
        if flag_cycles(trace.ref, start, trace.fb[trace.state["ref_lost"] == 1]) is None:
            notes.append("ref_lost never set in the outage")
        hold = hold_error_pct(trace.out, (start - 0.2e-6, start), (start, stop))
        figures["outage_hold_pct"] = hold
        if hold > REFLOSS_HOLD_PCT:
            notes.append(f"output moved {hold:.2f} % in the outage")
        during = trace.state["n"][(trace.fb > start + 16 * T_REF) & (trace.fb < stop)]
        if during.size and during.min() != during.max():
            notes.append(f"n stepped in the outage ({during.min()} to {during.max()})")
    # A ramp from lock steps by the stored or fitted word, so a slip means a step the feed-forward missed. The
    # detector's toggles while the reference is missing are left out, and the pull-in after an outage may slip,
    # so there the slips are counted only.
    skip = (start, stop + 32 * T_REF) if outage else None
    slipped = slips(trace, up_at * 1e-9, skip)
    figures["ramp_slips"] = float(slipped)
    if slipped and not outage:
        notes.append(f"{slipped} slips in the ramp after lock")
    passed = not notes and figures.get("ramp_min_period_pct", 0.0) >= RAMP_MIN_PCT
    if outage or not slipped:
        notes.append(f"{slipped} slips in the ramp")
    return Case(name, passed, "; ".join(notes), figures)


# RAMPS FROM A COLD LOCK

RAMP_START_NS = 4000.0                          # first ramp write, after a cold lock of at most 3 us
RAMP_DWELL_NS = (RAMP_LOCK_US + 1.0) * 1000     # lock bound and a microsecond of held lock after a ramp arrives
COLD_TARGET = 16
DOWN = list(range(COLD_TARGET, 7, -1))          # 16 to 8
UP = list(range(9, COLD_TARGET + 1))            # 9 to 16


def cold_ramp(runner, name, moves, levels, stop_ns, waits=()):
    """A cold lock at N = 16 through the band search, then the register writes of moves.

    levels holds every N that the writes send n through, from 16 on, and waits the places in levels
    where the case lets the loop lock before the next write. Every output period from the first
    edge is judged, and lock must come within RAMP_LOCK_US of the last step and hold to the end.
    """
    start_ns = min(float(line.split()[0]) for line in moves)
    # gate_mode stays 1, as the driver starts the block, so the output starts at the first lock
    script = ([write(25.0, TARGET, COLD_TARGET), write(25.0, CONTROL, ENABLE | GATE_MODE)] + list(moves)
              + [f"{stop_ns:.3f} end"])
    trace = runner.run(name, script)
    start = start_ns * 1e-9
    misses, locks = [], []
    rise = lock_rise(trace)
    if rise is None or rise > start:
        misses.append(f"no lock at N = {COLD_TARGET} before the first ramp write")
    if trace.error_count:
        misses.append(model_errors(trace))

    times, before, after = step_times(trace.fb, trace.state["n"])
    steps = [step for step in zip(times, before, after) if step[0] > start]
    if not steps:
        return Case(name, False, "; ".join(["n never moved"] + misses))
    made = [int(steps[0][1])] + [int(step[2]) for step in steps]
    shortest, where, below = ramp_periods(trace.out, steps)
    place = f"after the step {where[1]} to {where[2]} at {where[0] * 1e6:.3f} us" if where else "before the first step"
    summary = (f"shortest period {shortest:.2f} % {place}, {below} periods below {RAMP_MIN_PCT:g} %,"
               f" {slips(trace, start)} slips in the ramp")
    if made != list(levels):
        misses.insert(0, f"no figure, the ramp was not made as written: n went {' '.join(map(str, made))}, the"
                         f" writes send it {' '.join(map(str, levels))}")
        return Case(name, False, "; ".join([summary] + misses))
    figures = {"ramp_min_period_pct": shortest}
    if shortest < RAMP_MIN_PCT:
        misses.append(f"shortest period below {RAMP_MIN_PCT:g} %")

    # lock at each wait
    for place_index in waits:
        arrived, leaves = steps[place_index - 1][0], steps[place_index][0]
        kept = trace.fb < leaves
        time, _ = lock_after(trace.fb[kept], trace.state["lock"][kept], arrived)
        if time is None:
            misses.append(f"no lock at N = {levels[place_index]} before the ramp went on")
        else:
            locks.append(f"locked {time * 1e6:.3f} us after arriving at N = {levels[place_index]}")

    # lock after the last step
    time, drops = lock_after(trace.fb, trace.state["lock"], steps[-1][0])
    if time is None or time * 1e6 > RAMP_LOCK_US:
        misses.append(f"no lock within {RAMP_LOCK_US:g} us of the last step")
    else:
        figures["ramp_lock_us"] = time * 1e6
        locks.append(f"locked {time * 1e6:.3f} us after the last step")
    if drops:
        misses.append(f"lock dropped {drops} times after the last step")
    return Case(name, not misses, "; ".join([summary] + locks + misses), figures)


def case_ramp_back(runner, name="case_ramp_back_1us", slew=SLEW_1US):
    """A cold lock at N = 16, a ramp to 8 and, once locked there, back to 16."""
    step = slew * T_REF * 1e9
    down = RAMP_START_NS
    back = down + 8 * step + RAMP_DWELL_NS
    moves = [write(down, SLEW, slew), write(down, TARGET, 8), write(back, TARGET, COLD_TARGET)]
    return cold_ramp(runner, name, moves, DOWN + UP, back + 8 * step + RAMP_DWELL_NS, waits=(8,))


def case_ramp_reversal(runner, name="case_ramp_reversal"):
    """A ramp from a cold lock at N = 16 toward 8, turned back up at 12, down again at 14 and up at 11 to 16, each
    target written half a step after n arrived."""
    step = SLEW_1US * T_REF * 1e9
    down = RAMP_START_NS
    moves = [write(down, SLEW, SLEW_1US), write(down, TARGET, 8), write(down + 4.5 * step, TARGET, COLD_TARGET),
             write(down + 6.5 * step, TARGET, 8), write(down + 9.5 * step, TARGET, COLD_TARGET)]
    levels = [16, 15, 14, 13, 12, 13, 14, 13, 12, 11, 12, 13, 14, 15, 16]
    return cold_ramp(runner, name, moves, levels, down + 14 * step + RAMP_DWELL_NS)


def case_ramp_slew_write(runner, name="case_ramp_slew_write"):
    """A ramp from a cold lock at N = 16 toward 8 at 1 us a step, slowed to 2 us a step at 11 and turned back up at
    9, then on to 16 at 2 us a step."""
    down = RAMP_START_NS
    moves = [write(down, SLEW, SLEW_1US), write(down, TARGET, 8), write(down + 5500.0, SLEW, SLEW_2US),
             write(down + 10000.0, TARGET, COLD_TARGET)]
    levels = [16, 15, 14, 13, 12, 11, 10, 9, 10, 11, 12, 13, 14, 15, 16]
    return cold_ramp(runner, name, moves, levels, down + 23000.0 + RAMP_DWELL_NS)


RAMP_GAINS = ({"kp": 2, "ki": 8, "kf": 8}, RESET_GAINS)     # every field lower on the way down, the reset word back up


def case_ramp_gain_write(runner, name="case_ramp_gain_write"):
    """case_ramp_back at 1 us a step with GAIN written halfway down and halfway back up."""
    step = SLEW_1US * T_REF * 1e9
    down = RAMP_START_NS
    back = down + 8 * step + RAMP_DWELL_NS
    lower, upper = (gain_word(gains["kp"], gains["ki"], gains["kf"]) for gains in RAMP_GAINS)
    moves = [write(down, SLEW, SLEW_1US), write(down, TARGET, 8), write(down + 4.5 * step, GAIN, lower),
             write(back, TARGET, COLD_TARGET), write(back + 4.5 * step, GAIN, upper)]
    return cold_ramp(runner, name, moves, DOWN + UP, back + 8 * step + RAMP_DWELL_NS, waits=(8,))


def case_cold_lock(runner, name="case_cold_lock", scale=1.0, run_us=6.0, n=16, at_ns=25.0):
    """Reset release, enable with manual clear: time to a lock that holds within 10 ps."""
    script = [write(at_ns, TARGET, n), write(at_ns, CONTROL, ENABLE)]
    if scale != 1.0:
        script.insert(0, f"0 scale {scale} 0")
    script.append(f"{run_us * 1000:.3f} end")
    trace = runner.run(name, script)
    time = lock_time(trace.ref, trace.fb, trace.state["lock"], RESET_RELEASE)
    notes = []
    if trace.error_count:
        notes.append(model_errors(trace))
    if time is None:
        rise = lock_rise(trace)
        notes.append(f"no figure: no lock within the {run_us:g} us run" if rise is None
                     else f"no figure: lock rose at {(rise - RESET_RELEASE) * 1e6:.3f} us but did not"
                     " hold within 10 ps")
        return Case(name, False, "; ".join(notes))
    figures = {"cold_lock_us": time * 1e6}
    if time * 1e6 > COLD_LOCK_US:
        notes.append(f"locked after {time * 1e6:.3f} us, over {COLD_LOCK_US:g} us")
    phases = start_phases(trace, RESET_RELEASE, RESET_RELEASE + time)
    return Case(name, not notes, "; ".join([f"from reset release: {phases}"] + notes), figures)


COLD_SPREAD = {"n": (8, 12, 16), "scale": (1.0, 1.1), "at_ns": (25.0, 45.0, 65.0, 85.0)}


def case_cold_lock_spread(runner, name="case_cold_lock_spread"):
    """The slowest cold lock over targets, DCO speeds and start times (the acquisition depends on the
    phase at which the loop closes, so one start does not bound it)."""
    times, misses = [], []
    for n in COLD_SPREAD["n"]:
        for scale in COLD_SPREAD["scale"]:
            for at_ns in COLD_SPREAD["at_ns"]:
                case = case_cold_lock(runner, f"{name}_{n}_{scale:g}_{at_ns:g}", scale=scale, n=n, at_ns=at_ns)
                if "cold_lock_us" in case.figures:
                    times.append((case.figures["cold_lock_us"], n, scale, at_ns, case.note.split("; ")[0]))
                if not case.passed:
                    misses.append(f"N {n}, DCO x{scale:g}, start {at_ns:g} ns: {case.note}")
    if len(times) < len(COLD_SPREAD["n"]) * len(COLD_SPREAD["scale"]) * len(COLD_SPREAD["at_ns"]):
        return Case(name, False, "; ".join(misses) or "a start gave no figure")
    worst = max(times)
    note = f"{len(times)} starts, slowest N {worst[1]}, DCO x{worst[2]:g}, start {worst[3]:g} ns ({worst[4]})"
    return Case(name, not misses, "; ".join([note] + misses), {"cold_lock_us": worst[0]})


def case_refloss(runner, name="case_refloss", outage_us=2.0):
    """A lasting outage in lock at N = 16: cycles to ref_lost and the held frequency."""
    params = runner.params
    start = 5000.0
    back = start + outage_us * 1000
    stop = back + 3000.0
    script = manual_start(params, 16) + [f"{start:.3f} ref 0", f"{back:.3f} ref 1", f"{stop:.3f} end"]
    trace = runner.run(name, script, ["+ref_lead_ps=0"])
    flags = trace.fb[trace.state["ref_lost"] == 1]
    cycles = flag_cycles(trace.ref, start * 1e-9, flags)
    hold = hold_error_pct(trace.out, (start * 1e-9 - 1e-6, start * 1e-9), (start * 1e-9, back * 1e-9))
    figures = {"refloss_hold_pct": hold}
    notes = []
    if cycles is None:
        notes.append(f"no flag figure: ref_lost never set in {outage_us:g} us")
    else:
        figures["refloss_flag_cycles"] = cycles
    after = trace.fb > (back + 2000.0) * 1e-9
    if not np.any(trace.state["lock"][after] == 1):
        notes.append("no lock after the reference returned")
    if trace.error_count:
        notes.append(model_errors(trace))
    passed = (cycles is not None and cycles <= REFLOSS_FLAG_CYCLES and hold <= REFLOSS_HOLD_PCT
              and not notes)
    return Case(name, passed, "; ".join(notes) or "ok", figures)


def locked_run(runner, name, cycles, extra=(), n=16, plusargs=()):
    params = runner.params
    stop = 2000.0 + cycles * T_REF * 1e9
    script = manual_start(params, n, lock_window=16) + list(extra) + [f"{stop:.3f} end"]
    return runner.run(name, script, ["+ref_lead_ps=0"] + list(plusargs))


def lock_drops(trace, after):
    return int(np.count_nonzero(np.diff(trace.state["lock"][trace.fb > after]) == -1))


def quiet_lock_notes(trace, after, judge_lock=True):
    notes = []
    drops = lock_drops(trace, after)
    if drops and judge_lock:
        notes.append(f"lock dropped {drops} times")
    if np.any(trace.state["ref_lost"][trace.fb > after] == 1):
        notes.append("ref_lost set")
    slipped = slips(trace, after)
    if slipped:
        notes.append(f"{slipped} slips")
    if trace.error_count:
        notes.append(model_errors(trace))
    return notes


def case_locked(runner, name="case_locked_10k"):
    trace = locked_run(runner, name, LOCKED_CYCLES)
    rise = lock_rise(trace)
    notes = ["never locked"] if rise is None else quiet_lock_notes(trace, rise)
    return Case(name, not notes, "; ".join(notes) or "ok")


def case_warming_drift(runner, name="case_warming_drift", drift=0.03, ramp_us=20.0):
    """The DCO drifts up by a few percent in lock; the loop must follow with no slip."""
    trace = locked_run(runner, name, int((ramp_us + 4) * 1e-6 / T_REF),
                       [f"2000 scale {1 + drift} {ramp_us * 1000:.0f}"])
    notes = quiet_lock_notes(trace, 1.9e-6, judge_lock=False)
    error = phase_errors(trace.ref, trace.fb)
    late = trace.ref > (2 + ramp_us) * 1e-6
    if np.any(np.abs(error[late]) > LOCK_LIMIT):
        notes.append("phase error above 10 ps after the drift")
    rise = lock_rise(trace)
    if rise is None or rise > 2e-6:
        notes.append("not locked when the drift starts")
    drops = lock_drops(trace, 1.9e-6)
    if drops:
        notes.append(f"lock dropped {drops} times while following the drift")
    return Case(name, not notes, "; ".join(notes) or "ok")


def step_lock_fall(runner, name, step, at_ns=2000.0, run_us=6.0):
    """The DCO stepped by step in lock at N = 16: reference cycles from the step to the fall of lock (None when lock
    holds), slips up to the fall, the time from the step to the next lock (None when none comes) and the trace."""
    cycles = int((run_us * 1000 - at_ns) / (T_REF * 1e9))
    trace = locked_run(runner, name, cycles, [f"{at_ns:.0f} scale {1 + step} 0"])
    at = at_ns * 1e-9
    rise = lock_rise(trace)
    if rise is None or rise > at:
        raise ValueError("not locked before the step")
    falls = trace.fb[1:][np.diff(trace.state["lock"]) == -1]
    falls = falls[falls > at]
    if falls.size == 0:
        return None, slips(trace, at), None, trace
    back, _ = lock_after(trace.fb, trace.state["lock"], falls[0])
    return ((falls[0] - at) / T_REF, slips(trace, at, skip=(falls[0], trace.fb[-1])),
            None if back is None else falls[0] + back - at, trace)


STEP_SIZES = (0.01, 0.02, -0.02)    # within the model's 97 % period bound
STEP_DROP_CYCLES = 256


def case_frequency_step(runner, name="case_frequency_step"):
    """The DCO steps 1 and 2 % faster and 2 % slower in lock at N = 16: lock must fall within STEP_DROP_CYCLES reference
    cycles of each step. The relock is reported, not judged."""
    notes, misses = [], []
    for step in STEP_SIZES:
        fall, slipped, back, trace = step_lock_fall(runner, f"{name}_{step * 100:+g}", step)
        label = f"{step * 100:+g} %"
        if trace.error_count:
            misses.append(f"{label}: {model_errors(trace)}")
        if fall is None:
            misses.append(f"{label}: lock held through the step ({slipped} slips)")
            continue
        relock = "no lock to the end" if back is None else f"lock again {back * 1e6:.3f} us after the step"
        notes.append(f"{label}: lock fell {fall:.0f} reference cycles after the step, {slipped} slips before it,"
                     f" {relock}")
        if fall > STEP_DROP_CYCLES:
            misses.append(f"{label}: lock fell over {STEP_DROP_CYCLES} reference cycles after the step")
    return Case(name, not misses, "; ".join(notes + misses))


# LOCK HELD IN NOISE
# The seeds run as separate cases, so that a pool runs them side by side.
HOLD_SEEDS = (2, 3, 4, 5)
HOLD_CYCLES = 25_000
END_REGION = 4               # fine LSBs at the top of band 15 and the bottom of band 0, as cel_loop_filter pins them
PINNED_LIMIT = 256           # pinned fb cycles in a row that end lock in cel_lock_detect
END_MARGIN_CYCLES = 64      # the pinned count pauses in held cycles and restarts when the limit cycle dips out
OLD_RUN_LIMIT = 29           # run that the slewing rule took as a loss at kp 1 and ki 16


def longest_run(values):
    """Length of the longest run of equal values."""
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("runs need a non-empty sequence")
    changes = np.flatnonzero(np.diff(values) != 0)
    bounds = np.concatenate([[-1], changes, [values.size - 1]])
    return int(np.diff(bounds).max())


def longest_stay(inside):
    """Length of the longest stretch of True in a sequence of 0 and 1."""
    inside = np.asarray(inside)
    if inside.ndim != 1 or not np.all((inside == 0) | (inside == 1)):
        raise ValueError("a stay needs a sequence of 0 and 1")
    if not np.any(inside):
        return 0
    padded = np.concatenate([[0], inside.astype(int), [0]])
    edges = np.diff(padded)
    return int((np.flatnonzero(edges == -1) - np.flatnonzero(edges == 1)).max())


def end_margin(band, fine):
    """Fine LSBs from the nearest end region (top of band 15, bottom of band 0), zero or less inside one, and
    None when neither end band is visited."""
    band, fine = np.asarray(band), np.asarray(fine)
    if band.shape != fine.shape or band.ndim != 1:
        raise ValueError("one band and one fine code a cycle needed")
    if np.any((band < 0) | (band > 15)) or np.any((fine < 0) | (fine > 255)):
        raise ValueError("band or fine code out of range")
    margins = np.concatenate([(256 - END_REGION) - fine[band == 15], fine[band == 0] - (END_REGION - 1)])
    return int(margins.min()) if margins.size else None


def hold_figures(trace, after):
    """Longest run of equal decisions, longest stay in an end region and the nearest approach to one, from after."""
    kept = trace.fb > after
    band, fine = trace.state["band"][kept], trace.state["fine"][kept]
    pinned = ((band == 15) & (fine >= 256 - END_REGION)) | ((band == 0) & (fine < END_REGION))
    return longest_run(trace.state["pbb"][kept]), longest_stay(pinned), end_margin(band, fine)


def case_range_end(runner, name="case_range_end", ramp_us=6.0):
    """Locked at band 15, fine 230, the DCO slows over ramp_us until the target lies 0.2 % past fine 255: lock must
    fall within PINNED_LIMIT + END_MARGIN_CYCLES fb cycles of the integrator's entry into the end region, and
    not before it."""
    params = runner.params
    target = 16 / T_REF
    start = target / params.freq(15, 230)
    end = target / params.freq(15, 255) * 0.998
    script = manual_start(params, 16, lock_window=16, band=15, fine=230)
    script.insert(0, f"0 scale {start:.6f} 0")
    script += [f"2000 scale {end:.6f} {ramp_us * 1000:.0f}", f"{2000 + ramp_us * 1000 + 4000:.0f} end"]
    trace = runner.run(name, script, ["+ref_lead_ps=0"])
    rise = lock_rise(trace)
    if rise is None or rise > 2e-6:
        return Case(name, False, "not locked before the drift")
    band, fine, lock = trace.state["band"], trace.state["fine"], trace.state["lock"]
    inside = np.flatnonzero((trace.fb > rise) & (band == 15) & (fine >= 256 - END_REGION))
    falls = np.flatnonzero((np.diff(lock) == -1) & (trace.fb[1:] > rise)) + 1
    notes = []
    if inside.size == 0:
        return Case(name, False, f"the integrator never reached the end region (fine {fine.max()} at most)")
    if falls.size == 0:
        return Case(name, False, "lock held at the end of the range")
    late = int(falls[0] - inside[0])
    if late < 0:
        notes.append(f"lock fell {-late} fb cycles before the end region")
    elif late > PINNED_LIMIT + END_MARGIN_CYCLES:
        notes.append(f"lock fell {late} fb cycles after the end region, over {PINNED_LIMIT + END_MARGIN_CYCLES}")
    if trace.error_count:
        notes.append(model_errors(trace))
    summary = (f"lock fell {late} fb cycles after the integrator reached fine {256 - END_REGION} of band 15,"
               f" {slips(trace, rise, skip=(trace.fb[falls[0]], trace.fb[-1]))} slips before it")
    return Case(name, not notes, "; ".join([summary] + notes))


def case_lock_hold(runner, name="case_lock_hold_2", seed=2, cycles=HOLD_CYCLES):
    """Lock at N = 16 with the DCO noise of the corner from one noise seed, held for cycles reference cycles with no
    loss, slip or ref_lost."""
    if not runner.params.noise:
        return Case(name, False, "no figure: the parameters carry no DCO noise")
    trace = locked_run(runner, name, cycles + 500, plusargs=[f"+seed={seed}"])
    rise = lock_rise(trace)
    if rise is None:
        return Case(name, False, "never locked")
    notes = quiet_lock_notes(trace, rise)
    held = (trace.fb[-1] - rise) / T_REF
    if held < cycles:
        notes.append(f"lock held {held:.0f} reference cycles of {cycles}")
    run, stay, margin = hold_figures(trace, rise)
    if stay >= PINNED_LIMIT:
        notes.append(f"{stay} cycles in a row at an end of the range")
    nearest = "no cycle in band 0 or 15" if margin is None else f"nearest an end region {margin} LSB"
    summary = (f"seed {seed}, {held:.0f} reference cycles from lock, longest run of equal decisions {run} (the"
               f" slewing rule ended lock at {OLD_RUN_LIMIT}), longest stay at an end of the range {stay} cycles of"
               f" {PINNED_LIMIT}, {nearest}")
    return Case(name, not notes, "; ".join([summary] + notes),
                {"hold_cycles": float(held), "hold_longest_run": float(run)})


def case_single_missing_edge(runner, name="case_single_missing_edge"):
    """One reference edge left out in lock: no ref_lost, lock held, and the loop back within
    10 ps; the detector's own toggle at the gap is expected and is not counted as a slip."""
    # a gap of one reference period holds exactly one edge, wherever the grid lies
    gap = 2000.0 + 1000 * T_REF * 1e9
    trace = locked_run(runner, name, 2000, [f"{gap:.3f} ref 0", f"{gap + T_REF * 1e9:.3f} ref 1"])
    notes = []
    # the move of the reference at loop closure may leave a gap of its own, so count after it
    ref = trace.ref[trace.ref >= (trace.synchronous or 0.0) - 1e-15]
    missing = int(np.count_nonzero(np.diff(ref) > 1.5 * T_REF))
    if missing != 1 or np.diff(ref).max() > 2.5 * T_REF:
        notes.append(f"{missing} gaps in the reference instead of one missing edge")
    rise = lock_rise(trace)
    if rise is None or rise > gap * 1e-9:
        notes.append("not locked before the missing edge")
    else:
        if np.any(trace.state["lock"][trace.fb > rise] == 0):
            notes.append("lock dropped")
        if np.any(trace.state["ref_lost"] == 1):
            notes.append("ref_lost set")
        before = slips(trace, rise) - slips(trace, gap * 1e-9 - T_REF)
        if before:
            notes.append(f"{before} slips before the missing edge")
        later = (gap * 1e-9 + 20 * T_REF, trace.fb[-1])
        after = slips(trace, later[0])
        if after:
            notes.append(f"{after} slips after the missing edge")
        error = phase_errors(trace.ref, trace.fb)
        if np.any(np.abs(error[trace.ref > later[0]]) > LOCK_LIMIT):
            notes.append("phase error above 10 ps 20 cycles after the missing edge")
    if trace.error_count:
        notes.append(model_errors(trace))
    return Case(name, not notes, "; ".join(notes) or "ok")


def case_band_edges(runner, name="case_band_edges", rate=0.004, down_first=False):
    """The DCO drifts so that the locked loop rolls through every band up and back down (or down
    and back up); no slip."""
    params = runner.params
    target = 16 / T_REF
    ratios = [target / params.freq(band, 128) for band in range(16)]
    path = list(range(16)) + list(range(14, -1, -1))
    if down_first:
        path = list(range(15, -1, -1)) + list(range(1, 16))
    here = path[0]
    script = manual_start(params, 16, lock_window=16, band=here, fine=128)
    script.insert(0, f"0 scale {ratios[here]:.6f} 0")
    at = 3000.0
    for band in path[1:]:
        span = abs(math.log(ratios[here] / ratios[band])) / rate * 1000.0
        script.append(f"{at:.3f} scale {ratios[band]:.6f} {span:.0f}")
        at += span
        here = band
    script.append(f"{at + 2000:.3f} end")
    trace = runner.run(name, script, ["+ref_lead_ps=0"])
    notes = quiet_lock_notes(trace, 2.9e-6, judge_lock=False)
    visited = set(trace.state["band"][trace.fb > 2.9e-6])
    if visited != set(range(16)):
        notes.append(f"bands visited: {sorted(visited)}")
    peaks = roll_peaks(trace, after=2.9e-6)
    ups = [peak for direction, peak in peaks if direction == "up"]
    downs = [peak for direction, peak in peaks if direction == "down"]
    if len(ups) != 15 or len(downs) != 15:
        notes.append(f"{len(ups)} rolls up and {len(downs)} down, 15 each expected")
    passed = not notes
    drops = lock_drops(trace, 2.9e-6)
    if drops:
        notes.append(f"lock dropped {drops} times while following the drift")
    figures = {}
    if ups:
        figures["band_edges_up_peak_ps"] = max(ups) * 1e12
    if downs:
        figures["band_edges_down_peak_ps"] = max(downs) * 1e12
    return Case(name, passed, "; ".join(notes) or "ok", figures)


def roll_peaks(trace, window=200 * T_REF, after=0.0):
    """Direction and largest phase error in the window after each band change past after, in order."""
    error = phase_errors(trace.ref, trace.fb)
    band = trace.state["band"]
    peaks = []
    for index in np.flatnonzero(np.diff(band) != 0) + 1:
        if trace.fb[index] <= after:
            continue
        inside = (trace.ref > trace.fb[index]) & (trace.ref < trace.fb[index] + window)
        peak = float(np.max(np.abs(error[inside]))) if np.any(inside) else float("nan")
        peaks.append(("up" if band[index] > band[index - 1] else "down", peak))
    return peaks


def case_band_shuttle(runner, name="case_band_shuttle", band=8, trips=3, span_ns=16000.0):
    """The DCO drifts so that the locked loop crosses one boundary up and down three times; the steps
    learned for each direction must leave no slip."""
    params = runner.params
    target = 16 / T_REF
    script = manual_start(params, 16, lock_window=16, band=band, fine=128)
    script.insert(0, f"0 scale {target / params.freq(band, 128):.6f} 0")
    up, down = target / params.freq(band, 250), target / params.freq(band, 100)
    at = 3000.0
    for _ in range(trips):
        script.append(f"{at:.3f} scale {up:.6f} {span_ns:.0f}")
        at += span_ns + 2000.0
        script.append(f"{at:.3f} scale {down:.6f} {span_ns:.0f}")
        at += span_ns + 2000.0
    script.append(f"{at:.3f} end")
    trace = runner.run(name, script, ["+ref_lead_ps=0"])
    peaks = roll_peaks(trace, after=2e-6)
    notes = []
    count = slips(trace, 2e-6)
    if count:
        notes.append(f"{count} slips")
    if sum(1 for direction, _ in peaks if direction == "down") < trips:
        notes.append(f"only {len(peaks)} band changes")
    if trace.error_count:
        notes.append(model_errors(trace))
    figures = {}
    # the first crossing each way still uses SHIFT
    later = [peak for number, (_, peak) in enumerate(peaks) if number >= 2]
    if later:
        figures["shuttle_later_peak_ps"] = max(later) * 1e12
    listed = ", ".join(f"{direction} {peak * 1e12:.0f}" for direction, peak in peaks)
    return Case(name, not notes, "; ".join(notes + [f"peak phase error after each crossing (ps): {listed}"]),
                figures)


def phase_step_errors(params, band, fine, kp, ki, step, cycles, folder=None, kf=12, runner=None):
    """Per-reference-cycle phase error (s, positive when fb lags) of the model after a reference
    phase step of step seconds after the third cycle, started in lock at N = 16 on band and fine.

    params is a parameter file or a Params (written into folder); folder holds the build and
    the run unless a runner is given. The loop closes on band and fine with kp, ki, kf and a
    lock window of 16, and the reference is moved at closure to meet the next fb edge.
    """
    if runner is None:
        if folder is None:
            raise ValueError("a folder or a runner is needed")
        folder = Path(folder)
        if isinstance(params, Params):
            folder.mkdir(parents=True, exist_ok=True)
            write_params(folder / "params.txt", params, "celbench.model.phase_step_errors")
            params = folder / "params.txt"
        runner = Runner(folder, params)
    script = manual_start(runner.params, 16, gains={"kp": kp, "ki": ki, "kf": kf}, lock_window=16,
                          band=band, fine=fine)
    script.append(f"{600 + (cycles + 8) * T_REF * 1e9:.3f} end")
    trace = runner.run("case_phase_step", script,
                       ["+ref_lead_ps=0", f"+ref_step_ps={step * 1e12:.4f}", "+ref_step_cycle=3"])
    if trace.synchronous is None:
        raise spice.SimulationError("the loop never closed, so the reference was not moved")
    ref = trace.ref[trace.ref >= trace.synchronous - 1e-15]
    if ref.size < cycles:
        raise spice.SimulationError(f"{ref.size} reference edges of {cycles}")
    return phase_errors(ref[:cycles], trace.fb)


def loop_gains(params):
    """kp and ki as the loop bench sets them: about 1.3 fine LSB of proportional step, ki 8."""
    kp = int(np.clip(round(1.3 / params.scalars["kp_weight"]), 1, 3))
    return kp, 8


def case_phase_step(runner, name="case_phase_step", step=20e-12, cycles=60):
    params = runner.params
    kp, ki = loop_gains(params)
    band, fine = preset(params, 16, kp)
    error = phase_step_errors(runner.params_file, band, fine, kp, ki, step, cycles, runner=runner)
    settled = np.abs(error[-10:]).max()
    notes = [] if settled < LOCK_LIMIT else [f"phase error {settled * 1e12:.1f} ps in the last 10 cycles"]
    return Case(name, not notes, "; ".join(notes) or "ok",
                {"phase_step_peak_ps": float(np.abs(error).max() * 1e12)})


BANDWIDTH_TONES_MHZ = (0.5, 1, 2, 4, 8, 16, 32, 64)
MODULATION = 1e-12
JITTER_RUN_US = 24.0


def case_bandwidth(runner, name="case_bandwidth"):
    """Closed-loop gain from a 1 ps sinusoidal phase modulation of the reference to fb, with the
    DCO noise on, at the register defaults; the -3 dB frequency against the lowest tone."""
    params = runner.params
    gains = []
    for tone in BANDWIDTH_TONES_MHZ:
        cycles = int(max(2000, 20 / (tone * 1e6 * T_REF)))
        script = manual_start(params, 16, lock_window=16)
        script.append(f"{2000 + cycles * T_REF * 1e9:.3f} end")
        trace = runner.run(f"{name}_{tone:g}", script,
                           ["+ref_lead_ps=0", f"+ref_pm_ps={MODULATION * 1e12:g}", f"+ref_pm_mhz={tone:g}"])
        fb = trace.fb[trace.fb > 2e-6]
        index = np.arange(fb.size)
        slope, offset = np.polyfit(index, fb, 1)
        gains.append(tone_gain(fb, fb - (slope * index + offset), tone * 1e6) / MODULATION)
    corner = corner_frequency(np.array(BANDWIDTH_TONES_MHZ) * 1e6, np.array(gains))
    note = ", ".join(f"{tone:g} MHz {gain:.2f}" for tone, gain in zip(BANDWIDTH_TONES_MHZ, gains))
    if corner is None:
        return Case(name, False, f"no figure: no -3 dB point below {BANDWIDTH_TONES_MHZ[-1]} MHz ({note})")
    return Case(name, corner < 25e6, note, {"bandwidth_mhz": corner / 1e6})


def case_jitter(runner, name="case_jitter"):
    """Integrated jitter 1 to 100 MHz at 2.0 GHz output, locked at N = 16 with the DCO noise on,
    at the register defaults."""
    params = runner.params
    script = manual_start(params, 16, lock_window=16)
    script.append(f"{2000 + JITTER_RUN_US * 1000:.3f} end")
    trace = runner.run(name, script, ["+ref_lead_ps=0"])
    out = trace.out[trace.out > 4e-6]
    jitter = integrated_jitter(out, 1e6, 100e6)
    return Case(name, jitter <= 5e-12, "estimate from device noise through the model",
                {"jitter_ps": jitter * 1e12})


def guarded(case, runner, name, **options):
    """One case; a record that its measurement cannot read makes a failed case with no figure,
    while a simulator failure still ends the bench."""
    try:
        return case(runner, name=name, **options)
    except ValueError as error:
        return Case(name, False, f"no figure: {error}")


def case_plan(runner):
    """Every case as (function, name, options), in report order."""
    plan = [(case_ramp, "case_ramp", {}),
            (case_ramp_back, "case_ramp_back_1us", {}),
            (case_ramp_back, "case_ramp_back_10us", {"slew": SLEW_10US}),
            (case_ramp_reversal, "case_ramp_reversal", {}),
            (case_ramp_slew_write, "case_ramp_slew_write", {}),
            (case_ramp_gain_write, "case_ramp_gain_write", {}),
            (case_cold_lock, "case_cold_lock", {}),
            (case_cold_lock, "case_cold_lock_dco_high", {"scale": 1.1}),
            (case_cold_lock_spread, "case_cold_lock_spread", {}),
            (case_refloss, "case_refloss", {}),
            (case_ramp, "case_refloss_in_ramp", {"outage": (3500.0, 2000.0)}),
            (case_locked, "case_locked_10k", {}),
            (case_warming_drift, "case_warming_drift", {}),
            (case_frequency_step, "case_frequency_step", {}),
            (case_range_end, "case_range_end", {}),
            (case_single_missing_edge, "case_single_missing_edge", {}),
            (case_band_edges, "case_band_edges", {}),
            (case_band_shuttle, "case_band_shuttle", {}),
            (case_phase_step, "case_phase_step", {}),
            (case_driver_order, "case_driver_order", {}),
            (case_driver_gate, "case_driver_gate", {}),
            (case_unreachable_target, "case_unreachable_target", {}),
            (case_second_target, "case_second_target", {}),
            (case_reinit, "case_reinit", {})]
    plan += [(case_lock_hold, f"case_lock_hold_{seed}", {"seed": seed}) for seed in HOLD_SEEDS]
    if runner.params.noise:
        plan += [(case_bandwidth, "case_bandwidth", {}), (case_jitter, "case_jitter", {})]
    return plan


def run_cases(folder, params_file, simulator="verilator"):
    """Every model case from one parameter file; returns the runner, the cases and the rows."""
    runner = Runner(folder, params_file, simulator)
    cases = [guarded(case, runner, name, **options) for case, name, options in case_plan(runner)]
    return runner, cases, case_rows(runner, cases)


# cases of several model runs or one long one, queued first so that none of them starts last
LONG_CASES = ("case_band_edges", "case_cold_lock_spread", "case_bandwidth", "case_driver_order", "case_band_shuttle",
              "case_ramp_back_10us", "case_second_target", "case_reinit") + tuple(f"case_lock_hold_{seed}" for seed in HOLD_SEEDS)
LATER_STARTS = ("case_second_target", "case_reinit")
RAMP_CASES = ("case_ramp", "case_ramp_back_1us", "case_ramp_back_10us", "case_ramp_reversal", "case_ramp_slew_write",
              "case_ramp_gain_write")


def run_cases_side_by_side(runner, pool):
    """run_cases() on a runner made already, the cases side by side in pool, the long ones queued first."""
    plan = case_plan(runner)
    order = sorted(range(len(plan)), key=lambda index: (LONG_CASES.index(plan[index][1])
                                                        if plan[index][1] in LONG_CASES else len(LONG_CASES), index))
    jobs = {index: pool.submit(guarded, plan[index][0], runner, plan[index][1], **plan[index][2]) for index in order}
    cases = [jobs[index].result() for index in range(len(plan))]
    return cases, case_rows(runner, cases)


def case_rows(runner, cases):
    figures = {}
    for case in cases:
        figures.setdefault(case.name, case.figures)
    ramp = [figures.get(name, {}).get("ramp_min_period_pct") for name in RAMP_CASES]
    rows = {"ramp_min_period_pct": None if None in ramp else min(ramp)}
    cold = [figures[name].get("cold_lock_us")
            for name in ("case_cold_lock", "case_cold_lock_dco_high", "case_cold_lock_spread", "case_driver_order")]
    # the later starts of a driver program count where they ran
    cold += [figures[name].get("cold_lock_us") for name in LATER_STARTS if name in figures]
    rows["cold_lock_us"] = None if None in cold else max(cold)
    rows["refloss_flag_cycles"] = figures["case_refloss"].get("refloss_flag_cycles")
    rows["refloss_hold_pct"] = figures["case_refloss"].get("refloss_hold_pct")
    if runner.params.noise:
        rows["bandwidth_mhz"] = figures["case_bandwidth"].get("bandwidth_mhz")
        rows["jitter_ps"] = figures["case_jitter"].get("jitter_ps")
    return rows


def report(runner, cases, rows, source):
    """Print the cases and the rows as the benches read them."""
    params = runner.params
    print(f"model: parameters from {source} ({params.origin or 'no origin line'}), corner {params.corner}")
    for case in cases:
        figures = ", ".join(f"{key} {value:.3f}" for key, value in case.figures.items())
        print(f"model {case.name}: {'pass' if case.passed else 'FAIL'}: {case.note}"
              + (f" ({figures})" if figures else ""))
    for key, value in rows.items():
        if value is None:
            print(f"model {key}: no figure")
        else:
            print(f"{key} = {value:.4f}")
    if params.noise:
        print("model jitter_ps is an estimate from device noise (the noise budget's DCO coefficients)"
              " through the model, not a transistor run")
    else:
        print("model bandwidth_mhz and jitter_ps: not built (no DCO noise coefficients in the parameters)")


NOISE_KEYS = ("dco_white_c", "dco_flicker_b", "dco_noise_f0")


def apply_noise(params, coefficients, band, fine):
    """Put the noise budget's coefficients at band and fine into params, and print them."""
    from . import noise

    missing = [key for key in NOISE_KEYS if key not in coefficients]
    if missing:
        raise ValueError(f"the noise budget gave no {', '.join(missing)}")
    params.scalars.update({key: float(coefficients[key]) for key in NOISE_KEYS})
    print(f"model noise at band {band}, fine {fine}: " + ", ".join(
        f"{key} {params.scalars[key]:.4g}" for key in NOISE_KEYS) + " (estimate from device noise)")

    # The tracking kp must turn the phase faster than the DCO's random walk moves it.
    freq = params.freq(band, fine)
    lsb_share = (params.freq(band, fine + 1) - params.freq(band, fine - 1)) / 2 / freq
    kp, unit_step, walk = noise.smallest_kp(params.scalars["kp_weight"], lsb_share, params.scalars["dco_white_c"])
    print(f"kp from the noise budget: one kp unit turns the phase {unit_step * 1e12:.3f} ps a reference cycle,"
          f" the DCO's random walk {walk * 1e15:.1f} fs rms; smallest kp with a 3 to 1 margin:"
          f" {kp if kp is not None else 'none of 1 to 3'} (kp_track resets to 1)")


def bench_side_by_side(context, sweep, pool, fit_runs, build_job, noise_runs):
    """Fit the model at the bench's corner from its own runs and sweep, then run the cases.

    The simulations run side by side in pool. fit_runs (fit.FitRuns), build_job, the model's
    build, and noise_runs (blocks.NoiseRuns), the noise budget, were started beside the sweep.
    """
    folder = context.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    band, fine, coefficients = noise_runs.result(sweep)
    params = fit_runs.params(sweep)
    apply_noise(params, coefficients, band, fine)
    params_file = folder / "params.txt"
    write_params(params_file, params, f"celbench.model.bench_side_by_side (signoff bench at {context.corner})")
    print_fit(context, params)
    runner = Runner.built(folder, params_file, build_job.result())
    cases, rows = run_cases_side_by_side(runner, pool)
    report(runner, cases, rows, params_file)
    return rows


def print_fit(context, params):
    fitted = ", ".join(f"{key} {params.scalars[key]:.4g}" for key in SCALARS if key in params.scalars)
    print(f"model fit at {context.corner}: {fitted}")
    for note in params.scalars.get(SETTLE_NOTE, ()):
        print(f"model fit at {context.corner}: {note}")


# LONG HOLD
# Runs of 250,000 cycles from seeds above the bench's own; each trace (about 45 MB) goes once it has been read.
LONG_HOLD_RUN = 250_000
LONG_HOLD_FIRST_SEED = 101


def long_hold(runner, cycles):
    """Lock held in noise over at least cycles reference cycles in runs of LONG_HOLD_RUN; returns the cases."""
    cases = []
    for index in range(math.ceil(cycles / LONG_HOLD_RUN)):
        seed = LONG_HOLD_FIRST_SEED + index
        name = f"lock_hold_{seed}"
        started = cpu_seconds()
        case = guarded(case_lock_hold, runner, name, seed=seed, cycles=LONG_HOLD_RUN)
        (runner.folder / name / "trace.txt").unlink(missing_ok=True)
        print(f"lock-hold {name}: {'pass' if case.passed else 'FAIL'}: {case.note}"
              f" ({cpu_seconds() - started:.0f} CPU s)", flush=True)
        cases.append(case)
    held = sum(case.figures.get("hold_cycles", 0.0) for case in cases)
    longest = max((case.figures.get("hold_longest_run", 0.0) for case in cases), default=0.0)
    failed = [case.name for case in cases if not case.passed]
    print(f"lock-hold: {len(cases)} runs, {held:.0f} reference cycles held, longest run of equal decisions"
          f" {longest:.0f}, {'every run held lock' if not failed else 'failed: ' + ', '.join(failed)}")
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model's cases from a parameter file.")
    parser.add_argument("--params", default=str(DEFAULT_PARAMS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "model"))
    parser.add_argument("--simulator", choices=("verilator", "icarus"), default="verilator")
    parser.add_argument("--hold", type=int, metavar="CYCLES",
                        help="run only the long hold of lock in noise over CYCLES reference cycles")
    arguments = parser.parse_args(argv)
    started = cpu_seconds()
    if arguments.hold:
        folder = Path(arguments.folder).resolve()
        runner = Runner(folder, arguments.params, arguments.simulator)
        print(f"lock-hold: parameters from {arguments.params} ({runner.params.origin or 'no origin line'}),"
              f" corner {runner.params.corner}")
        cases = long_hold(runner, arguments.hold)
        print(f"cpu_s = {cpu_seconds() - started:.0f}")
        return 0 if all(case.passed for case in cases) else 1
    runner, cases, rows = run_cases(Path(arguments.folder).resolve(), arguments.params,
                                    arguments.simulator)
    report(runner, cases, rows, arguments.params)
    print(f"cpu_s = {cpu_seconds() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
