# ============================================================================
#  test_loopcalc.py  loop figures at the nominal and spread values
# ============================================================================

import dataclasses

import numpy as np
import pytest

from namlc import loopcalc
from namlc.loopcalc import LoopParams, NOMINAL


def figures(params):
    return (loopcalc.unity_gain_hz(params),
            loopcalc.bandwidth_hz(params),
            loopcalc.phase_margin_deg(params))


# ----------------------------------------------------------------------------
#  Nominal and spread
# ----------------------------------------------------------------------------

def test_nominal_values():
    assert NOMINAL == LoopParams(icp=60e-6, r1=6e3, c1=60e-12, c2=3e-12, r3=2e3, c3=1e-12,
                                 kvco_hz_per_v=750e6, n=24)


def test_nominal_loop():
    unity, bandwidth, margin = figures(NOMINAL)
    assert unity == pytest.approx(1.70e6, rel=0.02)
    assert bandwidth == pytest.approx(2.65e6, rel=0.02)
    assert margin == pytest.approx(60.7, rel=0.02)


@pytest.mark.parametrize("factor, bandwidth", [(0.55, 1.52e6), (1.7, 4.47e6)])
def test_loop_gain_spread(factor, bandwidth):
    _, result, margin = figures(NOMINAL.scaled(factor))
    assert result == pytest.approx(bandwidth, rel=0.02)
    assert margin >= 57.0


def test_closed_loop_is_n_at_low_frequency():
    low = loopcalc.closed_loop_gain(NOMINAL, 1e3) * NOMINAL.n
    assert abs(low) == pytest.approx(24.0, rel=1e-4)
    high = loopcalc.closed_loop_gain(NOMINAL, 1e9)
    assert abs(high) < 0.01


def test_filter_is_total_capacitance_at_low_frequency():
    impedance = loopcalc.filter_impedance(NOMINAL, 10.0)
    assert impedance == pytest.approx(1 / (2j * np.pi * 10.0 * 64e-12), rel=1e-3)


# ----------------------------------------------------------------------------
#  Direction of a slip
# ----------------------------------------------------------------------------

def test_r1_ten_times_large():
    unity, bandwidth, margin = figures(dataclasses.replace(NOMINAL, r1=60e3))
    assert unity > 1.5 * 1.70e6
    assert bandwidth > 4.5e6
    assert margin < 20.0


def test_r1_ten_times_small():
    unity, bandwidth, margin = figures(dataclasses.replace(NOMINAL, r1=600.0))
    assert unity < 0.7 * 1.70e6
    assert bandwidth < 1.5e6
    assert margin < 20.0


def test_negative_margin_does_not_wrap():
    unstable = dataclasses.replace(NOMINAL, c2=30e-12, r3=20e3, c3=10e-12)
    assert loopcalc.phase_margin_deg(unstable) < 0


def test_margin_order_of_two_loops():
    wide = dataclasses.replace(NOMINAL, c2=1.5e-12)
    narrow = dataclasses.replace(NOMINAL, c2=6e-12)
    assert loopcalc.phase_margin_deg(wide) > loopcalc.phase_margin_deg(NOMINAL) > \
        loopcalc.phase_margin_deg(narrow)


# ----------------------------------------------------------------------------
#  Garbled parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    {"c1": -60e-12},
    {"c3": 0.0},
    {"n": 0},
    {"icp": np.nan},
    {"r1": float("inf")},
    {"kvco_hz_per_v": "750e6"},
    {"n": True},
])
def test_garbled_parameters_raise(change):
    values = dataclasses.asdict(NOMINAL) | change
    with pytest.raises(ValueError):
        LoopParams(**values)


# ----------------------------------------------------------------------------
#  Sweep over bands and voltages
# ----------------------------------------------------------------------------

def sweep_points(gains):
    return [(band, 0.5 + 0.1 * band, dataclasses.replace(NOMINAL, kvco_hz_per_v=gain))
            for band, gain in enumerate(gains)]


@pytest.mark.parametrize("gains", [(500e6, 1000e6, 750e6), (1000e6, 750e6, 500e6)])
def test_extremes_in_either_order(gains):
    rows = loopcalc.sweep(sweep_points(gains))
    low, high, worst = loopcalc.extremes(rows)
    assert low[2] == 500e6 and high[2] == 1000e6
    assert low[3] < high[3]
    assert worst[4] == min(row[4] for row in rows)
    assert high[0] == gains.index(1000e6) and low[0] == gains.index(500e6)


def test_sweep_of_nothing_fails():
    with pytest.raises(ValueError):
        loopcalc.sweep([])
    with pytest.raises(ValueError):
        loopcalc.extremes([])
