# ============================================================================
#  loopcalc.py  charge-pump loop gain, margin and bandwidth
# ============================================================================

import dataclasses
import math
import numbers

import numpy as np
from scipy.optimize import brentq

SEARCH_LOW_HZ  = 1.0
SEARCH_HIGH_HZ = 1e11
GRID_POINTS    = 2201


# ----------------------------------------------------------------------------
#  Parameters
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class LoopParams:
    icp:           float
    r1:            float
    c1:            float
    c2:            float
    r3:            float
    c3:            float
    kvco_hz_per_v: float
    n:             float = 24

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ValueError(f"{field.name} must be a number, not {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{field.name} must be positive and finite, not {value!r}")

    def scaled(self, factor):
        """Same loop with the loop gain times factor (through Icp)."""
        return dataclasses.replace(self, icp=self.icp * factor)


NOMINAL = LoopParams(icp=60e-6, r1=6e3, c1=60e-12, c2=3e-12, r3=2e3, c3=1e-12,
                     kvco_hz_per_v=750e6, n=24)


# ----------------------------------------------------------------------------
#  Transfer functions
# ----------------------------------------------------------------------------

def _pump_node_impedance(params, s):
    p = params
    return 1 / (s * p.c2 + 1 / (p.r1 + 1 / (s * p.c1)) + 1 / (p.r3 + 1 / (s * p.c3)))


def filter_impedance(params, freq_hz):
    """Control voltage over pump current, in ohms."""
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return _pump_node_impedance(params, s) / (1 + s * params.r3 * params.c3)


def open_loop_gain(params, freq_hz):
    """G = Icp/(2 pi) * Z * 2 pi Kvco / s / N."""
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return params.icp * filter_impedance(params, freq_hz) * params.kvco_hz_per_v / (s * params.n)


def closed_loop_gain(params, freq_hz):
    """Output phase over reference phase, divided by N."""
    gain = open_loop_gain(params, freq_hz)
    return gain / (1 + gain)


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def _last_crossing(function, name):
    # Bracket the highest crossing on a log grid before refining, so that
    # closed-loop peaking does not confuse the root search.
    grid = np.logspace(math.log10(SEARCH_LOW_HZ), math.log10(SEARCH_HIGH_HZ), GRID_POINTS)
    values = function(grid)
    above = np.nonzero(values >= 0)[0]
    if above.size == 0 or above[-1] == grid.size - 1 or values[0] < 0:
        raise ValueError(f"{name} lies outside {SEARCH_LOW_HZ:g} to {SEARCH_HIGH_HZ:g} Hz")
    i = above[-1]
    return brentq(function, grid[i], grid[i + 1], xtol=1e-9 * grid[i], rtol=1e-12)


def unity_gain_hz(params):
    return _last_crossing(lambda f: np.log(np.abs(open_loop_gain(params, f))),
                          "unity-gain frequency")


def phase_margin_deg(params):
    # Phase summed term by term, because the loop phase passes -180 degrees
    # when the margin is negative and np.angle of G alone would wrap there.
    freq = unity_gain_hz(params)
    s = 2j * np.pi * freq
    pump_node = math.degrees(np.angle(_pump_node_impedance(params, s)))
    third_pole = math.degrees(math.atan(2 * math.pi * freq * params.r3 * params.c3))
    return 180.0 - 90.0 + pump_node - third_pole


def bandwidth_hz(params):
    """-3 dB frequency of the closed loop relative to its low-frequency value N."""
    return _last_crossing(lambda f: np.abs(closed_loop_gain(params, f)) - 1 / math.sqrt(2),
                          "closed-loop bandwidth")


# ----------------------------------------------------------------------------
#  Sweep over bands and voltages
# ----------------------------------------------------------------------------

def sweep(points):
    """Rows (band, vctrl, gain, bandwidth, margin) of (band, vctrl, LoopParams) points."""
    rows = [(band, vctrl, params.kvco_hz_per_v, bandwidth_hz(params), phase_margin_deg(params))
            for band, vctrl, params in points]
    if not rows:
        raise ValueError("no loop to analyse")
    return rows


def extremes(rows):
    """Rows of the lowest and highest bandwidth and of the lowest margin."""
    if not rows:
        raise ValueError("no loop to analyse")
    low = min(rows, key=lambda row: row[3])
    high = max(rows, key=lambda row: row[3])
    worst = min(rows, key=lambda row: row[4])
    return low, high, worst
