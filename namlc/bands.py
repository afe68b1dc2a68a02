# ============================================================================
#  bands.py  oscillator band plan figures
# ============================================================================

import numpy as np

from namlc.measure import _vector, crossings, frequency


# ----------------------------------------------------------------------------
#  Checks
# ----------------------------------------------------------------------------

def _frequencies(values, name, minimum=1):
    values = _vector(values, name)
    if values.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {values.size}")
    if np.any(values <= 0):
        raise ValueError(f"{name} holds a frequency that is not positive")
    return values


def _pair(low, high):
    low = _frequencies(low, "low")
    high = _frequencies(high, "high")
    if low.size != high.size:
        raise ValueError(f"low has {low.size} bands, high has {high.size}")
    return low, high


def _table(ranges):
    table = np.asarray(ranges, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] == 0:
        raise ValueError("ranges must be a list of (low, high) pairs")
    if not np.isfinite(table).all():
        raise ValueError("ranges contain NaN or infinity")
    if np.any(table[:, 1] < table[:, 0]):
        raise ValueError("a range ends below its start")
    return table


# ----------------------------------------------------------------------------
#  One oscillator run
# ----------------------------------------------------------------------------

def oscillation(time, swing, settled, stop, min_swing, min_cycles):
    """Frequency of a differential swing after settled, with its checks."""
    time = _vector(time, "time")
    if time.size < 2:
        raise ValueError("a wave needs at least two samples")
    if time[-1] < stop * 0.99:
        raise ValueError(f"transient stopped at {time[-1]:.3g} s")
    swing = _vector(swing, "swing")
    if swing.size != time.size:
        raise ValueError(f"time has {time.size} samples, swing has {swing.size}")

    inside = time >= settled
    if not inside.any():
        raise ValueError(f"no samples after {settled:.3g} s")
    peak = swing[inside].max()
    if peak < min_swing:
        raise ValueError(f"no oscillation, differential peak {peak:.3f} V")

    hertz = frequency(time, swing, 0.0, start=settled, stop=stop)
    if hertz * (stop - settled) < min_cycles:
        raise ValueError(f"only {hertz * (stop - settled):.1f} cycles in the settled part")
    return hertz


# ----------------------------------------------------------------------------
#  Window comparator
# ----------------------------------------------------------------------------

def trip_points(sweep, out, level, centre):
    """(low, high) control voltages where out_of_window trips, from a DC sweep.

    out must be low at centre and high at both ends of the sweep, with one
    crossing of level on each side of centre.
    """
    sweep = _vector(sweep, "sweep")
    out = _vector(out, "out")
    if sweep.size != out.size:
        raise ValueError(f"sweep has {sweep.size} points, out has {out.size}")
    if sweep.size < 3:
        raise ValueError("a sweep needs at least three points")
    order = np.argsort(sweep, kind="stable")
    sweep, out = sweep[order], out[order]
    if np.any(np.diff(sweep) <= 0):
        raise ValueError("sweep repeats a point")
    if not sweep[0] < centre < sweep[-1]:
        raise ValueError(f"centre {centre!r} lies outside the sweep")
    if out[0] < level or out[-1] < level:
        raise ValueError("out_of_window is not set at both ends of the sweep")
    if np.interp(centre, sweep, out) >= level:
        raise ValueError("out_of_window is set at the centre")

    falls = crossings(sweep, out, level, "fall")
    rises = crossings(sweep, out, level, "rise")
    if falls.size != 1 or rises.size != 1:
        raise ValueError(f"out_of_window falls {falls.size} times and rises {rises.size} "
                         "times, expected once each")
    low, high = float(falls[0]), float(rises[0])
    if not low < centre < high:
        raise ValueError("trip points on the wrong side of the centre")
    return low, high


# ----------------------------------------------------------------------------
#  Band edges and gain
# ----------------------------------------------------------------------------

def band_ranges(low, high):
    """(lowest, highest) frequency of every band, from the window's two ends."""
    low, high = _pair(low, high)
    return np.column_stack([np.minimum(low, high), np.maximum(low, high)])


def widths(low, high):
    low, high = _pair(low, high)
    return np.abs(high - low)


def gains(low, high, span):
    """Oscillator gain of every band, hertz a volt, over the span (V) between
    the control voltages at which low and high were read."""
    low, high = _pair(low, high)
    if not span > 0:
        raise ValueError(f"span must be positive, not {span!r}")
    return (high - low) / span


def gain_sign(gains):
    """Common sign of the band gains; a zero or a change of sign raises."""
    gains = _vector(gains, "gains")
    if gains.size == 0:
        raise ValueError("no gains")
    signs = {1 if gain > 0 else -1 for gain in gains}
    if len(signs) != 1 or np.min(np.abs(gains)) == 0:
        raise ValueError("oscillator gain changes sign between bands")
    return signs.pop()


def gain_spread(gains):
    """Largest over smallest gain magnitude."""
    magnitudes = np.abs(_vector(gains, "gains"))
    if magnitudes.size == 0 or np.min(magnitudes) == 0:
        raise ValueError("gain spread needs gains that are not zero")
    return float(np.max(magnitudes) / np.min(magnitudes))


# ----------------------------------------------------------------------------
#  Band plan
# ----------------------------------------------------------------------------

def coverage(ranges, nominal):
    """Contiguous union of the ranges, the piece holding nominal or else the widest."""
    pieces = []
    for low, high in sorted(map(tuple, _table(ranges))):
        if pieces and low <= pieces[-1][1]:
            pieces[-1][1] = max(pieces[-1][1], high)
        else:
            pieces.append([low, high])
    holding = [piece for piece in pieces if piece[0] <= nominal <= piece[1]]
    if holding:
        return tuple(holding[0])
    return tuple(max(pieces, key=lambda piece: piece[1] - piece[0]))


def overlaps(ranges):
    """Overlap of each pair of adjacent codes, in percent of the narrower band.

    A gap between the two bands gives a negative share.
    """
    table = _table(ranges)
    if table.shape[0] < 2:
        raise ValueError("overlaps need at least two bands")
    span = table[:, 1] - table[:, 0]
    if np.any(span == 0):
        raise ValueError("a band has no width")
    shared = np.minimum(table[:-1, 1], table[1:, 1]) - np.maximum(table[:-1, 0], table[1:, 0])
    return 100 * shared / np.minimum(span[:-1], span[1:])


def steps(mids):
    """Frequency step between adjacent codes at vmid."""
    return np.abs(np.diff(_frequencies(mids, "mids", 2)))


def margins(widths, steps, search_error):
    """Half width less half the larger neighbouring step and the search error."""
    widths = _vector(widths, "widths")
    steps = _vector(steps, "steps")
    if widths.size < 2 or steps.size != widths.size - 1:
        raise ValueError(f"{widths.size} widths need {widths.size - 1} steps, got {steps.size}")
    result = []
    for band in range(widths.size):
        neighbours = [steps[k] for k in (band - 1, band) if 0 <= k < steps.size]
        result.append(widths[band] / 2 - max(neighbours) / 2 - search_error)
    return np.array(result)


def reserve(widths, steps, search_error, drift):
    """Smallest band margin left after the drift of a locked band."""
    return float(np.min(margins(widths, steps, search_error)) - abs(drift))
