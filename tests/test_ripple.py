# ============================================================================
#  test_ripple.py  harmonic ripple on known waveforms
# ============================================================================

import math

import numpy as np
import pytest

from namlc import measure, ripple

F0    = 7.49e9
STEPS = 50


def control_node(amplitude, first=0.0, stop=8e-9, phase=0.4):
    """vctrl with a 2 f0 sine of amplitude, a 1 f0 sine of 3 mV, a ramp of
    2 mV/ns and an offset, and the tank that sets f0."""
    time = np.arange(0.0, stop, 1 / (STEPS * F0))
    tank = 0.5 * np.sin(2 * math.pi * F0 * (time - first))
    wave = (0.6 + 2e6 * time + 3e-3 * np.sin(2 * math.pi * F0 * time + 1.1)
            + amplitude * np.sin(2 * math.pi * 2 * F0 * time + phase))
    return time, wave, tank


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [12.7e-3, 3.1e-3])
@pytest.mark.parametrize("phase", [0.0, 0.4, 2.5])
def test_second_harmonic_of_a_known_ripple(amplitude, phase):
    time, wave, tank = control_node(amplitude, phase=phase)
    edges = measure.crossings(time, tank, 0.0, "rise")
    edges = edges[(edges > 1e-9) & (edges < 7e-9)]
    # linear segments at 25 points a cycle of 2 f0 read 0.5 % low
    assert ripple.harmonic(time, wave, edges, 2) == pytest.approx(amplitude, rel=0.01)


def test_first_harmonic_is_apart_from_the_second():
    time, wave, tank = control_node(12.7e-3)
    edges = measure.crossings(time, tank, 0.0, "rise")[2:-2]
    assert ripple.harmonic(time, wave, edges, 1) == pytest.approx(3e-3, rel=0.01)


def test_twice_the_ripple_reads_twice():
    time, small, tank = control_node(4e-3)
    _, large, _ = control_node(8e-3)
    edges = measure.crossings(time, tank, 0.0, "rise")[2:-2]
    ratio = ripple.harmonic(time, large, edges, 2) / ripple.harmonic(time, small, edges, 2)
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_ramp_and_fundamental_leave_no_second_harmonic():
    time, wave, tank = control_node(0.0)
    edges = measure.crossings(time, tank, 0.0, "rise")[2:-2]
    assert ripple.harmonic(time, wave, edges, 2) < 20e-6


def test_period_comes_from_the_edges():
    # edges of an oscillator 1 % off lose the whole-cycle span
    time, wave, tank = control_node(12.7e-3)
    edges = measure.crossings(time, tank, 0.0, "rise")[2:-2]
    stretched = edges[0] + (edges - edges[0]) * 1.01
    stretched = stretched[stretched < time[-1]]
    assert ripple.harmonic(time, wave, stretched, 2) < 0.5 * 12.7e-3


def test_coefficient_over_one_period():
    time = np.linspace(0.0, 4e-9, 4001)
    wave = 1e-3 * np.cos(2 * math.pi * time / 1e-9)
    assert ripple.coefficient(time, wave, 1e-9, 2e-9, 1) == pytest.approx(0.5e-3, abs=1e-8)


# ----------------------------------------------------------------------------
#  Missing and short inputs
# ----------------------------------------------------------------------------

def test_too_few_cycles():
    time, wave, tank = control_node(12.7e-3)
    edges = measure.crossings(time, tank, 0.0, "rise")
    with pytest.raises(ValueError):
        ripple.harmonic(time, wave, edges[5:5 + ripple.MIN_CYCLES], 2)
    with pytest.raises(ValueError):
        ripple.harmonic(time, wave, [], 2)


def test_too_few_samples():
    time, wave, tank = control_node(12.7e-3)
    edges = measure.crossings(time, tank, 0.0, "rise")[2:-2]
    coarse = slice(None, None, 10)
    with pytest.raises(ValueError):
        ripple.harmonic(time[coarse], wave[coarse], edges, 2)


@pytest.mark.parametrize("cut", ["start", "stop"])
def test_span_past_the_record(cut):
    time, wave, tank = control_node(12.7e-3)
    edges = measure.crossings(time, tank, 0.0, "rise")
    inside = (time > 2e-9) if cut == "start" else (time < 6e-9)
    with pytest.raises(ValueError):
        ripple.harmonic(time[inside], wave[inside], edges, 2)


def test_garbled_input():
    time, wave, tank = control_node(12.7e-3)
    edges = measure.crossings(time, tank, 0.0, "rise")[2:-2]
    with pytest.raises(ValueError):
        ripple.harmonic(time, wave[:-1], edges, 2)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        ripple.harmonic(time, broken, edges, 2)
    with pytest.raises(ValueError):
        ripple.harmonic(time, wave, edges[::-1], 2)
    with pytest.raises(ValueError):
        ripple.harmonic(time, wave, edges, 0)
    with pytest.raises(ValueError):
        ripple.harmonic(time, wave, edges, 1.5)
    with pytest.raises(ValueError):
        ripple.harmonic([], [], edges, 2)
