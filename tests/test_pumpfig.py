# ============================================================================
#  test_pumpfig.py  static offset and spur figures on known signals
# ============================================================================

import math

import numpy as np
import pytest

from namlc import pumpfig

T_REF = 3.2e-9
PS    = 1e-12
FC    = 1e-15


# ----------------------------------------------------------------------------
#  Charge and offset
# ----------------------------------------------------------------------------

def test_cycle_charges_of_known_pulses():
    # 60 uA for 100 ps in the first cycle, 30 uA for 100 ps in the second
    time = np.array([0, 1.0, 1.0001, 1.1, 1.1001, 4.2, 4.2001, 4.3, 4.3001, 6.4]) * 1e-9
    current = np.array([0, 0, 60e-6, 60e-6, 0, 0, 30e-6, 30e-6, 0, 0])
    charges = pumpfig.cycle_charges(time, current, [0.0, T_REF], T_REF)
    assert charges == pytest.approx([6 * FC, 3 * FC], rel=2e-3)


def test_cycle_charges_past_the_record():
    time = np.linspace(0, 5e-9, 50)
    with pytest.raises(ValueError):
        pumpfig.cycle_charges(time, np.zeros(50), [0.0, T_REF], T_REF)


@pytest.mark.parametrize("zero", [-23 * PS, 0.0, 7.5 * PS])
@pytest.mark.parametrize("slope", [-0.08 * FC / PS, -0.05 * FC / PS])
def test_servo_cycles_on_a_known_line(zero, slope):
    # a servo approaching the zero from above, as the bench runs it
    offsets = zero + np.array([12, 4, 1.5]) * PS
    charges = slope * (offsets - zero)
    found = pumpfig.secant(offsets, charges, 1 * PS)
    assert found == pytest.approx(slope, rel=1e-9)
    assert pumpfig.mean_zero(offsets, charges, found, 15 * PS) == pytest.approx(zero, abs=1e-16)


def test_zero_from_the_fallback_slope():
    # a converged servo: the secant cannot be read, the fallback is used
    offsets = np.array([3.01, 3.0, 2.995]) * PS
    assert pumpfig.secant(offsets, np.zeros(3), 1 * PS) is None
    charges = -0.08 * FC / PS * (offsets - 2.9 * PS)
    assert pumpfig.mean_zero(offsets, charges, -0.08 * FC / PS, 5 * PS) == pytest.approx(2.9 * PS)


def test_zero_too_far_from_a_cycle():
    offsets = np.array([30, 20, 15]) * PS
    charges = -0.08 * FC / PS * offsets
    with pytest.raises(ValueError):
        pumpfig.mean_zero(offsets, charges, -0.08 * FC / PS, 5 * PS)


@pytest.mark.parametrize("offsets, charges", [
    ([1e-12, float("nan")], [0.1e-15, 0.0]),
    ([1e-12, 2e-12], [0.1e-15]),
    ([1e-12, "2e-12x"], [0.1e-15, 0.0]),
    ([], []),
])
def test_garbled_charges_fail(offsets, charges):
    with pytest.raises(ValueError):
        pumpfig.secant(offsets, charges, 1e-12)
    with pytest.raises(ValueError):
        pumpfig.mean_zero(offsets, charges, -0.08e-3, 5e-12)


def test_zero_with_flat_slope_fails():
    with pytest.raises(ValueError):
        pumpfig.mean_zero([1e-12, 2e-12], [0.1e-15, 0.1e-15], 0.0, 5e-12)


# ----------------------------------------------------------------------------
#  Ripple and spur
# ----------------------------------------------------------------------------

def ripple(amplitude, phase=0.3, start=1e-9, trend=2e-3, points=97, jitter=True):
    """Sinusoid at the reference rate on a level and a ramp, sampled unevenly."""
    rng = np.random.default_rng(4)
    time = np.linspace(0, 3 * T_REF, points * 3)
    if jitter:
        time[1:-1] += rng.uniform(-0.3, 0.3, time.size - 2) * (time[1] - time[0])
    wave = (0.6 + trend * time / T_REF
            + amplitude * np.cos(2 * math.pi * (time - start) / T_REF + phase))
    return time, wave


@pytest.mark.parametrize("amplitude", [20e-6, 5e-3])
def test_fundamental_of_a_known_ripple(amplitude):
    time, wave = ripple(amplitude)
    coefficient = pumpfig.fundamental(time, wave, 1e-9, T_REF)
    assert pumpfig.amplitude(coefficient) == pytest.approx(amplitude, rel=0.01)
    assert math.degrees(np.angle(coefficient)) == pytest.approx(math.degrees(0.3), abs=1)


def test_spur_of_a_known_ripple_to_a_tenth_of_a_db():
    # 1 GHz/V and 1 mV at 312.5 MHz: 20 log10(1e9 * 1e-3 / 625e6) = 4.08 dBc
    expected = 20 * math.log10(1e9 * 1e-3 / (2 * 312.5e6))
    time, wave = ripple(1e-3)
    found = pumpfig.amplitude(pumpfig.fundamental(time, wave, 1e-9, T_REF))
    assert pumpfig.spur_dbc(-1e9, found, 312.5e6) == pytest.approx(expected, abs=0.1)
    assert pumpfig.spur_dbc(1e9, found, 312.5e6) == pytest.approx(expected, abs=0.1)


def test_twice_the_ripple_is_six_db_more():
    small = pumpfig.amplitude(pumpfig.fundamental(*ripple(1e-4), 1e-9, T_REF))
    large = pumpfig.amplitude(pumpfig.fundamental(*ripple(2e-4), 1e-9, T_REF))
    difference = pumpfig.spur_dbc(1e9, large, 312.5e6) - pumpfig.spur_dbc(1e9, small, 312.5e6)
    assert difference == pytest.approx(6.02, abs=0.05)


def test_level_and_ramp_leave_no_fundamental():
    time, wave = ripple(0.0, trend=0.05)
    assert pumpfig.amplitude(pumpfig.fundamental(time, wave, 1e-9, T_REF)) < 1e-9


def test_interpolated_coefficient():
    found = pumpfig.interpolate([0.0, 4e-12], [1 + 1j, 3 - 1j], 1e-12)
    assert found == pytest.approx(1.5 + 0.5j)
    with pytest.raises(ValueError):
        pumpfig.interpolate([1e-12, 1e-12], [1, 2], 1e-12)


@pytest.mark.parametrize("start", [-1e-9, 9e-9])
def test_fundamental_past_the_record(start):
    time, wave = ripple(1e-3)
    with pytest.raises(ValueError):
        pumpfig.fundamental(time, wave, start, T_REF)


def test_garbled_ripple_fails():
    time, wave = ripple(1e-3)
    wave[40] = float("nan")
    with pytest.raises(ValueError):
        pumpfig.fundamental(time, wave, 1e-9, T_REF)
    with pytest.raises(ValueError):
        pumpfig.fundamental(time[:-1], ripple(1e-3)[1], 1e-9, T_REF)
    with pytest.raises(ValueError):
        pumpfig.spur_dbc(1e9, 0.0, 312.5e6)
    with pytest.raises(ValueError):
        pumpfig.spur_dbc(1e9, 1e-3, float("nan"))


# ----------------------------------------------------------------------------
#  Oscillator gain and worst case
# ----------------------------------------------------------------------------

def test_gain_of_two_points():
    assert pumpfig.gain([0.55, 0.65], [7.9e9, 7.8e9]) == pytest.approx(-1e9)
    assert pumpfig.gain([0.65, 0.55], [7.8e9, 7.9e9]) == pytest.approx(-1e9)
    with pytest.raises(ValueError):
        pumpfig.gain([0.6, 0.6], [7.9e9, 7.8e9])
    with pytest.raises(ValueError):
        pumpfig.gain([0.55, 0.65], [7.9e9])


@pytest.mark.parametrize("values, index", [
    ([-2.1, 6.9, -16.5], 2),
    ([-16.5, 6.9, -2.1], 0),
    ([3.0, -24.0, 24.5], 2),
    ([24.5, -24.0, 3.0], 0),
])
def test_worst_offset_in_both_orders(values, index):
    assert pumpfig.worst(values) == (index, values[index])


@pytest.mark.parametrize("values, index", [
    ([-88.0, -92.5, -87.4], 2),
    ([-87.4, -92.5, -88.0], 0),
])
def test_highest_spur_in_both_orders(values, index):
    assert pumpfig.highest(values) == (index, values[index])


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        pumpfig.worst([])
    with pytest.raises(ValueError):
        pumpfig.highest([float("nan"), -80.0])


# ----------------------------------------------------------------------------
#  Mean zero and least slope
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("zero", [-12 * PS, 0.0, 26 * PS])
def test_mean_zero_on_a_known_line(zero):
    offsets = zero + np.array([6, 2.5]) * PS
    charges = -0.06 * FC / PS * (offsets - zero)
    assert pumpfig.mean_zero(offsets, charges, -0.06 * FC / PS, 10 * PS) == pytest.approx(zero, abs=1e-16)


def test_mean_zero_averages_the_scatter():
    # 0.15 fC of opposite scatter on two cycles cancels in the mean
    offsets = np.array([8.5, 8.4]) * PS
    charges = -0.06 * FC / PS * (offsets - 11 * PS) + np.array([0.15, -0.15]) * FC
    found = pumpfig.mean_zero(offsets, charges, -0.06 * FC / PS, 10 * PS)
    assert found == pytest.approx(11 * PS, abs=1e-16)
    # the last cycle alone reads 2.5 ps off
    assert abs(pumpfig.mean_zero(offsets[-1:], charges[-1:], -0.06 * FC / PS, 10 * PS) - found) > 2 * PS


def test_mean_zero_out_of_reach_fails():
    offsets = np.array([30, 12]) * PS
    charges = -0.06 * FC / PS * offsets
    with pytest.raises(ValueError):
        pumpfig.mean_zero(offsets, charges, -0.06 * FC / PS, 20 * PS)


@pytest.mark.parametrize("offsets, charges", [([], []), ([1e-12], [1e-15, 2e-15]),
                                              ([1e-12, np.nan], [1e-15, 0.0])])
def test_mean_zero_garbled_fails(offsets, charges):
    with pytest.raises(ValueError):
        pumpfig.mean_zero(offsets, charges, -0.06 * FC / PS, 10 * PS)


def test_least_slope_finds_a_dead_zone():
    # 60 uA outside +-3 ps and a flat step between -3 and 0 ps
    offsets = np.array([-10, -3, 0, 3, 10]) * PS
    charges = np.array([-0.42, 0.0, 0.0, 0.18, 0.60]) * FC
    assert pumpfig.least_slope(offsets, charges) == pytest.approx(0.0, abs=1e-12)
    # in any order, and with the falling sense of the pump bench
    order = [3, 0, 4, 2, 1]
    assert pumpfig.least_slope(offsets[order], -charges[order]) == pytest.approx(0.0, abs=1e-12)


def test_least_slope_of_a_steady_detector():
    offsets = np.array([-10, -3, 0, 3, 10]) * PS
    charges = np.array([-0.6, -0.18, 0.0, 0.21, 0.70]) * FC
    assert pumpfig.least_slope(offsets, charges) == pytest.approx(60e-6, rel=1e-9)
    assert pumpfig.least_slope(offsets[::-1], charges[::-1]) == pytest.approx(60e-6, rel=1e-9)


def test_least_slope_of_a_reversed_step_is_negative():
    offsets = np.array([-10, 0, 10]) * PS
    charges = np.array([-0.6, 0.1, 0.0]) * FC
    assert pumpfig.least_slope(offsets, charges) == pytest.approx(-10e-6, rel=1e-9)


@pytest.mark.parametrize("offsets, charges", [([1e-12], [1e-15]), ([1e-12, 1e-12], [0.0, 1e-15]),
                                              ([0.0, 1e-12], [0.0]), ([0.0, np.inf], [0.0, 1e-15])])
def test_least_slope_garbled_fails(offsets, charges):
    with pytest.raises(ValueError):
        pumpfig.least_slope(offsets, charges)


# ----------------------------------------------------------------------------
#  Up and down currents
# ----------------------------------------------------------------------------

CONTROL = np.linspace(0.345, 0.795, 11)
UA      = 1e-6


def test_current_mismatch_known_answer():
    # up 60 uA, down 0.5 uA less at the bottom and 1.5 uA more at the top
    share = (CONTROL - 0.57) / 0.225
    up = np.full(11, 60 * UA)
    down = (60 + np.where(share > 0, 1.5, 0.5) * share) * UA
    mismatch, where, icp = pumpfig.current_mismatch(CONTROL, up, down, 0.57)
    assert icp == pytest.approx(60 * UA)
    assert mismatch == pytest.approx(100 * 1.5 / 60)
    assert where == pytest.approx(0.795)


def test_current_mismatch_scales_with_the_difference():
    up = np.full(11, 60 * UA)
    small = pumpfig.current_mismatch(CONTROL, up, up - 1 * UA, 0.57)[0]
    large = pumpfig.current_mismatch(CONTROL, up, up - 2 * UA, 0.57)[0]
    assert large == pytest.approx(2 * small, rel=0.02)
    halved = pumpfig.current_mismatch(CONTROL, up / 2, (up - 1 * UA) / 2, 0.57)[0]
    assert halved == pytest.approx(small)


@pytest.mark.parametrize("swap", [False, True])
def test_current_mismatch_worst_in_either_sense(swap):
    # 3 uA more up at the bottom, 1 uA more down at the top
    up = np.full(11, 60 * UA)
    down = up.copy()
    up[0] += 3 * UA
    down[-1] += 1 * UA
    if swap:
        up, down = down, up
    mismatch, where, _ = pumpfig.current_mismatch(CONTROL, up, down, 0.57)
    assert where == pytest.approx(0.345)
    assert mismatch == pytest.approx(5.0, rel=0.01)

    # the same with the larger difference at the top
    mismatch, where, _ = pumpfig.current_mismatch(CONTROL[::-1] * -1 + 1.14, up[::-1], down[::-1], 0.57)
    assert where == pytest.approx(1.14 - 0.345)
    assert mismatch == pytest.approx(5.0, rel=0.01)


@pytest.mark.parametrize("case", ["nan", "ragged", "falling", "negative", "outside", "single"])
def test_current_mismatch_garbled_input(case):
    control, up, down, centre = CONTROL.copy(), np.full(11, 60 * UA), np.full(11, 59 * UA), 0.57
    if case == "nan":
        up[4] = np.nan
    elif case == "ragged":
        down = down[:-1]
    elif case == "falling":
        control = control[::-1]
    elif case == "negative":
        down = -down
    elif case == "outside":
        centre = 0.9
    elif case == "single":
        control, up, down = control[:1], up[:1], down[:1]
    with pytest.raises(ValueError):
        pumpfig.current_mismatch(control, up, down, centre)


# ----------------------------------------------------------------------------
#  Dummy node
# ----------------------------------------------------------------------------

def test_dummy_offset_of_a_known_wave():
    # dum 3 mV above cp_out, with a 10 mV step over a quarter of the window
    time = np.array([0, 10, 20, 20.001, 22.5, 22.501, 30]) * 1e-9
    output = np.full(time.size, 0.57)
    dummy = output + 3e-3 + np.array([0, 0, 0, 10e-3, 10e-3, 0, 0])
    found = pumpfig.dummy_offset(time, dummy, output, 20e-9, 30e-9)
    assert found == pytest.approx(5.5e-3, abs=0.01e-3)
    assert pumpfig.dummy_offset(time, output, dummy, 0, 10e-9) == pytest.approx(-3e-3, rel=1e-9)


@pytest.mark.parametrize("values, index", [([0.4e-3, -2.1e-3, 1.7e-3], 1), ([1.7e-3, -0.4e-3, 2.1e-3], 2)])
def test_worst_dummy_offset_in_both_orders(values, index):
    assert pumpfig.worst(values) == (index, values[index])


@pytest.mark.parametrize("start, stop", [(20e-9, 31e-9), (-1e-9, 5e-9), (10e-9, 10e-9)])
def test_dummy_offset_outside_the_record(start, stop):
    time = np.linspace(0, 30e-9, 31)
    with pytest.raises(ValueError):
        pumpfig.dummy_offset(time, np.zeros(31), np.zeros(31), start, stop)


@pytest.mark.parametrize("dummy, output", [(np.zeros(30), np.zeros(31)),
                                           (np.full(31, np.nan), np.zeros(31)),
                                           (np.zeros(31), np.zeros((31, 2)))])
def test_dummy_offset_of_garbled_waves(dummy, output):
    with pytest.raises(ValueError):
        pumpfig.dummy_offset(np.linspace(0, 30e-9, 31), dummy, output, 0, 10e-9)
