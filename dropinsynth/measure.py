import math
from pathlib import Path

import numpy as np

SETTLED_SHARE = 0.1  # least share of the record that must follow the settling time


# INPUT CHECKS

def _number(value, name):
    """A finite float, or ValueError naming the argument."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def _samples(t, v, name="v"):
    """Time and value arrays of one record, at least two samples, finite, time strictly increasing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"t and {name} must be one-dimensional arrays")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples but {name} has {v.size}")
    if t.size < 2:
        raise ValueError(f"need at least 2 samples, got {t.size}")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError(f"t and {name} must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    return t, v


def _times(values, name):
    """A non-empty, finite, sorted array of event times."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty list of times")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be finite")
    if np.any(np.diff(values) < 0):
        raise ValueError(f"{name} must be sorted in time")
    return values


def _is_number(token):
    """True when the token reads as a float."""
    try:
        float(token)
    except ValueError:
        return False
    return True


# READING NGSPICE OUTPUT

def read_wrdata(path, names):
    """Vectors of a wrdata file as name -> (t, v), paired or wr_singlescale layout (known from the column count)."""
    if isinstance(names, str) or len(names) == 0:
        raise ValueError("names must be a non-empty list of vector names")
    names = list(names)
    if len(set(names)) != len(names):
        raise ValueError(f"names repeat: {names}")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not rows:
        raise ValueError(f"{path} is empty")

    # Optional wr_vecnames header
    header = None
    if not any(_is_number(token) for token in rows[0][1]):
        header = [token.lower() for token in rows[0][1]]
        rows = rows[1:]
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} data rows, need at least 2")

    # Layout from the column count
    count = len(names)
    width = len(rows[0][1])
    if width == count + 1:
        single_scale = True
    elif width == 2 * count:
        single_scale = False
    else:
        raise ValueError(
            f"{path} has {width} columns, but {count} vectors need {2 * count} (time, value pairs)"
            f" or {count + 1} (wr_singlescale)")

    if header is not None:
        if len(header) != width:
            raise ValueError(f"{path} header has {len(header)} names for {width} columns")
        found = header[1:] if single_scale else header[1::2]
        if found != [name.lower() for name in names]:
            raise ValueError(f"{path} holds vectors {found}, not {names}")

    # Numbers
    values = []
    for number, tokens in rows:
        if len(tokens) != width:
            raise ValueError(f"{path} line {number}: {len(tokens)} columns, expected {width}")
        try:
            values.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path} line {number}: non-numeric token in {' '.join(tokens)!r}") from None
    table = np.array(values)

    bad = np.flatnonzero(~np.all(np.isfinite(table), axis=1))
    if bad.size:
        raise ValueError(f"{path} line {rows[bad[0]][0]}: value is not finite")

    # Time columns
    scale = table[:, 0]
    paired_times = np.all(table[:, 0::2] == scale[:, None])
    if not single_scale and not paired_times:
        raise ValueError(f"{path}: the time columns of the vectors differ")

    # A paired file of k vectors has the width of a single-scale file of 2k - 1 vectors.
    # Only its repeated time columns tell the two apart when no header is written.
    if single_scale and width >= 4 and width % 2 == 0 and paired_times:
        raise ValueError(f"{path} holds {width // 2} (time, value) pairs, not {count} vectors")

    bad = np.flatnonzero(np.diff(scale) < 0)
    if bad.size:
        raise ValueError(f"{path} line {rows[bad[0] + 1][0]}: time goes back")

    # ngspice can write a breakpoint's time twice, the second row being the accepted solution, so
    # only the last row of a repeated time is kept.
    kept = np.append(np.diff(scale) > 0, True)
    scale, table = scale[kept], table[kept]
    if scale.size < 2:
        raise ValueError(f"{path} holds a single time point")

    columns = range(1, count + 1) if single_scale else range(1, 2 * count, 2)
    return {name: (scale.copy(), table[:, column].copy()) for name, column in zip(names, columns)}


# EDGES AND FREQUENCY

def crossings(t, v, level, edge):
    """Times where v crosses level on a "rise" or "fall" edge, linearly interpolated between samples."""
    if edge not in ("rise", "fall"):
        raise ValueError(f'edge must be "rise" or "fall", got {edge!r}')
    t, v = _samples(t, v)
    level = _number(level, "level")

    # A sample exactly on the level counts as above it, so rises and falls always alternate.
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, start=0.0):
    """Mean frequency (Hz) from the first to the last rising crossing at or after start."""
    start = _number(start, "start")
    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise ValueError(f"need 2 rising crossings of {level} after {start} s, found {rises.size}")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def counts_between(edges, windows):
    """Number of edges e with windows[i] <= e < windows[i + 1], one count per window."""
    edges = _times(edges, "edges")
    windows = _times(windows, "windows")
    if windows.size < 2:
        raise ValueError("windows needs at least 2 edges")
    if np.any(np.diff(windows) <= 0):
        raise ValueError("windows must increase strictly")
    before = np.searchsorted(edges, windows, side="left")
    return np.diff(before).astype(int)


# LOOP FIGURES

def phase_errors(reference_edges, divided_edges):
    """Each divided edge minus its nearest reference edge (s), positive when the divided clock lags."""
    reference = _times(reference_edges, "reference_edges")
    divided = _times(divided_edges, "divided_edges")
    index = np.searchsorted(reference, divided)
    lag = divided - reference[np.maximum(index - 1, 0)]
    lead = divided - reference[np.minimum(index, reference.size - 1)]

    # Exactly half a period away counts as a lag.
    return np.where(np.abs(lag) <= np.abs(lead), lag, lead)


def correction_sign(phase_error, frequency_change):
    """+1 when the frequency change shrinks the phase error (a lagging clock speeds up), -1 when it grows it."""
    phase_error = _number(phase_error, "phase_error")
    frequency_change = _number(frequency_change, "frequency_change")
    if phase_error == 0 or frequency_change == 0:
        raise ValueError(
            f"no sign with phase_error {phase_error} s and frequency_change {frequency_change} Hz")
    return 1 if (phase_error > 0) == (frequency_change > 0) else -1


def worst_magnitude(values):
    """The value of largest magnitude, returned with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("values must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise ValueError("values must be finite")
    return float(values[np.argmax(np.abs(values))])


# SUPPLY AND SETTLING

def supply_power(t, current, vdd, start, stop):
    """Mean power (W) a supply delivers over [start, stop] from its branch current (negative when delivering)."""
    t, current = _samples(t, current, "current")
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window [{start}, {stop}] s is not inside the record [{t[0]}, {t[-1]}] s")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"window [{start}, {stop}] s holds fewer than 2 samples")

    # Trapezoidal charge, window ends interpolated
    times = np.concatenate(([start], t[inside], [stop]))
    currents = np.interp(times, t, current)
    charge = np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))
    return float(-vdd * charge / (stop - start))


def settling_time(t, error, window, start=0.0):
    """Time after which |error| stays within window, which must leave the last 10 % of the record after start."""
    t, error = _samples(t, error, "error")
    window = _number(window, "window")
    if window <= 0:
        raise ValueError(f"window must be positive, got {window}")
    start = _number(start, "start")
    first = int(np.searchsorted(t, start))
    if t.size - first < 2:
        raise ValueError(f"fewer than 2 samples after start {start} s")

    outside = first + np.flatnonzero(np.abs(error[first:]) > window)
    if outside.size == 0:
        settled = t[first]
    else:
        last = outside[-1]
        if last == t.size - 1:
            raise ValueError(f"error {error[-1]} is outside the window {window} at the end of the record")
        edge = math.copysign(window, error[last])
        fraction = (edge - error[last]) / (error[last + 1] - error[last])
        settled = t[last] + fraction * (t[last + 1] - t[last])

    if t[-1] - settled < SETTLED_SHARE * (t[-1] - t[first]):
        raise ValueError(
            f"settled at {settled} s, under {SETTLED_SHARE * 100:g} % of the record before its end {t[-1]} s")
    return float(settled)
