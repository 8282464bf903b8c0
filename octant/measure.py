import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class TooFewEdges(ValueError):
    """A window holds fewer edges than a frequency needs."""


def _vector_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


def read_wrdata(path, names):
    """Columns t a t b ... (default) or t a b ... (set wr_singlescale); header of set wr_vecnames allowed."""
    path = Path(path)
    names = [str(name) for name in names]
    if not names:
        raise ValueError("read_wrdata: no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"read_wrdata: vector names must be unique and not 'time': {names}")

    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read: {error}") from None
    if not text.strip():
        raise WaveformError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: truncated last line (no line end)")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if tokens:
            rows.append((number, tokens))

    # header
    header = None
    if rows[0][1][0].lower() == "time":
        header = rows.pop(0)
        if not rows:
            raise WaveformError(f"{path}: header but no data")

    count = len(rows[0][1])
    multi = 2 * len(names)
    single = 1 + len(names)
    if count not in (multi, single):
        raise WaveformError(
            f"{path}: line {rows[0][0]} has {count} columns, expected {multi} (t a t b ...) "
            f"or {single} (single time column) for {len(names)} vectors")
    for number, tokens in rows:
        if len(tokens) != count:
            where = "last line" if number == rows[-1][0] else f"line {number}"
            raise WaveformError(f"{path}: ragged {where}: {len(tokens)} columns, expected {count}")
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data row, need at least 2")

    try:
        data = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError:
        for number, tokens in rows:
            for column, token in enumerate(tokens, start=1):
                try:
                    float(token)
                except ValueError:
                    raise WaveformError(
                        f"{path}: line {number} column {column}: non-numeric token {token!r}") from None
        raise
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise WaveformError(
            f"{path}: line {rows[row][0]} column {column + 1}: non-finite value {rows[row][1][column]!r}")

    if count == single:
        time = data[:, 0]
        columns = data[:, 1:]
        layout = ["time"] + names
        for index in range(len(names)):
            if np.array_equal(columns[:, index], time):
                raise WaveformError(
                    f"{path}: column {index + 2} repeats time: t a t b layout read with wrong names {names}")
    else:
        time = data[:, 0]
        scales = data[:, 0::2]
        if not np.array_equal(scales, np.repeat(time[:, None], len(names), axis=1)):
            raise WaveformError(f"{path}: time columns differ between vectors")
        columns = data[:, 1::2]
        layout = [item for name in names for item in ("time", name)]

    if header is not None:
        found = [_vector_key(token) for token in header[1]]
        expected = [_vector_key(token) for token in layout]
        if found != expected:
            raise WaveformError(f"{path}: header {header[1]} does not match vectors {names}")

    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}: time not increasing at line {rows[index][0]} "
            f"({time[index - 1]:.9g} then {time[index]:.9g})")

    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = columns[:, index].copy()
    return result


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value arrays differ in shape: {t.shape} {v.shape}")
    if t.size < 2:
        raise ValueError("need at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time not increasing")
    return t, v


def _check_window(t, t_start, t_stop):
    if not t_stop > t_start:
        raise ValueError(f"empty window {t_start:g} .. {t_stop:g}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:g} .. {t_stop:g} outside data {t[0]:g} .. {t[-1]:g}")


def crossings(t, v, level, edge="rise", hysteresis=0.0):
    """Level crossings by linear interpolation; an edge counts once v has gone from below
    level - hysteresis to above level + hysteresis (mirrored for fall)."""
    t, v = _check_trace(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if edge == "fall":
        v = -v
        level = -level

    # state per sample: -1 low, +1 high, 0 inside band
    state = np.zeros(v.size, dtype=int)
    state[v < level - hysteresis] = -1
    state[v > level + hysteresis] = 1
    decided = np.flatnonzero(state)
    if decided.size < 2:
        return np.empty(0)
    changes = np.flatnonzero((state[decided[:-1]] == -1) & (state[decided[1:]] == 1))
    ends = decided[changes + 1]

    # last upward pass of level before the band is left
    passes = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    starts = passes[np.searchsorted(passes, ends) - 1]
    fraction = (level - v[starts]) / (v[starts + 1] - v[starts])
    return t[starts] + fraction * (t[starts + 1] - t[starts])


def frequency(t, v, level, t_start, t_stop, hysteresis=0.0, min_edges=3):
    """Whole periods between the first and last rising edge in the window; TooFewEdges with fewer
    than min_edges (at least 2)."""
    t, v = _check_trace(t, v)
    _check_window(t, t_start, t_stop)
    if isinstance(min_edges, bool) or not isinstance(min_edges, int) or min_edges < 2:
        raise ValueError(f"min_edges must be a whole number of at least 2, not {min_edges!r}")
    edges = crossings(t, v, level, "rise", hysteresis)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < min_edges:
        raise TooFewEdges(f"{edges.size} rising edges in {t_start:g} .. {t_stop:g}, need at least {min_edges}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_errors(ref_edges, fb_edges):
    """error = ref - nearest fb edge: negative while ref leads fb, positive while fb leads."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size == 0:
        raise ValueError("no feedback edges")
    if np.any(np.diff(fb_edges) <= 0):
        raise ValueError("feedback edges not increasing")
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, max(fb_edges.size - 1, 1))
    before = fb_edges[index - 1]
    after = fb_edges[np.minimum(index, fb_edges.size - 1)]
    nearest = np.where(np.abs(ref_edges - before) <= np.abs(after - ref_edges), before, after)
    return ref_edges.copy(), ref_edges - nearest


def spacing_degrees(edge_lists, period):
    """Lag of phase k+1 (mod N) behind phase k in degrees, one array a pair, each edge of k
    matched to the edge of k+1 nearest its expected time."""
    count = len(edge_lists)
    if count < 2:
        raise ValueError("need at least 2 phases")
    if not period > 0:
        raise ValueError("period must be positive")
    edge_lists = [np.asarray(edges, dtype=float) for edges in edge_lists]
    for phase, edges in enumerate(edge_lists):
        if edges.size == 0:
            raise ValueError(f"phase {phase} has no edges")
        if np.any(np.diff(edges) <= 0):
            raise ValueError(f"phase {phase} edges not increasing")
    step = period / count

    spacings = []
    for phase in range(count):
        early = edge_lists[phase]
        late = edge_lists[(phase + 1) % count]
        expected = early + step
        # partner must lie inside the record
        inside = (expected >= late[0] - period / 2) & (expected <= late[-1] + period / 2)
        expected = expected[inside]
        if expected.size == 0:
            raise ValueError(f"no edges of phase {(phase + 1) % count} match phase {phase}")
        index = np.clip(np.searchsorted(late, expected), 1, max(late.size - 1, 1))
        before = late[index - 1]
        after = late[np.minimum(index, late.size - 1)]
        partner = np.where(np.abs(expected - before) <= np.abs(after - expected), before, after)
        spacings.append(360.0 * (partner - early[inside]) / period)
    return spacings


def spacing_errors(edge_lists, period):
    nominal = 360.0 / len(edge_lists)
    spacings = spacing_degrees(edge_lists, period)
    return max(float(np.max(np.abs(spacing - nominal))) for spacing in spacings)


def duty_cycles(t, v, level, t_start, t_stop, hysteresis=0.0):
    """Duty in percent of each whole cycle (rise to next rise) inside the window."""
    t, v = _check_trace(t, v)
    _check_window(t, t_start, t_stop)
    rises = crossings(t, v, level, "rise", hysteresis)
    falls = crossings(t, v, level, "fall", hysteresis)
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    if rises.size < 2:
        raise ValueError(f"no whole cycle in {t_start:g} .. {t_stop:g}")
    index = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(index >= falls.size) or np.any(falls[np.minimum(index, falls.size - 1)] >= rises[1:]):
        raise ValueError("cycle without a falling edge")
    high = falls[index] - rises[:-1]
    return 100.0 * high / np.diff(rises)


def duty_error(t, v, level, t_start, t_stop, hysteresis=0.0):
    return float(np.max(np.abs(duty_cycles(t, v, level, t_start, t_stop, hysteresis) - 50.0)))


def pulse_widths(t, v, level, t_start, t_stop, hysteresis=0.0):
    """Widths in seconds of each whole high pulse (rise to next fall) and each whole low pulse
    (fall to next rise) with both edges inside the window."""
    t, v = _check_trace(t, v)
    _check_window(t, t_start, t_stop)
    rises = crossings(t, v, level, "rise", hysteresis)
    falls = crossings(t, v, level, "fall", hysteresis)
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    falls = falls[(falls >= t_start) & (falls <= t_stop)]
    edges = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(rises.size, dtype=bool), np.zeros(falls.size, dtype=bool)))
    order = np.argsort(edges, kind="stable")
    edges, rising = edges[order], rising[order]
    if np.any(rising[1:] == rising[:-1]):
        raise ValueError("rising and falling edges do not alternate")
    widths = np.diff(edges)
    high = widths[rising[:-1]]
    low = widths[~rising[:-1]]
    if high.size == 0 or low.size == 0:
        raise ValueError(f"{high.size} whole high and {low.size} whole low pulses in "
                         f"{t_start:g} .. {t_stop:g}, need at least one of each")
    return high, low


def min_pulse_pct(t, v, level, t_start, t_stop, period, hysteresis=0.0):
    """Narrowest whole high or low pulse in the window, in percent of period."""
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be finite and positive, not {period!r}")
    high, low = pulse_widths(t, v, level, t_start, t_stop, hysteresis)
    return 100.0 * float(min(high.min(), low.min())) / period


def average_power(t, i, vdd, t_start, t_stop):
    """Mean of vdd * i over the window; i is positive out of the supply's + terminal into the
    circuit, so for ngspice's source current pass -i(vdd)."""
    t, i = _check_trace(t, i)
    _check_window(t, t_start, t_stop)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.all(np.isfinite(vdd)):
        raise ValueError("non-finite supply voltage")
    return window_mean(t, vdd * i, t_start, t_stop)


def window_mean(t, v, t_start, t_stop):
    """Mean of v over the window, weighted by time (trapezoids, the window's ends interpolated): time
    steps crowd round edges and pulses, so a mean of samples would weight them."""
    t, v = _check_trace(t, v)
    _check_window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t_stop - t_start))


def worst(values):
    """Element of largest magnitude, sign kept; first one on a tie."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    if any(math.isnan(abs(value)) for value in values):
        raise ValueError("NaN among values")
    return max(values, key=lambda value: abs(value))


def frequency_offset_pct(frequency, target):
    """100 (frequency / target - 1): positive when fast."""
    for name, value in (("frequency", frequency), ("target", target)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive, not {value!r}")
    return 100.0 * (frequency / target - 1.0)


def worst_offset_pct(frequencies, target):
    return worst([frequency_offset_pct(frequency, target) for frequency in frequencies])
