# ============================================================================
#  fit.py  block values and tuning curves from the corner's runs
# ============================================================================

import math

import numpy as np

from namlc import measure

CURVE_POINTS = 41


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} is {value!r}, not a positive number")
    return value


def _complex(values, name):
    array = np.asarray(values, dtype=complex)
    if array.ndim != 1 or array.size == 0 or not np.isfinite(array).all():
        raise ValueError(f"{name} must be a finite one-dimensional response")
    return array


# ----------------------------------------------------------------------------
#  Passive nodes
# ----------------------------------------------------------------------------

def rc_node(frequency, impedance):
    """(R, C) of a node that is R in parallel with C, from its impedance.

    The conductance is read at the lowest frequency and the capacitance at
    the highest.
    """
    frequency = measure._vector(frequency, "frequency")
    impedance = _complex(impedance, "impedance")
    if frequency.size != impedance.size or frequency.size < 2:
        raise ValueError("rc_node needs two or more frequencies")
    admittance = 1 / impedance
    resistance = _positive(1 / admittance[0].real, "node resistance")
    capacitance = _positive(admittance[-1].imag / (2 * math.pi * frequency[-1]), "node capacitance")
    return resistance, capacitance


def node_capacitance(frequency, admittance):
    """Capacitance of a node from its admittance at one frequency."""
    omega = 2 * math.pi * _positive(frequency, "frequency")
    return _positive(complex(admittance).imag / omega, "node capacitance")


def filter_values(frequency, admittance, c1_node, vctrl_node):
    """R1, C1, C2, R3 and C3 from an AC run of the filter driven at cp_out,
    C3 being all that loads vctrl.

    c1_node and vctrl_node are the voltages of C1 and vctrl for 1 V at
    cp_out, which fix the time constants R1 C1 and R3 C3. The admittance
    is then linear in C1, C2 and C3, which least squares gives, each time
    constant read where its own pole dominates. C2 and C3 add below the
    third pole and part above it, where R3 hides C3, so the run must reach
    a few times that pole.
    """
    frequency = measure._vector(frequency, "frequency")
    admittance = _complex(admittance, "admittance")
    c1_node = _complex(c1_node, "c1 response")
    vctrl_node = _complex(vctrl_node, "vctrl response")
    if not frequency.size == admittance.size == c1_node.size == vctrl_node.size >= 5:
        raise ValueError("filter responses differ in length or are too short")
    omega = 2 * math.pi * frequency

    def time_constant(node):
        # 1/H = 1 + j w tau; read where |w tau| lies between 0.2 and 5
        tau = (1 / node).imag / omega
        rough = np.median(tau)
        near = (omega * rough > 0.2) & (omega * rough < 5)
        if not near.any() or rough <= 0:
            raise ValueError("no frequency near the pole of a filter section")
        return _positive(np.mean(tau[near]), "time constant")

    tau1 = time_constant(c1_node)
    tau3 = time_constant(vctrl_node)
    s = 1j * omega
    columns = np.column_stack([s / (1 + s * tau1), s, s / (1 + s * tau3)])
    rows = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([admittance.real, admittance.imag])
    scale = 1 / np.abs(admittance)
    weights = np.concatenate([scale, scale])
    solution, *_ = np.linalg.lstsq(rows * weights[:, None], target * weights, rcond=None)
    c1, c2, c3 = (_positive(value, name) for value, name in zip(solution, ("C1", "C2", "C3")))
    return dict(r1=tau1 / c1, c1=c1, c2=c2, r3=tau3 / c3, c3=c3)


def hold_resistance(current, cp_out, c1, vctrl, vmid, r1, r3):
    """Larger on-resistance of the two hold switches.

    A current into cp_out leaves through R1 and its switch to vmid and
    through R3 and its switch, so each switch carries what its resistor
    carries.
    """
    _positive(current, "current")
    first = (c1 - vmid) * r1 / (cp_out - c1)
    second = (vctrl - vmid) * r3 / (cp_out - vctrl)
    if abs((cp_out - c1) / r1 + (cp_out - vctrl) / r3 - current) > 0.02 * current:
        raise ValueError("the switch currents do not add up to the current injected")
    return max(_positive(first, "C1 switch"), _positive(second, "vctrl switch"))


# ----------------------------------------------------------------------------
#  Pump and detector
# ----------------------------------------------------------------------------

def pump_table(volts, source, sink, vdd):
    """(volts, source, sink) checked: rising grid from 0 to vdd, currents
    positive at mid-supply."""
    volts = measure._vector(volts, "pump volts")
    source = measure._vector(source, "source current")
    sink = measure._vector(sink, "sink current")
    if not volts.size == source.size == sink.size >= 5:
        raise ValueError("pump tables differ in length or are too short")
    if np.any(np.diff(volts) <= 0) or volts[0] > 0.01 or volts[-1] < vdd - 0.01:
        raise ValueError("pump sweep does not rise from 0 to vdd")
    middle = np.argmin(np.abs(volts - vdd / 2))
    if source[middle] <= 0 or sink[middle] <= 0:
        raise ValueError("pump current at mid-supply is not positive")
    return tuple(volts), tuple(source), tuple(sink)


def cycle_charge(time, current, bounds):
    """Mean charge of current over the cycles between consecutive bounds."""
    time, current = measure._wave_pair(time, current)
    bounds = measure._edges(bounds, "bounds", 2)
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError("the cycles run past the record")
    inside = (time > bounds[0]) & (time < bounds[-1])
    grid = np.concatenate([bounds, time[inside]])
    grid.sort()
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (bounds.size - 1))


def detector(offsets, charges, pulses):
    """Gain, static offset and reset pulse of the detector and pump.

    offsets are feedback minus reference (s) and charges the net charge a
    cycle into the filter. A later feedback means a leading reference,
    which lowers vctrl, so the charge falls with the offset, and more
    steeply near zero offset than far from it. A parabola through three or
    more points (a line through two) gives the static offset, where the
    charge crosses zero, and the gain (A), the fall of the charge there,
    which is what the locked loop sees. bracketed is False when the
    crossing lies outside the offsets.
    """
    offsets = measure._vector(offsets, "offsets")
    charges = measure._vector(charges, "charges")
    pulses = measure._vector(pulses, "pulses")
    if offsets.size != charges.size or offsets.size < 2:
        raise ValueError("detector needs two or more offsets, one charge each")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0) or np.any(np.diff(charges) >= 0):
        raise ValueError("charge does not fall with the feedback offset; detector sign is wrong")
    scale = np.ptp(offsets)
    curve = np.polyfit(offsets / scale, charges, min(2, offsets.size - 1))
    roots = np.roots(curve)
    roots = roots[np.isreal(roots)].real * scale
    if roots.size == 0:
        raise ValueError("the detector's charge does not cross zero")
    centre = 0.5 * (offsets[0] + offsets[-1])
    static = float(roots[np.argmin(np.abs(roots - centre))])
    gain = -float(np.polyval(np.polyder(curve), static / scale)) / scale
    if gain <= 0:
        raise ValueError("the detector's charge does not fall at its crossing")
    return dict(gain=gain, static_s=static, reset_s=_positive(np.mean(pulses), "reset pulse"),
                bracketed=bool(offsets[0] <= static <= offsets[-1]))


def settled_detector(offsets, charges, pulses, settled):
    """detector() of the mean charge over several cycles.

    charges holds one row a cycle, one charge an offset. The crossing of
    each cycle on its own must lie within settled (s) of every other,
    because a pump whose nodes are still moving shifts the crossing from
    cycle to cycle and places the gain on the wrong part of the curve.
    """
    offsets = measure._vector(offsets, "offsets")
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 2 or charges.shape[0] < 2 or charges.shape[1] != offsets.size:
        raise ValueError("detector charges need two or more cycles of one charge an offset")
    if not np.isfinite(charges).all():
        raise ValueError("a detector charge is not finite")
    crossings = [detector(offsets, row, pulses)["static_s"] for row in charges]
    if np.ptp(crossings) > _positive(settled, "settled"):
        raise ValueError(f"the detector's crossing moved by {np.ptp(crossings) * 1e12:.2f} ps"
                         " between cycles, so its run has not settled")
    return detector(offsets, np.mean(charges, axis=0), pulses)


# ----------------------------------------------------------------------------
#  Oscillator tuning curves
# ----------------------------------------------------------------------------

def tank_curves(reference_d, reference_hz, centre_hz):
    """Every band's frequency against d = vctrl - vmid from one band's curve.

    The bank and the varactors load one tank, so 1/f^2 of every band moves
    by the same amount with d. That shift is taken from the reference band
    (a cubic in d through its points, one of them at d = 0), and each band
    adds its own 1/f^2 at d = 0 from centre_hz. Returns a function
    frequency(band, d).
    """
    reference_d = measure._vector(reference_d, "reference voltages")
    reference_hz = measure._vector(reference_hz, "reference frequencies")
    centre_hz = measure._vector(centre_hz, "band frequencies")
    if reference_d.size != reference_hz.size or reference_d.size < 4:
        raise ValueError("the reference band needs four or more points")
    if np.any(reference_hz <= 0) or np.any(centre_hz <= 0):
        raise ValueError("a frequency is not positive")
    zero = np.nonzero(np.abs(reference_d) < 1e-9)[0]
    if zero.size != 1:
        raise ValueError("the reference band needs exactly one point at d = 0")
    if np.any(np.diff(reference_hz[np.argsort(reference_d)]) >= 0):
        raise ValueError("the reference band does not fall with vctrl")
    shift = 1 / reference_hz ** 2 - 1 / reference_hz[zero[0]] ** 2
    coefficients = np.polyfit(reference_d, shift, 3)
    coefficients[-1] = 0.0
    inverse = 1 / centre_hz ** 2

    def frequency(band, d):
        return 1 / np.sqrt(inverse[band] + np.polyval(coefficients, np.asarray(d, dtype=float)))

    return frequency


def cubic(d, hz):
    """(f0, k1, k2, k3) of the least-squares cubic in d, and its worst error."""
    d = measure._vector(d, "d")
    hz = measure._vector(hz, "frequencies")
    k3, k2, k1, f0 = np.polyfit(d, hz, 3)
    error = float(np.max(np.abs(np.polyval([k3, k2, k1, f0], d) - hz)))
    return (float(f0), float(k1), float(k2), float(k3)), error


def band_curves(frequency, span, bands=8):
    """Cubic of every band over span, and the largest fit error."""
    grid = np.linspace(span[0], span[1], CURVE_POINTS)
    curves, worst = [], 0.0
    for band in range(bands):
        coefficients, error = cubic(grid, frequency(band, grid))
        curves.append(coefficients)
        worst = max(worst, error)
    return tuple(curves), worst


def lock_span(curve, window, low_hz, high_hz, points=201):
    """Values of d in the window where the curve lies within [low_hz, high_hz]."""
    grid = np.linspace(window[0], window[1], points)
    f0, k1, k2, k3 = curve
    hz = f0 + grid * (k1 + grid * (k2 + grid * k3))
    return grid[(hz >= low_hz) & (hz <= high_hz)]


def corner_model(band=None, workers=None):
    """The behavioural model measured at the signoff corner of this run,
    for one band only when band is given (see corner.measure_corner)."""
    from namlc import corner, spice
    return corner.measure_corner(spice.WORKERS if workers is None else workers, band).model
