# ============================================================================
#  lockfig.py  lock, settling and correction figures
# ============================================================================

import re

import numpy as np

from namlc import measure, spice


# ----------------------------------------------------------------------------
#  Open-loop frequency
# ----------------------------------------------------------------------------

def extrapolate(first, second, third):
    """Final value of three readings that settle geometrically.

    The last reading is returned unchanged when the steps do not shrink by
    a ratio between 0 and 0.8, because the fit is unreliable there.
    """
    values = measure._vector([first, second, third], "readings")
    f1, f2, f3 = values
    step1, step2 = f2 - f1, f3 - f2
    ratio = step2 / step1 if step1 != 0 else 0.0
    if 0.0 < ratio < 0.8:
        return float(f3 + step2 * ratio / (1 - ratio))
    return float(f3)


def settled_frequency(time, wave, windows):
    """Frequency of wave read in three (start, stop) windows and extrapolated."""
    if len(windows) != 3:
        raise ValueError(f"three windows are needed, got {len(windows)}")
    readings = [measure.frequency(time, wave, 0.0, start, stop) for start, stop in windows]
    return extrapolate(*readings)


def fit_gain(fit, vctrl):
    """Slope in hertz a volt of the fit (f0, v0, k1, k2) at vctrl."""
    f0, v0, k1, k2 = measure._vector(fit, "fit")
    return float(k1 + 2 * k2 * (vctrl - v0))


# ----------------------------------------------------------------------------
#  Edges
# ----------------------------------------------------------------------------

def paired_errors(ref_edges, fb_edges, ref_period):
    """Phase error at every reference edge given, none dropped."""
    ref_edges = measure._vector(ref_edges, "ref_edges")
    if not ref_period > 0:
        raise ValueError(f"reference period must be positive, not {ref_period!r}")
    errors = measure.phase_error(ref_edges, fb_edges)
    if errors.size != ref_edges.size or np.any(np.abs(errors) >= ref_period / 2):
        raise ValueError("a reference edge has no feedback edge within half a period")
    return errors


def cycle_means(time, wave, edges):
    """Mean of wave over each interval between consecutive edges."""
    time, wave = measure._wave_pair(time, wave)
    edges = measure._edges(edges, "edges", 2)
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise ValueError("too few samples in a reference cycle")
        span = time[inside][-1] - time[inside][0]
        means.append(np.trapezoid(wave[inside], time[inside]) / span)
    return np.array(means)


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def settling(ref_edges, fb_edges, ref_period, last, static=0.0):
    """(start error, worst, mean, spread) of a settling record.

    Errors are taken from the static offset, the phase at which the detector
    and pump deliver no net charge. The start error is the magnitude at the
    first reference edge. The other three cover the last reference edges:
    largest magnitude, mean, and the largest distance from that mean.
    """
    ref = measure._edges(ref_edges, "ref_edges", 1)
    fb = measure._edges(fb_edges, "fb_edges", 1)
    static = float(measure._vector([static], "static")[0])
    if abs(static) >= ref_period / 4:
        raise ValueError(f"static offset {static!r} is not a small share of the period")
    if last < 1 or ref.size < last + 10 or fb.size < last + 10:
        raise ValueError(f"settling run has {ref.size} reference and {fb.size} feedback edges")
    start = paired_errors(ref[:1], fb, ref_period)[0] - static
    tail = paired_errors(ref[-last:], fb, ref_period) - static
    mean = float(np.mean(tail))
    return (float(abs(start)), float(np.max(np.abs(tail))), mean,
            float(np.max(np.abs(tail - mean))))


def fine_cycles(log, cycles, last):
    """Cycles at the end of a settling run of cycles reference cycles that
    ran on fine time points, from the run's "settle fine from N cycles" line.
    The last cycles that the figures read must all be among them."""
    found = re.findall(r"^settle fine from (\S+) cycles", str(log), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the settling run's log has {len(found)} fine-phase lines, not one")
    start = int(round(spice.finite_number(found[0], "the settling run's fine-phase line")))
    fine = int(cycles) - start
    if fine < last:
        raise ValueError(f"only {fine} of the last {last} settling cycles ran on fine time points")
    return fine


# ----------------------------------------------------------------------------
#  Static offset of the detector and pump
# ----------------------------------------------------------------------------

def charge_per_cycle(time, current, ref_edges, first, cycles):
    """Mean charge of current over whole reference cycles, from edge first on."""
    time, current = measure._wave_pair(time, current)
    ref = measure._edges(ref_edges, "ref_edges", 2)
    if first < 0 or cycles < 1 or ref.size < first + cycles + 1:
        raise ValueError(f"{ref.size} reference edges do not hold {cycles} cycles from edge {first}")
    start, stop = ref[first], ref[first + cycles]
    if start < time[0] or stop > time[-1]:
        raise ValueError("the cycles run past the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / cycles)


def static_offset(offsets, charges, near=None):
    """Phase offset at which the net charge a cycle crosses zero.

    A straight line is fitted through every point, then again through the
    points within near of that first crossing where two or more lie there,
    because the detector's charge bends slightly away from zero offset. The
    crossing must lie between the outermost offsets, since an extrapolated
    crossing would mean the sweep missed it.
    """
    offsets = measure._vector(offsets, "offsets")
    charges = measure._vector(charges, "charges")
    if offsets.size != charges.size or offsets.size < 2:
        raise ValueError("static offset needs two or more offset and charge pairs")

    def crossing(keep):
        slope, intercept = np.polyfit(offsets[keep], charges[keep], 1)
        if slope == 0:
            raise ValueError("net charge does not change with the offset")
        return -intercept / slope

    found = crossing(np.ones(offsets.size, dtype=bool))
    if near is not None:
        close = np.abs(offsets - found) <= near
        if np.count_nonzero(close) >= 2:
            found = crossing(close)
    if not offsets.min() <= found <= offsets.max():
        raise ValueError(f"zero net charge at {found!r} lies outside the swept offsets")
    return float(found)


def check_start(wave, level, tolerance, what, node="the node"):
    """Raise unless a run's first value of node lies within tolerance of
    the level that its initial conditions set. An operating point that
    fails hands the transient its own, which ignores them."""
    values = np.asarray(wave, dtype=float)
    if values.size == 0 or not np.isfinite(values[0]):
        raise ValueError(f"{what}: no start value")
    if abs(values[0] - level) > tolerance:
        raise ValueError(f"{what} started with {node} at {values[0]:.4f} V, not {level:.4f} V: "
                         "its operating point lost the initial conditions")


def charge_slope(offsets, charges, at, near):
    """Net charge a cycle per second of phase offset near at, in amperes.

    A straight line is fitted through the points within near of at, which
    must hold two or more.
    """
    offsets = measure._vector(offsets, "offsets")
    charges = measure._vector(charges, "charges")
    if offsets.size != charges.size:
        raise ValueError("offsets and charges differ in length")
    close = np.abs(offsets - float(at)) <= near
    if np.count_nonzero(close) < 2:
        raise ValueError(f"fewer than two offsets lie within {near!r} of {at!r}")
    return float(np.polyfit(offsets[close], charges[close], 1)[0])


# ----------------------------------------------------------------------------
#  Counts and correction
# ----------------------------------------------------------------------------

def cycle_phases(fast_edges, slow_edges):
    """Cycles of the fast edges in each slow cycle, interpolated between edges.

    A slow edge that falls within a picosecond of a fast edge moves a plain
    count by one either way, so the fast phase is read at each slow edge by
    linear interpolation between the fast edges around it.
    """
    fast = measure._edges(fast_edges, "fast_edges", 2)
    slow = measure._edges(slow_edges, "slow_edges", 2)
    if slow[0] < fast[0] or slow[-1] >= fast[-1]:
        raise ValueError("the slow edges run past the fast edges")
    index = np.searchsorted(fast, slow, side="right") - 1
    phase = index + (slow - fast[index]) / (fast[index + 1] - fast[index])
    return np.diff(phase)


def count_deviation(fast_edges, slow_edges, divide):
    """(largest deviation from divide of the fast cycles in each slow cycle,
    rounded to whole cycles, and the cycles themselves)."""
    cycles = cycle_phases(fast_edges, slow_edges)
    return int(np.max(np.abs(np.round(cycles) - divide))), cycles


def count_slip(fast_edges, slow_edges, divide):
    """(whole fast cycles gained or lost against divide a slow cycle, over
    every slow cycle given together, and the cycles of each slow cycle).

    The cycles are summed before rounding, because a frequency error of a
    few percent leaves every single count within half a cycle of divide.
    """
    cycles = cycle_phases(fast_edges, slow_edges)
    if not isinstance(divide, (int, np.integer)) or divide < 1:
        raise ValueError(f"divide must be a positive whole number, not {divide!r}")
    return int(round(abs(float(np.sum(cycles)) - divide * cycles.size))), cycles


def frequency_offset(fast_edges, slow_edges, divide, target):
    """Fast edges' distance in hertz from target, divide fast cycles a slow
    cycle, over the slow edges given."""
    cycles = cycle_phases(fast_edges, slow_edges)
    if not isinstance(divide, (int, np.integer)) or divide < 1:
        raise ValueError(f"divide must be a positive whole number, not {divide!r}")
    target = float(measure._vector([target], "target")[0])
    return (float(np.mean(cycles)) / divide - 1) * target


def check_locked(offset_hz, drift_s, offset_limit, drift_limit, what="the baseline"):
    """Raise unless a record before a step is locked: frequency offset and
    phase drift both within their limits in magnitude."""
    offset_hz, drift_s = measure._vector([offset_hz, drift_s], "offset and drift")
    if not (abs(offset_hz) <= offset_limit and abs(drift_s) <= drift_limit):
        raise ValueError(f"{what} is not locked: the oscillator runs {offset_hz / 1e6:+.2f} MHz "
                         f"from its target (limit {offset_limit / 1e6:.1f}) and the phase "
                         f"drifts {drift_s * 1e12:.2f} ps (limit {drift_limit * 1e12:.1f})")


def correction(moved, gain):
    """(sign, frequency shift) of the loop's answer to a phase step.

    The shift is the mean control voltage change times the oscillator gain.
    The sign is +1 when the shift is negative, the answer to reference edges
    that are delayed, and -1 otherwise (also for no shift at all).
    """
    moved = measure._vector(moved, "moved")
    if moved.size == 0:
        raise ValueError("no control voltage change given")
    gain = measure._vector([gain], "gain")[0]
    shift = float(float(np.mean(moved)) * gain)
    return (1 if shift < 0 else -1), shift


# ----------------------------------------------------------------------------
#  Step response and model agreement
# ----------------------------------------------------------------------------

def step_response(values, before):
    """(response, drift) of a record of one value a reference cycle.

    The first before values lie ahead of the step and form its baseline.
    The response is every later value less the baseline's mean, and the
    drift is the spread of the baseline, which must be small for the
    record to be its own reference.
    """
    values = measure._vector(values, "values")
    if before < 1 or values.size <= before:
        raise ValueError(f"{values.size} values do not hold {before} before the step and more")
    baseline = values[:before]
    return values[before:] - float(np.mean(baseline)), float(np.max(baseline) - np.min(baseline))


def agreement(model, transistor):
    """Largest difference of two step responses, in percent of the transistors' largest value."""
    model = measure._vector(model, "model")
    transistor = measure._vector(transistor, "transistor")
    if model.size == 0 or model.size != transistor.size:
        raise ValueError(f"responses of {model.size} and {transistor.size} cycles do not pair")
    scale = float(np.max(np.abs(transistor)))
    if scale == 0:
        raise ValueError("the transistor response is zero")
    return 100 * float(np.max(np.abs(model - transistor))) / scale
