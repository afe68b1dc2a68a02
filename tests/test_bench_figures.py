# ============================================================================
#  test_bench_figures.py  known-answer tests of bias and output bench figures
# ============================================================================

import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from namlc.spice import SimulationError


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bias = bench("bias")
output = bench("output")


# ----------------------------------------------------------------------------
#  Settling of the hold case
# ----------------------------------------------------------------------------

def exponential(start_level, final, tau, edge=20e-9, stop=1.5e-6):
    time = np.linspace(0, stop, 15001)
    wave = np.where(time < edge, start_level,
                    final + (start_level - final) * np.exp(-(time - edge) / tau))
    return time, wave


@pytest.mark.parametrize("start_level", [0.0, 1.2])
def test_settling_of_an_exponential(start_level):
    tau = 50e-9
    time, wave = exponential(start_level, 0.6, tau)

    settle, final = bias.settling(time, wave, 20e-9, 1.5e-6, 5e-3, "C1")

    assert final == pytest.approx(0.6, abs=1e-6)
    assert settle == pytest.approx(tau * np.log(0.6 / 5e-3), rel=2e-3)


def test_settling_reads_the_slower_of_two_time_constants():
    time, fast = exponential(0.0, 0.6, 40e-9)
    _, slow = exponential(0.0, 0.6, 80e-9)

    fast_settle, _ = bias.settling(time, fast, 20e-9, 1.5e-6, 5e-3, "C1")
    slow_settle, _ = bias.settling(time, slow, 20e-9, 1.5e-6, 5e-3, "C1")

    assert slow_settle == pytest.approx(2 * fast_settle, rel=5e-3)


def test_settling_refuses_a_wave_still_moving():
    time, wave = exponential(0.0, 0.6, 1e-6)
    with pytest.raises(SimulationError, match="still moving"):
        bias.settling(time, wave, 20e-9, 1.5e-6, 5e-3, "C1")


def test_settling_refuses_a_wave_that_never_left_the_band():
    time = np.linspace(0, 1.5e-6, 1501)
    with pytest.raises(SimulationError, match="never left"):
        bias.settling(time, np.full(time.size, 0.6), 20e-9, 1.5e-6, 5e-3, "C1")


# ----------------------------------------------------------------------------
#  Selector and converter figures
# ----------------------------------------------------------------------------

def stage_vectors(time):
    vectors = [np.zeros(time.size) for _ in range(12)]
    vectors[6] = np.full(time.size, 0.7e-3)
    vectors[7] = np.full(time.size, 0.9e-3)
    vectors[8] = np.full(time.size, 20e-6)
    vectors[9] = np.full(time.size, 17e-6)
    vectors[10] = 0.85 + 0.25 * np.sin(2 * np.pi * 3.84e9 * time)
    vectors[11] = 0.7 + 0.3 * np.sin(2 * np.pi * 3.84e9 * time)
    return vectors


def test_stage_figures_of_known_currents_and_swings():
    time = np.linspace(0, 12e-9, 12001)
    figures = output.stage_figures(time, stage_vectors(time), output.WINDOWS[0])

    assert figures["mux_i_ma"] == pytest.approx(0.7)
    assert figures["c2c_i_ma"] == pytest.approx(0.9)
    assert figures["ib_mux_ua"] == pytest.approx(20)
    assert figures["ib_c2c_out_ua"] == pytest.approx(17)
    assert figures["mux_swing_v"] == pytest.approx(0.5, abs=2e-3)
    assert figures["c2c_amp_swing_v"] == pytest.approx(0.6, abs=2e-3)


def test_stage_figures_refuse_a_run_that_ends_before_the_window():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(ValueError, match="too few samples"):
        output.stage_figures(time, stage_vectors(time), output.WINDOWS[0])


def test_stage_figures_refuse_missing_vectors():
    time = np.linspace(0, 12e-9, 12001)
    with pytest.raises(IndexError):
        output.stage_figures(time, stage_vectors(time)[:8], output.WINDOWS[0])
