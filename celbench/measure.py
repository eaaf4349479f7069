import math
from pathlib import Path

import numpy as np


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _edges(values, name):
    edges = _vector(values, name)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return edges


def _waveform(t, v):
    time = _edges(t, "time")
    value = _vector(v, "waveform")
    if value.size != time.size or time.size < 2:
        raise ValueError("time and waveform need equal lengths of at least 2")
    return time, value


def _cycles(*arrays):
    lengths = {np.size(array) for array in arrays}
    if len(lengths) != 1 or 0 in lengths:
        raise ValueError("per-cycle arrays must be non-empty and of equal length")


def _flags(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(bool)


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict holding "time" and every requested name. Names are matched
    without regard to case, as ngspice treats them.
    """
    path = Path(path)
    try:
        with path.open() as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error

    columns = [name.lower() for name in header]
    if len(set(columns)) != len(columns):
        raise ValueError(f"{path}: repeated column name (wr_singlescale not set?)")
    if "time" not in columns:
        raise ValueError(f"{path}: no time column")
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: missing column {', '.join(missing)}")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")

    data = np.empty((len(rows), len(columns)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(columns):
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {len(columns)}")
        try:
            data[number - 2] = [float(field) for field in row]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not a number ({error})") from error
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinity in data")

    time = data[:, columns.index("time")]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")

    result = {"time": time}
    for name in names:
        result[name] = data[:, columns.index(name.lower())]
    return result


# EDGES AND SAMPLES

def crossings(t, v, level, edge):
    """Linearly interpolated times where v crosses level in the given direction."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"unknown edge {edge!r}, expected 'rise' or 'fall'")
    time, value = _waveform(t, v)

    # a sample exactly at level counts as high, so rises and falls alternate
    high = value >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_logic(t, v, times, level):
    """Logic level of v at the given times, interpolated and compared with level."""
    time, value = _waveform(t, v)
    times = _vector(times, "sample times")
    if times[0] < time[0] or times[-1] > time[-1]:
        raise ValueError("sample times outside the waveform")
    return np.interp(times, time, value) >= level


def cycle_frequency(edges, bounds):
    """Mean frequency of a clock, from its edges, over each interval between bounds."""
    edges = _edges(edges, "clock edges")
    bounds = _edges(bounds, "cycle bounds")
    if edges.size < 2 or bounds.size < 2:
        raise ValueError("need at least two clock edges and two bounds")
    if bounds[0] < edges[0] or bounds[-1] > edges[-1]:
        raise ValueError("cycle bounds outside the clock record")

    # edge count as a continuous phase in cycles
    phase = np.interp(bounds, edges, np.arange(edges.size))
    return np.diff(phase) / np.diff(bounds)


# LOOP FIGURES

def pair_phase_error(ref_edges, fb_edges):
    """Per reference edge, the nearest fb edge minus the ref edge (positive when fb lags)."""
    ref = _edges(ref_edges, "ref edges")
    fb = _edges(fb_edges, "fb edges")

    later = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    earlier = np.clip(later - 1, 0, fb.size - 1)
    lag = fb[later] - ref
    lead = fb[earlier] - ref
    return np.where(np.abs(lag) < np.abs(lead), lag, lead)


def count_errors(ck_edges, fb_edges, n):
    """Number of complete fb periods that do not hold exactly n ck rising edges.

    n is one modulus for every period, or one a period (fb_edges.size - 1 of them).
    """
    ck = _edges(ck_edges, "ck edges")
    fb = _edges(fb_edges, "fb edges")
    if fb.size < 2:
        raise ValueError("need at least two fb edges")
    if np.ndim(n) and np.size(n) != fb.size - 1:
        raise ValueError(f"{np.size(n)} moduli for {fb.size - 1} fb periods")
    if ck.size < 2:
        raise ValueError("need at least two ck edges")
    grid = np.append(ck, 2 * ck[-1] - ck[-2])
    if fb[0] <= ck[0] or fb[-1] >= grid[-1]:
        raise ValueError("fb edges run outside the ck record")

    # Each fb period owns the ck edges from its own launching edge up to the next
    # launching edge. Bounds sit half a ck period before the launching edges, found
    # from the mean phase of fb on the ck grid, so no launch delay puts an edge on a bound.
    position = np.interp(fb, grid, np.arange(grid.size))
    rotation = np.mean(np.exp(2j * np.pi * position))
    delay = (np.angle(rotation) / (2 * np.pi)) % 1.0
    bounds = np.floor(position - delay - 0.5)
    return int(np.count_nonzero(np.diff(bounds) != n))


def lock_cycles(phase_err, lock_flag, slipped, limit):
    """Consecutive cycles at the end with lock high, no slip and |phase error| <= limit."""
    _cycles(phase_err, lock_flag, slipped)
    if limit < 0:
        raise ValueError("limit must not be negative")
    error = _vector(phase_err, "phase error")
    good = _flags(lock_flag, "lock flag") & ~_flags(slipped, "slipped") & (np.abs(error) <= limit)

    bad = np.flatnonzero(~good)
    return int(good.size if bad.size == 0 else good.size - 1 - bad[-1])


def sign_errors(decision, freq, code, slipped, lag=2):
    """Reference cycles in which the DCO control moved against the detector's decision.

    A decision change from cycle k-1 to k must move the cycle's mean frequency the
    same way (proportional path). The integrator code must not step against
    decision k at cycle k+lag (integral path), where lag is the synchroniser
    latency in cycles. Cycles k to k+lag with a slip flagged are exempt from the
    integral rule because the slip path moves the code on its own.
    """
    _cycles(decision, freq, code, slipped)
    decision = _flags(decision, "decision").astype(int)
    slipped = _flags(slipped, "slipped")
    freq = _vector(freq, "freq")
    code = _vector(code, "code")
    if not isinstance(lag, (int, np.integer)) or lag < 1:
        raise ValueError("lag must be a positive integer")
    if decision.size <= lag:
        raise ValueError(f"need more than {lag} cycles")

    wrong = np.zeros(decision.size, dtype=bool)

    # proportional path
    decision_step = np.diff(decision)
    changed = np.flatnonzero(decision_step) + 1
    wrong[changed] = np.sign(np.diff(freq)[changed - 1]) != decision_step[changed - 1]

    # integral path
    cycles = decision.size - lag
    code_step = np.diff(code)[lag - 1:]
    against = code_step * (2 * decision[:cycles] - 1) < 0
    window = np.lib.stride_tricks.sliding_window_view(slipped, lag + 1)
    wrong[:cycles] |= against & ~window.any(axis=1)

    return int(np.count_nonzero(wrong))


def settle_index(values, target, tolerance):
    """First index from which every value stays within tolerance of target."""
    values = _vector(values, "values")
    outside = np.flatnonzero(np.abs(values - target) > tolerance)
    if outside.size == 0:
        return 0
    if outside[-1] == values.size - 1:
        raise ValueError("record ends outside the tolerance")
    return int(outside[-1] + 1)


# POWER AND SPUR

def supply_power_mw(t, i, vdd, t0, t1):
    """Mean power in mW drawn from a supply over [t0, t1], from its source current.

    ngspice gives a sourcing supply a negative current, so power is vdd * mean(-i),
    weighted by the trapezoidal rule.
    """
    time, current = _waveform(t, i)
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    if not time[0] <= t0 < t1 <= time[-1]:
        raise ValueError(f"window [{t0}, {t1}] not inside data [{time[0]}, {time[-1]}]")

    inside = (time > t0) & (time < t1)
    grid = np.concatenate(([t0], time[inside], [t1]))
    drawn = -np.interp(grid, time, current)
    power = vdd * np.trapezoid(drawn, grid) / (t1 - t0) * 1e3
    if power < 0:
        raise ValueError(f"supply delivers no power on average ({power:.4g} mW), check its wiring")
    return float(power)


def ref_spur_dbc(edges, f_ref):
    """Reference spur of a clock in dBc, from the phase modulation of its rising edges."""
    edges = _edges(edges, "clock edges")
    if f_ref <= 0:
        raise ValueError("f_ref must be positive")
    if edges[-1] - edges[0] < 3 / f_ref:
        raise ValueError("record shorter than three reference periods")

    # Line and tone are fitted together, so a record that is not a whole number
    # of reference periods does not leak the tone into the period.
    index = np.arange(edges.size)
    angle = 2 * math.pi * f_ref * edges
    basis = np.column_stack((np.ones(edges.size), index, np.cos(angle), np.sin(angle)))
    fit = np.linalg.lstsq(basis, edges - edges[0], rcond=None)[0]
    period = fit[1]
    if f_ref >= 0.5 / period:
        raise ValueError("f_ref at or above half the clock frequency")

    amplitude = math.hypot(fit[2], fit[3])
    beta = 2 * math.pi * amplitude / period
    return 20 * math.log10(beta / 2)


# TRANSISTOR RESPONSE

def proportional_sign_errors(decision, freq, commanded, step_hz, share=0.5):
    """Decision changes that the DCO's measured frequency did not follow.

    decision is the detector's decision per reference cycle, freq the DCO's
    frequency measured over the fb period that follows it, and commanded the
    frequency the integrator's code asks for in that period. The proportional
    path acts within the cycle, so at each change of decision the residual
    freq - commanded must move the decision's way by at least share of step_hz,
    the fitted proportional step. Returns (wrong, changes); a record with no
    decision change cannot be checked and fails.
    """
    _cycles(decision, freq, commanded)
    decision = _flags(decision, "decision").astype(int)
    residual = _vector(freq, "freq") - _vector(commanded, "commanded")
    if not step_hz > 0 or not 0 < share <= 1:
        raise ValueError("step_hz must be positive and share in (0, 1]")

    changed = np.flatnonzero(np.diff(decision)) + 1
    if changed.size == 0:
        raise ValueError("no decision change, so no cycle can be checked")
    moved = (residual[changed] - residual[changed - 1]) * (decision[changed] - decision[changed - 1])
    return int(np.count_nonzero(moved < share * step_hz)), int(changed.size)


def limit_cycle_start(decision, start=0, longest=3, cycles=4):
    """First cycle from start on after which no decision repeats more than longest times.

    The stretch from there to the end is the loop's limit cycle; it must hold at
    least cycles reference cycles and one change of decision.
    """
    decision = _flags(decision, "decision").astype(int)
    if not 0 <= start < decision.size:
        raise ValueError("start outside the record")
    begin = start
    run = 1
    for index in range(start + 1, decision.size):
        run = run + 1 if decision[index] == decision[index - 1] else 1
        if run > longest:
            begin = index + 1
    if decision.size - begin < cycles or np.all(decision[begin:] == decision[begin]):
        raise ValueError(f"no limit cycle of {cycles} cycles from cycle {start} on")
    return int(begin)


def code_step_errors(decision, freq, commanded, share=0.5):
    """Integrator steps that the DCO's measured frequency did not follow.

    In cycles with no change of decision, pbb holds still, so a step of the code's
    frequency (commanded, from the logic's fine and dither) must show in the
    measured freq with its sign and at least share of its size. Returns (wrong,
    checked).
    """
    _cycles(decision, freq, commanded)
    decision = _flags(decision, "decision").astype(int)
    freq = _vector(freq, "freq")
    commanded = _vector(commanded, "commanded")
    if not 0 < share <= 1:
        raise ValueError("share must lie in (0, 1]")

    asked = np.diff(commanded)
    checked = (np.diff(decision) == 0) & (asked != 0)
    followed = np.diff(freq) * np.sign(asked) >= share * np.abs(asked)
    return int(np.count_nonzero(checked & ~followed)), int(np.count_nonzero(checked))
