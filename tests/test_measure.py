# ============================================================================
#  test_measure.py  known-answer tests of the edge measurements
# ============================================================================

import numpy as np
import pytest

from namlc import measure


def uneven_time(stop, mean_step, seed=1):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.3, 1.7, int(1.2 * stop / mean_step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def pulse(time, period, high, edge, delay=0.0):
    """Trapezoid 0 to 1.2 V, rising at delay + k*period, width at 0.6 V = high."""
    phase = (time - delay) % period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - high + edge / 2) / edge, 0, 1)
    wrap = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return 1.2 * (rise - fall + wrap)


# ----------------------------------------------------------------------------
#  Crossings and frequency
# ----------------------------------------------------------------------------

def test_sine_uneven_sampling():
    time = uneven_time(10e-9, 5e-12)
    wave = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * (time - 0.1e-9))

    rises = measure.crossings(time, wave, 0.6, "rise")
    falls = measure.crossings(time, wave, 0.6, "fall")

    assert rises == pytest.approx(0.1e-9 + 1e-9 * np.arange(10), abs=0.05e-12)
    assert falls == pytest.approx(0.6e-9 + 1e-9 * np.arange(10), abs=0.05e-12)
    assert measure.frequency(time, wave, 0.6) == pytest.approx(1e9, rel=1e-5)


def test_frequency_window():
    time = np.linspace(0, 20e-9, 20001)
    wave = np.where(time < 10e-9,
                    np.sin(2 * np.pi * 1e9 * time),
                    np.sin(2 * np.pi * 1.5e9 * (time - 10e-9)))

    assert measure.frequency(time, wave, 0.0, stop=9.9e-9) == pytest.approx(1e9, rel=1e-4)
    assert measure.frequency(time, wave, 0.0, start=10.1e-9) == pytest.approx(1.5e9, rel=1e-4)
    with pytest.raises(ValueError):
        measure.frequency(time, wave, 0.0, start=8.5e-9, stop=9.9e-9)


def test_rise_and_fall_of_asymmetric_pulse():
    time = np.linspace(0, 5e-9, 5001)
    wave = pulse(time, 1e-9, 0.3e-9, 20e-12, delay=0.2e-9)

    rises = measure.crossings(time, wave, 0.6, "rise")
    falls = measure.crossings(time, wave, 0.6, "fall")
    assert rises == pytest.approx(0.2e-9 + 1e-9 * np.arange(5), abs=1e-15)
    assert falls == pytest.approx(0.5e-9 + 1e-9 * np.arange(5), abs=1e-15)

    high, low = measure.pulse_widths(time, wave, 0.6)
    assert high == pytest.approx(np.full(5, 0.3e-9), abs=1e-15)
    assert low == pytest.approx(np.full(4, 0.7e-9), abs=1e-15)


def test_pulse_widths_need_a_whole_pulse():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        measure.pulse_widths(time, np.where(time > 0.5e-9, 1.2, 0.0), 0.6)


def test_sample_on_level_counts_once():
    time = np.arange(6) * 1e-12
    wave = np.array([0.0, 0.6, 1.2, 0.6, 0.0, 0.6])
    assert measure.crossings(time, wave, 0.6, "rise") == pytest.approx([1e-12, 5e-12])
    assert measure.crossings(time, wave, 0.6, "fall") == pytest.approx([3e-12])


@pytest.mark.parametrize("time, wave, edge", [
    ([0, 1, 2], [0, 1, 0], "rising"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 2], [0, np.nan, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "fall"),
])
def test_crossings_reject_bad_input(time, wave, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, wave, 0.5, edge)


# ----------------------------------------------------------------------------
#  Edges before an enable
# ----------------------------------------------------------------------------

def test_edges_before_counts_each_crossing():
    time = np.linspace(0, 10e-9, 10001)
    wave = pulse(time, 2e-9, 0.4e-9, 20e-12, delay=1e-9)

    # pulses at 1, 3, 5, 7 and 9 ns, each a rise and a fall
    assert measure.edges_before(time, wave, 0.6, 4.0e-9) == 4
    assert measure.edges_before(time, wave, 0.6, 5.2e-9) == 5
    assert measure.edges_before(time, wave, 0.6, 0.9e-9) == 0


def test_edges_before_counts_a_high_start():
    time = np.linspace(0, 5e-9, 5001)
    falls_once = np.where(time < 0.7e-9, 1.14, 0.0)
    rises_once = 1.14 - falls_once

    assert measure.edges_before(time, falls_once, 0.57, 4e-9) == 2
    assert measure.edges_before(time, rises_once, 0.57, 4e-9) == 1
    assert measure.edges_before(time, falls_once, 0.57, 4e-9, idle="high") == 1
    assert measure.edges_before(time, rises_once, 0.57, 4e-9, idle="high") == 2


def test_edges_before_quiet_wave():
    time = np.linspace(0, 5e-9, 501)
    assert measure.edges_before(time, np.full(time.size, 0.02), 0.6, 5e-9) == 0
    assert measure.edges_before(time, np.full(time.size, 1.18), 0.6, 5e-9) == 1


@pytest.mark.parametrize("time, wave, stop, idle", [
    ([0, 1, 2], [0, 1, 0], 1.5, "rising"),
    ([0, 1, 2], [0, 1], 1.5, "low"),
    ([0, 1, 2], [0, np.nan, 1], 1.5, "low"),
    ([0, 2, 1], [0, 1, 0], 1.5, "low"),
    ([0, 1, 2], [0, 1, 0], 2.5, "low"),
    ([0, 1, 2], [0, 1, 0], 0.0, "low"),
    ([0, 1, 2], [0, 1, 0], np.nan, "low"),
    ([], [], 1.0, "low"),
])
def test_edges_before_rejects_bad_input(time, wave, stop, idle):
    with pytest.raises(ValueError):
        measure.edges_before(time, wave, 0.5, stop, idle)


# ----------------------------------------------------------------------------
#  Edge sequences
# ----------------------------------------------------------------------------

def test_periods():
    assert measure.periods([1e-9, 4e-9, 6e-9]) == pytest.approx([3e-9, 2e-9])
    for edges in ([], [1e-9], [2e-9, 1e-9]):
        with pytest.raises(ValueError):
            measure.periods(edges)


def test_phase_error_sign():
    ref = 1e-9 + 3.2e-9 * np.arange(20)

    lag = measure.phase_error(ref, ref + 12e-12)
    lead = measure.phase_error(ref, ref - 7e-12)

    assert lag == pytest.approx(np.full(20, 12e-12), abs=1e-16)
    assert lead == pytest.approx(np.full(20, -7e-12), abs=1e-16)


def test_phase_error_drops_unpaired_ends():
    ref = 3.2e-9 * np.arange(10)
    fb = ref[2:8] + np.array([30e-12, 20e-12, 10e-12, 0.0, -10e-12, -20e-12])

    assert measure.phase_error(ref, fb) == pytest.approx(
        [30e-12, 20e-12, 10e-12, 0.0, -10e-12, -20e-12], abs=1e-16)


def test_phase_error_rejects_bad_input():
    for ref, fb in (([], [1e-9]), ([1e-9], []), ([0.0, 3.2e-9], [1.6e-9 + 50e-9])):
        with pytest.raises(ValueError):
            measure.phase_error(ref, fb)


def test_cycle_counts():
    slow = 3.2e-9 * np.arange(6)
    fast = np.arange(24 * 6) * (3.2e-9 / 24) + 10e-12
    fast = np.delete(fast, 24 * 3 + 5)

    assert list(measure.cycle_counts(fast, slow)) == [24, 24, 24, 23, 24]


def test_cycle_counts_half_open_interval():
    slow = [0.0, 1.0, 2.0]
    assert list(measure.cycle_counts([0.0, 0.5, 1.0, 1.5], slow)) == [2, 2]
    with pytest.raises(ValueError):
        measure.cycle_counts([0.5], [1.0])


@pytest.mark.parametrize("values, worst", [
    ([3e-12, -5e-12], -5e-12),
    ([-5e-12, 3e-12], -5e-12),
    ([5e-12, -3e-12], 5e-12),
    ([-3e-12, 5e-12], 5e-12),
])
def test_worst_abs(values, worst):
    assert measure.worst_abs(values) == worst


def test_worst_abs_rejects_empty():
    with pytest.raises(ValueError):
        measure.worst_abs([])


# ----------------------------------------------------------------------------
#  wrdata files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["wrdata_pairs.txt", "wrdata_named.txt", "wrdata_singlescale.txt"])
def test_read_wrdata(cases, name):
    time, vectors = measure.read_wrdata(cases / name)

    assert time.size == 31
    assert time[-1] == pytest.approx(3e-9)
    assert measure.crossings(time, vectors[0], 0.6, "rise") == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9])
    assert measure.crossings(time, vectors[1], 0.6, "rise") == pytest.approx([0.75e-9, 1.75e-9, 2.75e-9])
    if name != "wrdata_pairs.txt":
        assert vectors["v(ck)"] is vectors[0]
        assert vectors["v(out)"] is vectors[1]


@pytest.mark.parametrize("name", [
    "wrdata_missing.txt",
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_ragged.txt",
    "wrdata_text.txt",
    "wrdata_nan.txt",
    "wrdata_backwards.txt",
    "wrdata_scale_mismatch.txt",
])
def test_read_wrdata_rejects_garbled(cases, name):
    with pytest.raises(ValueError):
        measure.read_wrdata(cases / name)
