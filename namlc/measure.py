# ============================================================================
#  measure.py  waveform parsing and edge measurements
# ============================================================================

import os

import numpy as np


# ----------------------------------------------------------------------------
#  Checks
# ----------------------------------------------------------------------------

def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _wave_pair(time, wave):
    time = _vector(time, "time")
    wave = _vector(wave, "wave")
    if time.size != wave.size:
        raise ValueError(f"time has {time.size} samples, wave has {wave.size}")
    if time.size < 2:
        raise ValueError("a wave needs at least two samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, wave


def _edges(edges, name, minimum):
    edges = _vector(edges, name)
    if edges.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} edges, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return edges


# ----------------------------------------------------------------------------
#  ngspice wrdata files
# ----------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Return (time, vectors) from an ngspice wrdata file.

    vectors maps the position of each vector (0, 1, ...) to its array, and
    also its name when the file has a header (set wr_vecnames). Both the
    default layout of x y pairs and the wr_singlescale layout are read. A
    single-scale file with an even column count needs the header.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle]
    rows = [fields for fields in lines if fields]
    if not rows:
        raise ValueError(f"{path}: empty file")

    names = None
    if not all(_is_number(field) for field in rows[0]):
        names = rows[0]
        rows = rows[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data")

    width = len(rows[0])
    for number, fields in enumerate(rows, start=1):
        if len(fields) != width:
            raise ValueError(f"{path}: data row {number} has {len(fields)} columns, expected {width}")
    if names is not None and len(names) != width:
        raise ValueError(f"{path}: header has {len(names)} names for {width} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as failure:
        raise ValueError(f"{path}: non-numeric data ({failure})") from None
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: NaN or infinity in data")
    if width < 2:
        raise ValueError(f"{path}: needs a scale and at least one vector")

    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")

    # A file without a header is taken as pairs whenever its width is even,
    # because that is the ngspice default, and its scale columns must agree.
    paired = width % 2 == 0
    if names is not None:
        paired = paired and all(names[k] == names[0] for k in range(0, width, 2))
    if paired:
        for k in range(2, width, 2):
            if not np.array_equal(table[:, k], time):
                raise ValueError(f"{path}: scale of column {k} differs from column 0")
        columns = list(range(1, width, 2))
    else:
        columns = list(range(1, width))

    vectors = {}
    for index, column in enumerate(columns):
        vectors[index] = table[:, column].copy()
        if names is not None:
            vectors[names[column]] = vectors[index]
    return time.copy(), vectors


# ----------------------------------------------------------------------------
#  Edges
# ----------------------------------------------------------------------------

def crossings(time, wave, level, edge="rise"):
    """Linearly interpolated times where wave crosses level."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, wave = _wave_pair(time, wave)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level is NaN")

    # A sample exactly at level counts as high, so rises and falls alternate
    high = wave >= level
    if edge == "rise":
        index = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        index = np.nonzero(high[:-1] & ~high[1:])[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = wave[index], wave[index + 1]
    return t0 + (level - y0) / (y1 - y0) * (t1 - t0)


def frequency(time, wave, level, start=None, stop=None):
    """Mean frequency from the rising crossings within [start, stop]."""
    edges = crossings(time, wave, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise ValueError(f"frequency needs at least 3 rising crossings, found {edges.size}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def periods(edges):
    return np.diff(_edges(edges, "edges", 2))


def phase_error(ref_edges, fb_edges):
    """Feedback edge minus reference edge, positive when feedback lags.

    Every reference edge is paired with its nearest feedback edge. A pair
    further apart than half the median reference period is dropped, which
    removes reference edges at the ends of the record that have no partner.
    """
    ref = _edges(ref_edges, "ref_edges", 1)
    fb = _edges(fb_edges, "fb_edges", 1)

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref),
                       fb[before], fb[after])
    error = nearest - ref

    if ref.size > 1:
        limit = 0.5 * np.median(np.diff(ref))
        error = error[np.abs(error) < limit]
    if error.size == 0:
        raise ValueError("no feedback edge lies within half a period of a reference edge")
    return error


def cycle_counts(fast_edges, slow_edges):
    """Number of fast edges in each interval [slow[i], slow[i+1])."""
    fast = _edges(fast_edges, "fast_edges", 1)
    slow = _edges(slow_edges, "slow_edges", 2)
    return np.diff(np.searchsorted(fast, slow, side="left"))


def pulse_widths(time, wave, level):
    """(high widths, low widths) of every complete pulse."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")

    events = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(events, kind="stable")
    events, rising = events[order], rising[order]

    widths = np.diff(events)
    high = widths[rising[:-1]]
    low = widths[~rising[:-1]]
    if high.size == 0 or low.size == 0:
        raise ValueError("need at least one complete high and one complete low pulse")
    return high, low


def edges_before(time, wave, level, stop, idle="low"):
    """Crossings of level from the first sample until stop.

    A wave that starts on the far side of level from its idle level has
    already left it, and that counts as one edge more.
    """
    if idle not in ("low", "high"):
        raise ValueError(f"idle must be 'low' or 'high', not {idle!r}")
    time, wave = _wave_pair(time, wave)
    stop = float(stop)
    if not np.isfinite(stop):
        raise ValueError("stop is NaN or infinite")
    if not time[0] < stop <= time[-1]:
        raise ValueError(f"stop {stop:.4e} s lies outside the record "
                         f"({time[0]:.4e} to {time[-1]:.4e} s)")
    edges = np.concatenate([crossings(time, wave, level, "rise"),
                            crossings(time, wave, level, "fall")])
    count = int(np.count_nonzero(edges <= stop))
    started_high = wave[0] >= level
    if started_high != (idle == "high"):
        count += 1
    return count


# ----------------------------------------------------------------------------
#  Worst case
# ----------------------------------------------------------------------------

def worst_abs(values):
    """Value of largest magnitude, sign kept."""
    values = _vector(values, "values")
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])
