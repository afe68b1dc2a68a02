# ============================================================================
#  pumpfig.py  static offset and reference spur of the pump
# ============================================================================

import cmath
import math

import numpy as np

from namlc import lockfig, measure, ripple


# ----------------------------------------------------------------------------
#  Charge and offset
# ----------------------------------------------------------------------------

def cycle_charges(time, current, starts, period):
    """Charge of current over [start, start + period] for every start given."""
    starts = measure._vector(starts, "starts")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period!r}")
    charges = []
    for start in starts:
        edges = np.array([start, start + period])
        charges.append(lockfig.charge_per_cycle(time, current, edges, 0, 1))
    return np.array(charges)


def secant(offsets, charges, spread):
    """Slope of net charge against offset between the first and last cycles,
    or None where their offsets lie closer than spread."""
    offsets = measure._vector(offsets, "offsets")
    charges = measure._vector(charges, "charges")
    if offsets.size != charges.size or offsets.size < 2:
        raise ValueError("a slope needs two or more offset and charge pairs")
    if abs(offsets[-1] - offsets[0]) < spread:
        return None
    return float((charges[-1] - charges[0]) / (offsets[-1] - offsets[0]))


def mean_zero(offsets, charges, slope, reach):
    """Offset of zero net charge, the mean of the zeros read from every cycle
    given along slope.

    The charge of one cycle scatters by a few tenths of a fC at the slow
    corners, so the mean of two or more cycles reads the zero closer than
    the last cycle alone. No cycle may lie farther than reach from it.
    """
    offsets = measure._vector(offsets, "offsets")
    charges = measure._vector(charges, "charges")
    if offsets.size != charges.size or offsets.size < 1:
        raise ValueError("a zero needs offset and charge pairs")
    slope = float(measure._vector([slope], "slope")[0])
    if slope == 0:
        raise ValueError("net charge does not change with the offset")
    steps = -charges / slope
    if np.any(np.abs(steps) > reach):
        raise ValueError(f"the zero lies {float(np.max(np.abs(steps)))!r} beyond a cycle")
    return float(np.mean(offsets + steps))


def least_slope(offsets, charges):
    """Smallest slope of net charge against offset between neighbouring
    offsets, the sign taken so that the detector's own sense is positive."""
    offsets = measure._vector(offsets, "offsets")
    charges = measure._vector(charges, "charges")
    if offsets.size != charges.size or offsets.size < 2:
        raise ValueError("a slope needs two or more offset and charge pairs")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("two charges share one offset")
    slopes = np.diff(charges) / np.diff(offsets)
    sense = 1.0 if charges[-1] >= charges[0] else -1.0
    return float(np.min(sense * slopes))


def dummy_offset(time, dummy, output, start, stop):
    """Mean of dummy less output over [start, stop], in volts."""
    time, dummy = measure._wave_pair(time, dummy)
    output = measure._vector(output, "output")
    if output.size != time.size:
        raise ValueError(f"time has {time.size} samples, output has {output.size}")
    if not stop > start:
        raise ValueError(f"the window from {start!r} to {stop!r} is empty")
    return lockfig.charge_per_cycle(time, dummy - output, [start, stop], 0, 1) / (stop - start)


# ----------------------------------------------------------------------------
#  Up and down currents
# ----------------------------------------------------------------------------

def current_mismatch(control, up, down, centre):
    """(mismatch in percent, control voltage where it is largest, Icp) of up
    and down currents read at the same rising control voltages.

    Icp is the mean of the two currents at centre, interpolated, and the
    mismatch the largest |up - down| over the sweep as a share of it. Both
    currents must be positive, as sourced and sunk by the pump.
    """
    control = measure._vector(control, "control")
    up = measure._vector(up, "up")
    down = measure._vector(down, "down")
    if not control.size == up.size == down.size or control.size < 2:
        raise ValueError("control, up and down need two or more samples each, the same number")
    if np.any(np.diff(control) <= 0):
        raise ValueError("the control voltages do not rise")
    if not control[0] <= centre <= control[-1]:
        raise ValueError(f"the centre {centre!r} lies outside the sweep")
    if np.any(up <= 0) or np.any(down <= 0):
        raise ValueError("a current is not positive")
    icp = float(np.interp(centre, control, (up + down) / 2))
    index, difference = worst(up - down)
    return 100 * abs(difference) / icp, float(control[index]), icp


# ----------------------------------------------------------------------------
#  Ripple and spur
# ----------------------------------------------------------------------------

def fundamental(time, wave, start, period):
    """Complex Fourier coefficient at 1/period of wave over one period, its
    trend removed (see ripple.coefficient)."""
    if not period > 0:
        raise ValueError(f"period must be positive, not {period!r}")
    return ripple.coefficient(time, wave, start, start + period, 1)


def amplitude(coefficient):
    """Peak amplitude of the sinusoid whose Fourier coefficient is given."""
    return 2 * abs(complex(coefficient))


def interpolate(offsets, coefficients, offset):
    """Coefficient at offset, on the straight line through two measured ones."""
    offsets = measure._vector(offsets, "offsets")
    if offsets.size != 2 or len(coefficients) != 2 or offsets[0] == offsets[1]:
        raise ValueError("interpolation needs two distinct offsets and two coefficients")
    first, second = (complex(value) for value in coefficients)
    if not (cmath.isfinite(first) and cmath.isfinite(second)):
        raise ValueError("a coefficient is not finite")
    share = (offset - offsets[0]) / (offsets[1] - offsets[0])
    return first + (second - first) * share


def spur_dbc(gain, ripple, reference):
    """Narrowband FM sideband of a ripple of peak ripple volts at reference
    hertz on an oscillator of gain hertz a volt, in dBc."""
    gain, ripple, reference = measure._vector([gain, ripple, reference], "spur inputs")
    if not reference > 0 or not ripple > 0 or gain == 0:
        raise ValueError("the spur needs a gain, a ripple and a reference frequency")
    return float(20 * math.log10(abs(gain) * ripple / (2 * reference)))


# ----------------------------------------------------------------------------
#  Oscillator gain and worst case
# ----------------------------------------------------------------------------

def gain(voltages, frequencies):
    """Slope in hertz a volt of the secant through two oscillator points."""
    voltages = measure._vector(voltages, "voltages")
    frequencies = measure._vector(frequencies, "frequencies")
    if voltages.size != 2 or frequencies.size != 2 or voltages[0] == voltages[1]:
        raise ValueError("the gain needs two points at distinct voltages")
    if np.any(frequencies <= 0):
        raise ValueError("a frequency is not positive")
    return float((frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0]))


def worst(values):
    """(index, value) of the value of largest magnitude, sign kept."""
    values = measure._vector(values, "values")
    if values.size == 0:
        raise ValueError("no values")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def highest(values):
    """(index, value) of the largest value."""
    values = measure._vector(values, "values")
    if values.size == 0:
        raise ValueError("no values")
    index = int(np.argmax(values))
    return index, float(values[index])
