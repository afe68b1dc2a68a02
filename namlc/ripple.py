# ============================================================================
#  ripple.py  harmonic ripple over whole oscillator cycles
# ============================================================================

import math

import numpy as np

from namlc import measure

MIN_CYCLES  = 4
MIN_SAMPLES = 8


def coefficient(time, wave, start, stop, cycles):
    """Complex Fourier coefficient of wave over [start, stop] at cycles
    turns of that span.

    The straight line through the values at both ends is removed first,
    which takes out a ramp and leaves every component periodic in the span
    untouched. The wave is integrated exactly as the straight segments
    between its samples.
    """
    time, wave = measure._wave_pair(time, wave)
    span = stop - start
    if not span > 0:
        raise ValueError(f"the span from {start!r} to {stop!r} is empty")
    if not cycles > 0:
        raise ValueError(f"cycles must be positive, not {cycles!r}")
    if start < time[0] or stop > time[-1]:
        raise ValueError("the span runs past the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    grid = grid[np.concatenate([[True], np.diff(grid) > 0])]
    if grid.size < MIN_SAMPLES * cycles:
        raise ValueError(f"{grid.size} samples are too few for {cycles} cycles")
    values = np.interp(grid, time, wave)
    values = values - values[0] - (values[-1] - values[0]) * (grid - start) / span

    omega = 2 * math.pi * cycles / span
    turn = np.exp(-1j * omega * (grid - start))
    slope = np.diff(values) / np.diff(grid)

    # integral of a straight segment times exp(-j omega t), segment by segment
    def primitive(value, phase, rate):
        return value * phase / (-1j * omega) + rate * phase / omega ** 2

    total = np.sum(primitive(values[1:], turn[1:], slope)
                   - primitive(values[:-1], turn[:-1], slope))
    return complex(total / span)


def harmonic(time, wave, edges, order):
    """Peak amplitude of the order-th harmonic of the oscillator in wave.

    edges are the oscillator's rising crossings, and the span from the
    first to the last holds a whole number of its cycles, whose mean gives
    the period. The span must hold MIN_CYCLES cycles or more.
    """
    edges = measure._edges(edges, "oscillator edges", MIN_CYCLES + 1)
    if isinstance(order, bool) or int(order) != order or order < 1:
        raise ValueError(f"order must be a whole number from 1, not {order!r}")
    cycles = (edges.size - 1) * int(order)
    return 2 * abs(coefficient(time, wave, edges[0], edges[-1], cycles))
