# ============================================================================
#  test_osc.py  open-loop oscillator readings on synthetic records
# ============================================================================

import numpy as np
import pytest

from namlc import osc

F_TANK = 7.5e9
STEP   = 1 / (osc.STEPS * F_TANK)


def record(common=0.70, amplitude=1.0, frequency=F_TANK, bias=(0.19, 0.21), stop=12e-9):
    """Vectors as the deck writes them: tank_p, tank_n, vctrl, vmid, vbias."""
    time = np.arange(0.0, stop, STEP)
    half = 0.5 * amplitude * np.sin(2 * np.pi * frequency * time)
    vbias = np.interp(time, [0.0, 1e-9, stop], [bias[0], bias[1], bias[1]])
    vectors = {0: common + half, 1: common - half, 2: np.full(time.size, 0.6),
               3: np.full(time.size, 0.6), 4: vbias}
    return time, vectors


# ----------------------------------------------------------------------------
#  Frequency in one window
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [7.3e9, 7.7e9])
def test_window_frequency(frequency):
    time, vectors = record(frequency=frequency)
    assert osc.window_frequency(time, vectors, (6e-9, 12e-9)) == pytest.approx(frequency, rel=1e-5)


def test_window_frequency_needs_edges():
    time, vectors = record()
    with pytest.raises(ValueError):
        osc.window_frequency(time, vectors, (11.9e-9, 12e-9))


# ----------------------------------------------------------------------------
#  Orbit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("common, amplitude", [(0.70, 1.0), (0.65, 0.5)])
def test_orbit(common, amplitude):
    time, vectors = record(common, amplitude)
    found_common, found_amplitude = osc.orbit(time, vectors, (6e-9, 10e-9))
    assert found_common == pytest.approx(common, abs=2e-3)
    assert found_amplitude == pytest.approx(amplitude, rel=2e-3)


def test_orbit_swapped_tank_keeps_amplitude():
    time, vectors = record()
    swapped = dict(vectors)
    swapped[0], swapped[1] = vectors[1], vectors[0]
    assert osc.orbit(time, swapped, (6e-9, 10e-9))[1] == pytest.approx(1.0, rel=2e-3)


def test_orbit_failures():
    time, vectors = record(amplitude=0.0)
    with pytest.raises(ValueError, match="oscillate"):
        osc.orbit(time, vectors, (6e-9, 10e-9))
    time, vectors = record()
    with pytest.raises(ValueError, match="cover"):
        osc.orbit(time, vectors, (6e-9, 14e-9))
    vectors[1] = vectors[1][:-1]
    with pytest.raises(ValueError):
        osc.orbit(time, vectors, (6e-9, 10e-9))


# ----------------------------------------------------------------------------
#  Bias shift
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bias, shift", [((0.19, 0.21), 0.02), ((0.21, 0.19), -0.02)])
def test_bias_shift(bias, shift):
    time, vectors = record(bias=bias)
    assert osc.bias_shift(time, vectors, (6e-9, 12e-9)) == pytest.approx(shift, abs=1e-9)


def test_bias_shift_failures():
    time, vectors = record()
    with pytest.raises(ValueError):
        osc.bias_shift(time, vectors, (20e-9, 30e-9))
    vectors[4] = np.where(time > 5e-9, np.nan, vectors[4])
    with pytest.raises(ValueError):
        osc.bias_shift(time, vectors, (6e-9, 12e-9))
