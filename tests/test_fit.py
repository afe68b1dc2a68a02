# ============================================================================
#  test_fit.py  block values and tuning curves of the model fit
# ============================================================================

import math

import numpy as np
import pytest

from namlc import fit

R1, C1, C2, R3, C3 = 6e3, 60e-12, 3e-12, 2e3, 1.3e-12


def filter_response(frequency, r1=R1, c1=C1, c2=C2, r3=R3, c3=C3):
    s = 2j * np.pi * np.asarray(frequency)
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return admittance, 1 / (1 + s * r1 * c1), 1 / (1 + s * r3 * c3)


def tank(band, d, inductance=1e-9):
    """Ideal tank: a bank step per band and a varactor cubic in d."""
    capacitance = 400e-15 + 8e-15 * band + 40e-15 * d + 30e-15 * d ** 2 - 60e-15 * d ** 3
    return 1 / (2 * math.pi * np.sqrt(inductance * capacitance))


# ----------------------------------------------------------------------------
#  Passive nodes and filter
# ----------------------------------------------------------------------------

def test_rc_node_recovered():
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    impedance = 4e3 / (1 + 2j * np.pi * frequency * 4e3 * 5e-12)
    resistance, capacitance = fit.rc_node(frequency, impedance)
    assert resistance == pytest.approx(4e3, rel=1e-6)
    assert capacitance == pytest.approx(5e-12, rel=1e-6)


@pytest.mark.parametrize("impedance", [[1.0, np.nan], [1.0], [-1.0 + 0j, -1.0 - 1j]])
def test_rc_node_garbled_fails(impedance):
    with pytest.raises(ValueError):
        fit.rc_node([1e3, 1e6][:len(impedance)], impedance)


def test_filter_values_recovered():
    frequency = np.logspace(4, 8.5, 28)
    values = fit.filter_values(frequency, *filter_response(frequency))
    for name, expected in (("r1", R1), ("c1", C1), ("c2", C2), ("r3", R3), ("c3", C3)):
        assert values[name] == pytest.approx(expected, rel=0.01), name


def test_filter_values_tell_c1_from_c2():
    frequency = np.logspace(4, 8.5, 28)
    values = fit.filter_values(frequency, *filter_response(frequency, c1=2 * C1, c2=C2 / 2))
    assert values["c1"] == pytest.approx(2 * C1, rel=0.01)
    assert values["c2"] == pytest.approx(C2 / 2, rel=0.02)


@pytest.mark.parametrize("c2, r3, c3", [(1e-12, 1e3, 3.5e-12), (3.5e-12, 1e3, 1e-12),
                                        (1e-12, 2e3, 1.8e-12)])
def test_filter_values_tell_c2_from_c3(c2, r3, c3):
    # the model bench's grid, six points a decade from 10 kHz to 300 MHz
    frequency = 10 ** np.arange(4, 8.48, 1 / 6)
    values = fit.filter_values(frequency, *filter_response(frequency, c2=c2, r3=r3, c3=c3))
    for name, expected in (("c2", c2), ("r3", r3), ("c3", c3), ("r1", R1), ("c1", C1)):
        assert values[name] == pytest.approx(expected, rel=0.01), name


def test_filter_values_garbled_fails():
    frequency = np.logspace(4, 8.5, 28)
    admittance, c1_node, vctrl_node = filter_response(frequency)
    c1_node[3] = np.nan
    with pytest.raises(ValueError):
        fit.filter_values(frequency, admittance, c1_node, vctrl_node)
    with pytest.raises(ValueError):
        fit.filter_values(frequency[:3], admittance[:3], c1_node[:3], vctrl_node[:3])


def test_hold_resistance_recovered():
    # 20 uA splits between R1 + 800 Ohm and R3 + 700 Ohm
    current, vmid = 20e-6, 0.6
    first, second = R1 + 800.0, R3 + 700.0
    cp_out = vmid + current * first * second / (first + second)
    c1 = vmid + (cp_out - vmid) * 800.0 / first
    vctrl = vmid + (cp_out - vmid) * 700.0 / second
    assert fit.hold_resistance(current, cp_out, c1, vctrl, vmid, R1, R3) == pytest.approx(800.0)
    with pytest.raises(ValueError):
        fit.hold_resistance(2 * current, cp_out, c1, vctrl, vmid, R1, R3)


# ----------------------------------------------------------------------------
#  Pump and detector
# ----------------------------------------------------------------------------

def test_pump_table_checked():
    volts = np.linspace(0, 1.2, 49)
    source = np.full(49, 60e-6)
    assert len(fit.pump_table(volts, source, source, 1.2)[0]) == 49
    with pytest.raises(ValueError):
        fit.pump_table(volts[::-1], source, source, 1.2)
    with pytest.raises(ValueError):
        fit.pump_table(volts, -source, source, 1.2)
    with pytest.raises(ValueError):
        fit.pump_table(volts[:20], source[:20], source[:20], 1.2)


def test_cycle_charge_of_pulses():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time % 2e-9) < 0.2e-9, 50e-6, 0.0)
    bounds = np.array([1e-9, 3e-9, 5e-9, 7e-9])
    assert fit.cycle_charge(time, current, bounds) == pytest.approx(10e-15, rel=0.01)
    with pytest.raises(ValueError):
        fit.cycle_charge(time, current, [1e-9, 11e-9])


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]])
def test_detector_gain_at_the_crossing(order):
    # charge (fC) = 2.9 - 0.1 x + 0.0004 x^2 with x in ps: zero at 35 ps,
    # where it falls by 0.072 fC/ps
    offsets = np.array([-40e-12, 20e-12, 80e-12])
    x = offsets * 1e12
    charges = (2.9 - 0.1 * x + 0.0004 * x ** 2 - 0.0004 * 35 ** 2 + 0.1 * 35 - 2.9) * 1e-15
    found = fit.detector(offsets[order], charges[order], [150e-12, 160e-12])
    assert found["static_s"] == pytest.approx(35e-12, rel=1e-6)
    assert found["gain"] == pytest.approx(0.1e-3 - 2 * 0.0004e-3 * 35, rel=1e-6)
    assert found["reset_s"] == pytest.approx(155e-12)
    assert found["bracketed"]


def test_detector_line_beyond_its_points():
    offsets = np.array([-40e-12, 20e-12])
    found = fit.detector(offsets, -60e-6 * (offsets - 60e-12), [150e-12])
    assert found["gain"] == pytest.approx(60e-6)
    assert found["static_s"] == pytest.approx(60e-12)
    assert not found["bracketed"]


def test_detector_wrong_sign_or_garbled_fails():
    offsets = np.array([-30e-12, 30e-12])
    with pytest.raises(ValueError):
        fit.detector(offsets, 70e-6 * offsets, [150e-12])
    with pytest.raises(ValueError):
        fit.detector(offsets, [1e-15, np.nan], [150e-12])
    with pytest.raises(ValueError):
        fit.detector(offsets[:1], [1e-15], [150e-12])


def detector_cycles(drift=0.0):
    # charge (fC) = -0.07 x - 0.0003 x^2 + 0.35 with x in ps: zero at 5 ps,
    # where it falls by 0.073 fC/ps; each later cycle adds drift (fC)
    x = np.array([-30.0, 0.0, 30.0])
    row = (-0.07 * x - 0.0003 * x ** 2 + 0.35 + 0.0003 * 25) * 1e-15
    return x * 1e-12, np.array([row, row + drift * 1e-15])


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_settled_detector_recovers_the_slope(order):
    offsets, charges = detector_cycles(drift=0.01)
    found = fit.settled_detector(offsets[order], charges[:, order], [180e-12], 1e-12)
    assert found["static_s"] == pytest.approx(5e-12 + 0.005e-15 / 73e-6, abs=0.02e-12)
    assert found["gain"] == pytest.approx(73e-6, rel=0.005)
    assert found["bracketed"]


def test_settled_detector_refuses_a_moving_crossing():
    # 0.15 fC a cycle moves the crossing by 2 ps, as a pump still settling does
    offsets, charges = detector_cycles(drift=0.15)
    with pytest.raises(ValueError, match="not settled"):
        fit.settled_detector(offsets, charges, [180e-12], 1e-12)


def test_settled_detector_garbled_fails():
    offsets, charges = detector_cycles()
    with pytest.raises(ValueError):
        fit.settled_detector(offsets, charges[:1], [180e-12], 1e-12)
    with pytest.raises(ValueError):
        fit.settled_detector(offsets, charges[:, :2], [180e-12], 1e-12)
    garbled = charges.copy()
    garbled[1, 2] = np.nan
    with pytest.raises(ValueError):
        fit.settled_detector(offsets, garbled, [180e-12], 1e-12)
    with pytest.raises(ValueError):
        fit.settled_detector(offsets, -charges, [180e-12], 1e-12)


# ----------------------------------------------------------------------------
#  Oscillator
# ----------------------------------------------------------------------------

def test_tank_curves_predict_other_bands():
    d = np.array([-0.22, -0.11, 0.0, 0.11, 0.22])
    frequency = fit.tank_curves(d, tank(4, d), [tank(band, 0.0) for band in range(8)])
    for band in (0, 7):
        for value in (-0.2, 0.15):
            assert frequency(band, value) == pytest.approx(tank(band, value), rel=2e-5)


def test_tank_curves_refuse_bad_reference():
    d = np.array([-0.22, -0.11, 0.0, 0.11, 0.22])
    centres = [tank(band, 0.0) for band in range(8)]
    with pytest.raises(ValueError):
        fit.tank_curves(d, tank(4, d)[::-1], centres)
    with pytest.raises(ValueError):
        fit.tank_curves(d + 0.05, tank(4, d), centres)
    with pytest.raises(ValueError):
        fit.tank_curves(d[:3], tank(4, d)[:3], centres)


def test_cubic_and_lock_span():
    d = np.linspace(-0.2, 0.2, 41)
    curve, error = fit.cubic(d, 7.5e9 - 900e6 * d + 2e9 * d ** 3)
    assert curve == pytest.approx((7.5e9, -900e6, 0.0, 2e9), abs=1e3)
    assert error < 1.0
    span = fit.lock_span(curve, (-0.2, 0.2), 7.41e9, 7.59e9)
    assert span.min() == pytest.approx(-0.1, abs=0.005)
    assert span.max() == pytest.approx(0.1, abs=0.005)
    assert fit.lock_span(curve, (-0.2, 0.2), 8.0e9, 8.1e9).size == 0
