# ============================================================================
#  noise.py  noise budget: sources, loop shaping and jitter
# ============================================================================

import bisect
import dataclasses
import math
import numbers
import os
import re

import numpy as np
from scipy.optimize import least_squares

from namlc import loopcalc, measure

# single-sided phase spectra S_phi (rad^2/Hz) throughout; L(f) = S_phi / 2

START_HZ         = 1e4
STOP_HZ          = 1e8
POINTS_PER_DECADE = 100

# reference at 312.5 MHz, dBc/Hz, flat beyond both ends
REFERENCE_TABLE = ((1e4, -122.0), (1e5, -135.0), (1e6, -148.0), (1e7, -152.0))

# Kick runs: settled phase read this many cycles after a kick at least
MIN_CYCLES = 4


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} is {value!r}, not positive")
    return value


def offsets(start=START_HZ, stop=STOP_HZ, per_decade=POINTS_PER_DECADE):
    """Log grid of offset frequencies from start to stop."""
    decades = math.log10(_positive(stop, "stop") / _positive(start, "start"))
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def dbc(sphi):
    """L(f) in dBc/Hz of a single-sided phase spectrum."""
    sphi = np.asarray(sphi, dtype=float)
    if np.any(~np.isfinite(sphi)) or np.any(sphi <= 0):
        raise ValueError("a phase spectrum must be positive and finite to be given in dBc/Hz")
    return 10 * np.log10(sphi / 2)


# ----------------------------------------------------------------------------
#  Reference
# ----------------------------------------------------------------------------

def reference_sphi(freq, table=REFERENCE_TABLE):
    """Phase spectrum of the reference, straight lines in dB over log f."""
    points = np.array(table, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or np.any(np.diff(points[:, 0]) <= 0):
        raise ValueError("the reference table needs rising offsets, one level each")
    level = np.interp(np.log10(freq), np.log10(points[:, 0]), points[:, 1])
    return 2 * 10 ** (level / 10)


def edge_sphi(sigma_s, ref_hz):
    """Phase spectrum of white timing noise sigma_s on every reference edge."""
    sigma_s = _finite(sigma_s, "timing noise")
    if sigma_s < 0:
        raise ValueError("timing noise is negative")
    return 8 * math.pi ** 2 * _positive(ref_hz, "reference frequency") * sigma_s ** 2


def edge_sigma(freq, input_psd, bandwidth_hz, slope_v_per_s):
    """rms timing noise of an edge: the input-referred noise up to the
    edge's bandwidth over the input slope."""
    freq = measure._vector(freq, "frequency")
    input_psd = measure._vector(input_psd, "input noise")
    if freq.size != input_psd.size or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("input noise needs two or more rising frequencies")
    if np.any(input_psd < 0):
        raise ValueError("input noise is negative")
    bandwidth_hz = _positive(bandwidth_hz, "bandwidth")
    if bandwidth_hz > freq[-1]:
        raise ValueError("the input noise stops below the edge's bandwidth")
    grid = np.concatenate([[0.0], freq[freq < bandwidth_hz], [bandwidth_hz]])
    values = np.interp(grid, freq, input_psd)
    variance = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    return math.sqrt(variance) / _positive(slope_v_per_s, "slope")


# ----------------------------------------------------------------------------
#  White and flicker parts of a spectrum
# ----------------------------------------------------------------------------

def white_flicker(freq, psd):
    """(white, flicker) of psd = white + flicker / f, least squares in
    relative error, both at least zero."""
    freq = measure._vector(freq, "frequency")
    psd = measure._vector(psd, "spectrum")
    if freq.size != psd.size or freq.size < 2:
        raise ValueError("a white and flicker fit needs two or more points")
    if np.any(freq <= 0) or np.any(psd <= 0):
        raise ValueError("a white and flicker fit needs positive frequencies and densities")
    rows = np.column_stack([np.ones_like(freq), 1 / freq]) / psd[:, None]
    solution, *_ = np.linalg.lstsq(rows, np.ones_like(psd), rcond=None)
    white, flicker = solution
    if white < 0:
        white, flicker = 0.0, float(np.mean(psd * freq))
    elif flicker < 0:
        white, flicker = float(np.mean(psd)), 0.0
    return float(white), float(flicker)


def flicker_between(low_hz, low_psd, high_hz, high_psd):
    """Flicker coefficient (psd times f) from two points of a white plus
    1/f spectrum; zero when the spectrum does not fall."""
    low_hz, high_hz = _positive(low_hz, "low frequency"), _positive(high_hz, "high frequency")
    if high_hz <= low_hz:
        raise ValueError("the flicker points must be given low frequency first")
    low_psd, high_psd = np.asarray(low_psd, dtype=float), np.asarray(high_psd, dtype=float)
    if not (np.isfinite(low_psd).all() and np.isfinite(high_psd).all()):
        raise ValueError("a noise density is not finite")
    return np.maximum(low_psd - high_psd, 0.0) / (1 / low_hz - 1 / high_hz)


# ----------------------------------------------------------------------------
#  Impulse sensitivity from kicked runs
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Kicks:
    phases:      np.ndarray   # rad after the rising crossing of tank_p - tank_n
    sensitivity: np.ndarray   # rad of phase per coulomb, differential
    period:      float
    amplitude:   float        # peak of tank_p - tank_n


def kick_response(plus, minus, kicks, charge):
    """Sensitivity of phase to differential charge at every kick.

    plus and minus are (time, tank_p - tank_n) of two runs that differ only
    in the sign of the kicks, each putting charge into tank_p and taking
    it from tank_n. The difference of their rising crossings cancels the
    drift that both runs share. A kick's phase shift is the settled
    difference before the next kick less that before this one, so the
    amplitude's recovery after the kick, which turns into phase, is
    counted.
    """
    charge = _positive(charge, "kick charge")
    kicks = measure._edges(kicks, "kicks", 1)
    rises = []
    for name, (time, wave) in (("plus", plus), ("minus", minus)):
        rises.append(measure.crossings(time, wave, 0.0, "rise"))
        if rises[-1].size < 2 * MIN_CYCLES:
            raise ValueError(f"the {name} run has too few cycles")
    # The runs may differ by the one crossing that the kicks moved past the end.
    count = min(rise.size for rise in rises)
    if abs(rises[0].size - rises[1].size) > 1:
        raise ValueError("the two kicked runs have different cycle counts")
    positive, negative = (rise[:count] for rise in rises)
    period = float(np.median(np.diff(negative)))
    difference = positive - negative
    if np.max(np.abs(difference)) > 0.25 * period:
        raise ValueError("the kicks moved the two runs apart by more than a quarter cycle")

    bounds = np.concatenate([kicks, [negative[-1] + period]])
    counts = np.diff(np.searchsorted(negative, bounds))
    if np.searchsorted(negative, kicks[0]) < 2 or np.any(counts < MIN_CYCLES):
        raise ValueError(f"every kick needs {MIN_CYCLES} cycles after it and two before the first")
    first = np.searchsorted(negative, kicks[0]) - 1
    if abs(difference[first]) > 1e-4 * period:
        raise ValueError("the two runs differ before the first kick")

    settled = [difference[first]]
    for bound in bounds[1:]:
        settled.append(difference[np.searchsorted(negative, bound) - 1])
    shift = np.diff(settled)
    # phase from the mean of the two runs, which the kicks leave unmoved
    middle = 0.5 * (positive + negative)
    before = middle[np.searchsorted(middle, kicks) - 1]
    phases = (2 * math.pi * (kicks - before) / period) % (2 * math.pi)
    sensitivity = -2 * math.pi * shift / period / (2 * charge)

    time, wave = minus
    inside = np.asarray(time) >= before[0] - period
    amplitude = 0.5 * float(np.ptp(np.asarray(wave)[inside]))
    return Kicks(phases, sensitivity, period, amplitude)


@dataclasses.dataclass(frozen=True)
class Fourier:
    coefficients: np.ndarray  # mean, then cos and sin of each harmonic

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        harmonics = (self.coefficients.size - 1) // 2
        value = np.full(phase.shape, self.coefficients[0])
        for k in range(1, harmonics + 1):
            value = value + (self.coefficients[2 * k - 1] * np.cos(k * phase)
                             + self.coefficients[2 * k] * np.sin(k * phase))
        return value

    @property
    def mean(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(math.sqrt(self.coefficients[0] ** 2
                               + 0.5 * np.sum(self.coefficients[1:] ** 2)))

    def scaled(self, factor):
        return Fourier(self.coefficients * factor)


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series of values at phases (rad)."""
    phases = measure._vector(phases, "phases")
    values = measure._vector(values, "values")
    if phases.size != values.size:
        raise ValueError("one value is needed at every phase")
    if harmonics < 0 or phases.size < 2 * harmonics + 3:
        raise ValueError(f"{phases.size} points cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return Fourier(solution)


@dataclasses.dataclass(frozen=True)
class Cycle:
    """The tank over one cycle of a settled run, at evenly spaced phases."""
    phases:    np.ndarray   # rad after the rising crossing of tank_p - tank_n
    tank_p:    np.ndarray
    tank_n:    np.ndarray
    hz:        float
    amplitude: float        # peak of tank_p - tank_n
    current:   float        # mean supply current of the core, A


def cycle(time, tank_p, tank_n, supply, window, points):
    """Tank voltages at points phases, each the mean over every whole cycle
    in window, with the cycle's frequency, amplitude and mean current."""
    time, tank_p = measure._wave_pair(time, tank_p)
    _, tank_n = measure._wave_pair(time, tank_n)
    _, supply = measure._wave_pair(time, supply)
    if points < 4:
        raise ValueError("a cycle needs four or more phase points")
    rises = measure.crossings(time, tank_p - tank_n, 0.0, "rise")
    rises = rises[(rises >= window[0]) & (rises <= window[1])]
    if rises.size < 3 or time[-1] < window[1]:
        raise ValueError("the window holds fewer than two whole cycles")
    phases = 2 * math.pi * np.arange(points) / points
    p_values, n_values = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        at = start + (stop - start) * phases / (2 * math.pi)
        p_values.append(np.interp(at, time, tank_p))
        n_values.append(np.interp(at, time, tank_n))
    inside = (time >= rises[0]) & (time <= rises[-1])
    grid = time[inside]
    current = float(np.trapezoid(supply[inside], grid) / (grid[-1] - grid[0]))
    difference = (tank_p - tank_n)[inside]
    return Cycle(phases, np.mean(p_values, axis=0), np.mean(n_values, axis=0),
                 (rises.size - 1) / (rises[-1] - rises[0]), 0.5 * float(np.ptp(difference)),
                 current)


# ----------------------------------------------------------------------------
#  Device noise over the cycle
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class DeviceNoise:
    """One device's differential noise current at each phase point.

    white (A^2/Hz) is read at the oscillation frequency and flicker
    (A^2) is the coefficient of 1/f. sign is the sign of the device's
    differential current at each point, relative to the device's own
    generator, which the flicker's upconversion needs.
    """
    white:   np.ndarray
    flicker: np.ndarray
    sign:    np.ndarray


def flicker_signs(into_p, into_n, differential):
    """Sign of a device's differential current at each phase point.

    into_p and into_n are the densities of the current the device gives
    tank_p and tank_n with both held, differential that of half their
    difference. A device that gives both nodes current of one sign (a tail
    source) changes the sign of its difference where the two cross; one
    that gives them opposite signs never does.
    """
    into_p = measure._vector(into_p, "current into tank_p")
    into_n = measure._vector(into_n, "current into tank_n")
    differential = measure._vector(differential, "differential current")
    if not into_p.size == into_n.size == differential.size >= 1:
        raise ValueError("the three densities need one value at every phase point")
    if np.any(into_p < 0) or np.any(into_n < 0) or np.any(differential < 0):
        raise ValueError("a noise density is negative")
    cross = 0.5 * (into_p + into_n - 4 * differential)
    if np.sum(cross) > 0:
        return np.where(into_p >= into_n, 1.0, -1.0)
    return np.ones_like(into_p)


def oscillator_terms(isf, phases, device):
    """(white, flicker) coefficients of a device's phase spectrum, so that
    S_phi(f) = white / (2 pi f)^2 + flicker / (f (2 pi f)^2).

    The effective sensitivity is the ISF times the device's noise
    modulating function. White noise adds through the mean square of the
    product, flicker through its mean.
    """
    phases = measure._vector(phases, "phase points")
    h = isf(phases)
    for name in ("white", "flicker", "sign"):
        values = measure._vector(getattr(device, name), name)
        if values.size != phases.size:
            raise ValueError(f"device {name} needs one value at every phase point")
    if np.any(device.white < 0) or np.any(device.flicker < 0):
        raise ValueError("a device noise density is negative")
    white = float(np.mean(h ** 2 * device.white))
    flicker = float(np.mean(h * device.sign * np.sqrt(device.flicker)) ** 2)
    return white, flicker


def oscillator_sphi(freq, terms):
    """Free-running phase spectrum of (white, flicker) terms."""
    freq = np.asarray(freq, dtype=float)
    white, flicker = terms
    return (white + flicker / freq) / (2 * math.pi * freq) ** 2


def control_sphi(freq, volts_psd, kvco_hz_per_v):
    """Free-running phase spectrum of a noise voltage at the tuning port."""
    freq = np.asarray(freq, dtype=float)
    return np.asarray(volts_psd, dtype=float) * (kvco_hz_per_v / freq) ** 2


# ----------------------------------------------------------------------------
#  Leeson fit and figure of merit
# ----------------------------------------------------------------------------

def leeson(freq, floor, corner_hz, f0, q):
    """Leeson's L(f) in linear units: floor (1 + (f0 / 2Q f)^2)(1 + fc / f)."""
    freq = np.asarray(freq, dtype=float)
    return floor * (1 + (f0 / (2 * q * freq)) ** 2) * (1 + corner_hz / freq)


def leeson_fit(freq, dbc_values, f0, q):
    """(floor in dBc/Hz, flicker corner in Hz) of Leeson's form with the
    tank's Q, fitted in dB."""
    freq = measure._vector(freq, "frequency")
    dbc_values = measure._vector(dbc_values, "phase noise")
    if freq.size != dbc_values.size or freq.size < 3:
        raise ValueError("a Leeson fit needs three or more points")
    f0, q = _positive(f0, "f0"), _positive(q, "Q")

    def error(parameters):
        floor, corner = 10 ** parameters[0], 10 ** parameters[1]
        return 10 * np.log10(leeson(freq, floor, corner, f0, q)) - dbc_values

    start = [float(np.min(dbc_values)) / 10 - 2, math.log10(freq[freq.size // 2])]
    answer = least_squares(error, start, x_scale=[1.0, 1.0])
    if not answer.success:
        raise ValueError(f"the Leeson fit did not converge: {answer.message}")
    return 10 * float(answer.x[0]), 10 ** float(answer.x[1])


def figure_of_merit(dbc_value, f0, offset_hz, power_mw):
    """-L + 10 log10((f0 / offset)^2 / P), P in mW."""
    ratio = _positive(f0, "f0") / _positive(offset_hz, "offset")
    return -_finite(dbc_value, "L") + 10 * math.log10(ratio ** 2 / _positive(power_mw, "power"))


# ----------------------------------------------------------------------------
#  Loop shaping
# ----------------------------------------------------------------------------

def vco_transfer(params, freq):
    """|1 / (1 + G)|^2: oscillator and tuning-port noise to the output."""
    return np.abs(1 / (1 + loopcalc.open_loop_gain(params, freq))) ** 2


def reference_transfer(params, freq):
    """N^2 |G / (1 + G)|^2: reference phase to the output."""
    return params.n ** 2 * np.abs(loopcalc.closed_loop_gain(params, freq)) ** 2


def pump_transfer(params, freq):
    """|2 pi N / Icp G / (1 + G)|^2: pump current (A^2/Hz) to the output."""
    return (2 * math.pi * params.n / params.icp) ** 2 * np.abs(
        loopcalc.closed_loop_gain(params, freq)) ** 2


def tuning_transfer(params, freq):
    """|Kvco / f|^2 / |1 + G|^2: a noise voltage on vctrl to the output."""
    freq = np.asarray(freq, dtype=float)
    return (params.kvco_hz_per_v / freq) ** 2 * vco_transfer(params, freq)


def integrated_jitter(freq, sphi, carrier_hz):
    """rms jitter (s) of a phase spectrum integrated over its grid."""
    freq = measure._vector(freq, "frequency")
    sphi = measure._vector(sphi, "phase spectrum")
    if freq.size != sphi.size or freq.size < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("the phase spectrum needs two or more rising positive frequencies")
    if np.any(sphi < 0):
        raise ValueError("the phase spectrum is negative")
    # trapezoids in log f, where the spectra are smooth
    weighted = sphi * freq
    area = float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(np.log(freq))))
    return math.sqrt(area) / (2 * math.pi * _positive(carrier_hz, "carrier"))


def worst(values):
    """(key, value) of the largest value; every value must be finite."""
    values = dict(values)
    if not values:
        raise ValueError("nothing to pick a worst from")
    for key, value in values.items():
        _finite(value, f"value of {key}")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def shares(parts):
    """Share (%) of each source in the total mean square."""
    parts = {name: _finite(value, name) for name, value in parts.items()}
    total = sum(value ** 2 for value in parts.values())
    if total <= 0:
        raise ValueError("no noise to share")
    return {name: 100 * value ** 2 / total for name, value in parts.items()}


# ----------------------------------------------------------------------------
#  ngspice noise files
# ----------------------------------------------------------------------------

def read_raw(path):
    """{name: values} of an ngspice ASCII raw file of real vectors."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as stream:
        lines = stream.read().splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: not an ngspice raw file") from None
    if header.get("Flags", "").lower() != "real":
        raise ValueError(f"{path}: only real vectors are read")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split("\t")
        fields = [field for field in fields if field != ""]
        if len(fields) < 3:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    start = index + 1 + count
    if start >= len(lines) or not lines[start].startswith("Values:"):
        raise ValueError(f"{path}: no values")
    numbers = " ".join(lines[start + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path}: non-numeric values") from None
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: a value is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def device_densities(vectors, output="onoise"):
    """{device: density^2} of every device in a noise plot.

    A device's total is the vector whose name others extend by a generator
    suffix. The totals must add up to the output's own density, so a device
    missed here fails the read.
    """
    prefix = f"{output}_"
    spectrum = vectors.get(f"{output}_spectrum")
    if spectrum is None:
        raise ValueError(f"no {output}_spectrum in the noise plot")
    names = sorted(name for name in vectors
                   if name.startswith(prefix) and name != f"{output}_spectrum")
    totals = {}
    for name in names:
        # the names that extend this one sort right after name + "_"
        at = bisect.bisect_left(names, name + "_")
        if at < len(names) and names[at].startswith(name + "_"):
            totals[name[len(prefix):]] = vectors[name] ** 2
    covered = sum(totals.values())
    if not totals or np.any(np.abs(covered - spectrum ** 2) > 0.01 * spectrum ** 2 + 1e-60):
        raise ValueError("the device noise does not add up to the output noise")
    return totals


def assign(names, rules, rest=None):
    """{group: [names]} by the first rule (group, pattern) each name matches.

    A rule that matches nothing fails, because it names a device that the
    circuit no longer has, and so does a name left over without rest.
    """
    grouped, taken = {}, set()
    for group_name, pattern in rules:
        matched = [name for name in names if name not in taken and re.search(pattern, name)]
        if not matched:
            raise ValueError(f"no device matches {pattern!r} for {group_name}")
        grouped[group_name] = matched
        taken.update(matched)
    left = [name for name in names if name not in taken]
    if left and rest is None:
        raise ValueError(f"devices left out of every group: {', '.join(left[:5])}")
    if left:
        grouped[rest] = left
    return grouped


def group(densities, rules, rest=None):
    """Densities summed by group (see assign)."""
    return {name: sum(densities[device] for device in members)
            for name, members in assign(list(densities), rules, rest).items()}
