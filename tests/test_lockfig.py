# ============================================================================
#  test_lockfig.py  lock figures on synthetic edges and waveforms
# ============================================================================

import numpy as np
import pytest

from namlc import lockfig

T_REF = 3.2e-9
PS    = 1e-12


def reference(count, first=1e-9):
    return first + T_REF * np.arange(count)


# ----------------------------------------------------------------------------
#  Open-loop frequency
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.2, 0.5, 0.75])
@pytest.mark.parametrize("direction", [1, -1])
def test_extrapolate_geometric(ratio, direction):
    readings = 7.5e9 + direction * 80e6 * ratio ** np.arange(3)
    assert lockfig.extrapolate(*readings) == pytest.approx(7.5e9, rel=1e-12)


@pytest.mark.parametrize("readings", [
    (7.5e9, 7.5e9, 7.5e9),
    (7.40e9, 7.45e9, 7.49e9),
    (7.40e9, 7.42e9, 7.46e9),
    (7.40e9, 7.45e9, 7.43e9),
])
def test_extrapolate_keeps_last_reading(readings):
    # ratios 0, 0.8, 2 and -0.4 are outside the fit
    assert lockfig.extrapolate(*readings) == readings[2]


def test_extrapolate_garbled():
    with pytest.raises(ValueError):
        lockfig.extrapolate(7.4e9, "7.45e9x", 7.46e9)
    with pytest.raises(ValueError):
        lockfig.extrapolate(7.4e9, None, 7.46e9)


def test_settled_frequency_of_decaying_oscillator():
    # 100 MHz above its final value, decaying with 2 ns
    final, excess, tau = 7.5e9, 100e6, 2e-9
    time = np.arange(0.0, 10e-9, 1 / (50 * final))
    phase = final * time + excess * tau * (1 - np.exp(-time / tau))
    wave = 0.4 * np.sin(2 * np.pi * phase)
    windows = [(4e-9, 6e-9), (6e-9, 8e-9), (8e-9, 10e-9)]

    assert lockfig.settled_frequency(time, wave, windows) == pytest.approx(final, abs=0.1e6)
    assert lockfig.settled_frequency(time, -wave, windows) == pytest.approx(final, abs=0.1e6)
    with pytest.raises(ValueError):
        lockfig.settled_frequency(time, wave, windows[:2])
    with pytest.raises(ValueError):
        lockfig.settled_frequency(time, wave[:-1], windows)


def test_fit_gain():
    fit = (7.5e9, 0.6, -1e9, 2e9)
    assert lockfig.fit_gain(fit, 0.6) == pytest.approx(-1.0e9)
    assert lockfig.fit_gain(fit, 0.65) == pytest.approx(-0.8e9)
    assert lockfig.fit_gain(fit, 0.55) == pytest.approx(-1.2e9)
    with pytest.raises(ValueError):
        lockfig.fit_gain(fit[:3], 0.6)


# ----------------------------------------------------------------------------
#  Edge pairing
# ----------------------------------------------------------------------------

def test_paired_errors_sign_and_values():
    ref = reference(12)
    errors = np.linspace(-40, 70, 12) * PS
    assert lockfig.paired_errors(ref, ref + errors, T_REF) == pytest.approx(errors, abs=1e-18)
    assert lockfig.paired_errors(ref + errors, ref, T_REF) == pytest.approx(-errors, abs=1e-18)


@pytest.mark.parametrize("position", [0, 5, 11])
def test_missing_feedback_edge_raises(position):
    ref = reference(12)
    fb = np.delete(ref + 20 * PS, position)
    with pytest.raises(ValueError):
        lockfig.paired_errors(ref, fb, T_REF)


def test_paired_errors_garbled():
    ref = reference(12)
    with pytest.raises(ValueError):
        lockfig.paired_errors(ref, [], T_REF)
    with pytest.raises(ValueError):
        lockfig.paired_errors(["a"] * 12, ref, T_REF)
    with pytest.raises(ValueError):
        lockfig.paired_errors(ref, ref[::-1], T_REF)
    with pytest.raises(ValueError):
        lockfig.paired_errors(ref, ref, 0.0)


# ----------------------------------------------------------------------------
#  Cycle means
# ----------------------------------------------------------------------------

def test_cycle_means_of_stepped_sine():
    edges = reference(5, first=0.0)
    time = np.linspace(0.0, edges[-1], 4 * 200 + 1)
    levels = np.array([0.60, 0.61, 0.58, 0.65])
    cycle = np.clip(np.floor(time / T_REF).astype(int), 0, 3)
    wave = levels[cycle] + 0.3 * np.sin(2 * np.pi * time / T_REF)

    # the sample on an edge belongs to both cycles, so only smooth levels are exact
    ramp = 0.5 + 0.1 * time / T_REF
    assert lockfig.cycle_means(time, ramp, edges) == pytest.approx(0.55 + 0.1 * np.arange(4))
    means = lockfig.cycle_means(time, wave, edges)
    assert means == pytest.approx(levels, abs=0.06 / 200)


def test_cycle_means_garbled():
    edges = reference(5, first=0.0)
    time = np.linspace(0.0, edges[-1], 801)
    wave = np.full(time.size, 0.6)
    with pytest.raises(ValueError):
        lockfig.cycle_means(time, wave, edges[::-1])
    with pytest.raises(ValueError):
        lockfig.cycle_means(time, wave[:-1], edges)
    broken = wave.copy()
    broken[300] = np.nan
    with pytest.raises(ValueError):
        lockfig.cycle_means(time, broken, edges)
    with pytest.raises(ValueError):
        lockfig.cycle_means(time[::200], wave[::200], edges)


# ----------------------------------------------------------------------------
#  Settling
# ----------------------------------------------------------------------------

def decay(count, offset):
    """150 ps decaying to offset with a time constant of 8 cycles."""
    return offset + 150 * PS * np.exp(-np.arange(count) / 8)


@pytest.mark.parametrize("offset, worst_at", [(5 * PS, 40), (-5 * PS, 59)])
def test_settling_of_exponential(offset, worst_at):
    # positive offset: worst at the first of the last 20, negative: at the last
    errors = decay(60, offset)
    ref = reference(60)
    start, worst, mean, spread = lockfig.settling(ref, ref + errors, T_REF, 20)

    assert start == pytest.approx(abs(offset + 150 * PS), rel=1e-9)
    assert worst == pytest.approx(abs(errors[worst_at]), rel=1e-9)
    assert mean == pytest.approx(offset + 150 * PS * np.exp(-np.arange(40, 60) / 8).mean(), rel=1e-9)
    assert spread == pytest.approx(max(errors[40] - mean, mean - errors[59]), rel=1e-6)
    assert spread < 1.1 * PS


@pytest.mark.parametrize("position", [40, 59])
@pytest.mark.parametrize("outlier, worst_ps, mean_ps", [(9, 9, 7.1), (5, 7, 6.9)])
def test_settling_outlier_first_and_last(position, outlier, worst_ps, mean_ps):
    errors = np.full(60, 7 * PS)
    errors[0] = -160 * PS
    errors[position] = outlier * PS
    ref = reference(60)
    start, worst, mean, spread = lockfig.settling(ref, ref + errors, T_REF, 20)

    assert start == pytest.approx(160 * PS)
    assert worst == pytest.approx(worst_ps * PS)
    assert mean == pytest.approx(mean_ps * PS)
    assert spread == pytest.approx(1.9 * PS)


def test_settling_sign_follows_feedback():
    ref = reference(60)
    errors = decay(60, 5 * PS)
    _, _, lagging, _ = lockfig.settling(ref, ref + errors, T_REF, 20)
    _, _, leading, _ = lockfig.settling(ref + errors, ref, T_REF, 20)
    assert lagging > 0
    assert leading == pytest.approx(-lagging)


@pytest.mark.parametrize("position", [0, 45, 59])
def test_settling_missing_feedback_raises(position):
    ref = reference(60)
    fb = np.delete(ref + decay(60, 5 * PS), position)
    with pytest.raises(ValueError):
        lockfig.settling(ref, fb, T_REF, 20)


@pytest.mark.parametrize("static", [6.9 * PS, -6.9 * PS])
def test_settling_from_static_offset(static):
    # settled exactly on the static offset, one cycle 3 ps beyond it
    ref = reference(60)
    errors = np.full(60, static)
    errors[0] = static + 180 * PS
    errors[50] = static + 3 * PS
    start, worst, mean, spread = lockfig.settling(ref, ref + errors, T_REF, 20, static)
    assert start == pytest.approx(180 * PS)
    assert worst == pytest.approx(3 * PS)
    assert mean == pytest.approx(0.15 * PS)

    # taken from zero, the same record reads the offset as well
    _, absolute, _, _ = lockfig.settling(ref, ref + errors, T_REF, 20)
    assert absolute == pytest.approx(9.9 * PS if static > 0 else 6.9 * PS)


def test_settling_static_sign_matters():
    # an offset of +7 ps judged against -7 ps reads 14 ps, not 0
    ref = reference(60)
    errors = np.full(60, 7 * PS)
    _, worst, _, _ = lockfig.settling(ref, ref + errors, T_REF, 20, -7 * PS)
    assert worst == pytest.approx(14 * PS)


@pytest.mark.parametrize("static", [float("nan"), "7p", T_REF / 2])
def test_settling_garbled_static_raises(static):
    ref = reference(60)
    with pytest.raises(ValueError):
        lockfig.settling(ref, ref + 5 * PS, T_REF, 20, static)


def test_settling_short_record_raises():
    ref = reference(29)
    with pytest.raises(ValueError):
        lockfig.settling(ref, ref + 5 * PS, T_REF, 20)
    with pytest.raises(ValueError):
        lockfig.settling([], [], T_REF, 20)


# ----------------------------------------------------------------------------
#  Cycle counts
# ----------------------------------------------------------------------------

def edges_for(counts):
    """Reference edges and oscillator edges with counts[i] in cycle i."""
    slow = reference(len(counts) + 1, first=0.0)
    fast = [T_REF * i + (np.arange(n) + 0.5) * T_REF / n for i, n in enumerate(counts + [24])]
    return np.concatenate([[-0.5 * T_REF / 24]] + fast), slow


def edges_for_cycles(cycles, start_phase=0.3):
    """Reference edges, and oscillator edges whose phase runs linearly
    through cycles[i] oscillator cycles in reference cycle i, at the first
    and last rates one cycle beyond either end."""
    slow = reference(len(cycles) + 1, first=0.0)
    phase = start_phase + np.concatenate([[0.0], np.cumsum(cycles)])
    phase = np.concatenate([[phase[0] - cycles[0]], phase, [phase[-1] + cycles[-1]]])
    times = np.concatenate([[slow[0] - T_REF], slow, [slow[-1] + T_REF]])
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(whole, phase, times), slow


@pytest.mark.parametrize("counts, deviation", [
    ([24] * 10, 0),
    ([24, 24, 23, 24, 24, 24, 24, 25, 24, 24], 1),
    ([24, 24, 25, 24, 24, 24, 24, 23, 24, 24], 1),
    ([23, 24, 24], 1),
    ([24, 24, 25], 1),
    ([24, 22, 24], 2),
    ([26, 24, 24], 2),
])
def test_count_deviation(counts, deviation):
    fast, slow = edges_for(counts)
    result, found = lockfig.count_deviation(fast, slow, 24)
    assert result == deviation
    assert np.round(found).tolist() == counts


@pytest.mark.parametrize("offset", [0.0, 0.1 * PS, -0.1 * PS])
def test_count_deviation_edges_on_a_fast_edge(offset):
    # reference edges on the oscillator's edges, with a little jitter
    period = T_REF / 24
    fast = np.arange(-2, 24 * 12) * period
    slow = T_REF * np.arange(11) + offset * (-1) ** np.arange(11)
    result, found = lockfig.count_deviation(fast, slow, 24)
    assert result == 0
    assert np.max(np.abs(found - 24)) < 0.01


@pytest.mark.parametrize("extra, deviation", [(1, 1), (-1, 1), (2, 2)])
def test_count_deviation_slip_with_edges_on_fast_edges(extra, deviation):
    counts = [24] * 5 + [24 + extra] + [24] * 5
    fast = np.concatenate([T_REF * i + np.arange(n) * T_REF / n for i, n in enumerate(counts)]
                          + [[T_REF * len(counts), T_REF * (len(counts) + 0.1)]])
    slow = T_REF * np.arange(len(counts) + 1)
    result, found = lockfig.count_deviation(fast, slow, 24)
    assert result == deviation
    assert found[5] == pytest.approx(24 + extra)


def test_count_deviation_garbled():
    fast, slow = edges_for([24] * 4)
    with pytest.raises(ValueError):
        lockfig.count_deviation(fast, slow[:1], 24)
    with pytest.raises(ValueError):
        lockfig.count_deviation(fast[::-1], slow, 24)
    with pytest.raises(ValueError):
        lockfig.count_deviation(["x"], slow, 24)
    with pytest.raises(ValueError):
        lockfig.count_deviation(fast[5:], slow, 24)


@pytest.mark.parametrize("counts, slipped", [
    ([24] * 10, 0),
    ([24, 24, 23, 24, 24, 24, 24, 25, 24, 24], 0),
    ([24, 24, 25, 24, 24, 24, 24, 23, 24, 24], 0),
    ([23, 24, 24], 1),
    ([24, 24, 25], 1),
    ([24, 22, 24], 2),
    ([26, 24, 24], 2),
    ([25, 25, 24], 2),
])
def test_count_slip_whole_counts(counts, slipped):
    fast, slow = edges_for(counts)
    result, found = lockfig.count_slip(fast, slow, 24)
    assert result == slipped
    assert np.round(found).tolist() == counts


# The transistor run at ss_cold in CI ran 23.73 to 23.83 oscillator cycles a
# reference cycle, and every cycle rounded to 24.
SS_COLD_COUNTS = [23.73, 23.76, 23.78, 23.80, 23.83, 23.81, 23.79, 23.77, 23.75, 23.74,
                  23.76, 23.78, 23.80]


def test_count_slip_fails_the_recorded_ss_cold_run():
    fast, slow = edges_for_cycles(SS_COLD_COUNTS)
    result, found = lockfig.count_slip(fast, slow, 24)
    assert found == pytest.approx(SS_COLD_COUNTS, abs=0.01)
    assert np.all(np.round(found) == 24)
    assert result == 3
    offset = lockfig.frequency_offset(fast, slow, 24, 7.5e9)
    assert offset == pytest.approx((np.mean(SS_COLD_COUNTS) / 24 - 1) * 7.5e9, rel=0.01)
    assert -75e6 < offset < -65e6


@pytest.mark.parametrize("direction", [1, -1])
def test_count_slip_of_a_small_frequency_error(direction):
    # 0.06 cycles a reference cycle, 19 MHz: 0.78 cycles over 13 cycles
    cycles = [24 + direction * 0.06] * 13
    fast, slow = edges_for_cycles(cycles)
    assert lockfig.count_slip(fast, slow, 24)[0] == 1
    offset = lockfig.frequency_offset(fast, slow, 24, 7.5e9)
    assert offset == pytest.approx(direction * 0.06 / 24 * 7.5e9, rel=1e-6)


def test_count_slip_passes_a_locked_run_with_its_step():
    # locked, then 30 ps late reference edge and a loop that takes 20 ps back
    locked = [24.0, 24.0, 24.0]
    answer = 30e-12 * 7.5e9 * np.array([1.0, -0.05, -0.08, -0.1, -0.1, -0.1, -0.08, -0.07,
                                        -0.06, -0.05])
    cycles = locked + list(24 + answer)
    fast, slow = edges_for_cycles(cycles)
    result, found = lockfig.count_slip(fast, slow, 24)
    assert result == 0
    assert found[3] == pytest.approx(24.225, abs=0.01)
    assert lockfig.frequency_offset(fast, slow[:3], 24, 7.5e9) == pytest.approx(0, abs=1e3)


@pytest.mark.parametrize("offset", [0.0, 0.1 * PS, -0.1 * PS])
def test_count_slip_edges_on_a_fast_edge(offset):
    # reference edges on the oscillator's edges, with a little jitter
    period = T_REF / 24
    fast = np.arange(-2, 24 * 12) * period
    slow = T_REF * np.arange(11) + offset * (-1) ** np.arange(11)
    result, found = lockfig.count_slip(fast, slow, 24)
    assert result == 0
    assert np.max(np.abs(found - 24)) < 0.01


@pytest.mark.parametrize("extra, slipped", [(1, 1), (-1, 1), (2, 2)])
def test_count_slip_with_edges_on_fast_edges(extra, slipped):
    counts = [24] * 5 + [24 + extra] + [24] * 5
    fast = np.concatenate([T_REF * i + np.arange(n) * T_REF / n for i, n in enumerate(counts)]
                          + [[T_REF * len(counts), T_REF * (len(counts) + 0.1)]])
    slow = T_REF * np.arange(len(counts) + 1)
    result, found = lockfig.count_slip(fast, slow, 24)
    assert result == slipped
    assert found[5] == pytest.approx(24 + extra)


def test_count_slip_garbled():
    fast, slow = edges_for([24] * 4)
    with pytest.raises(ValueError):
        lockfig.count_slip(fast, slow[:1], 24)
    with pytest.raises(ValueError):
        lockfig.count_slip(fast[::-1], slow, 24)
    with pytest.raises(ValueError):
        lockfig.count_slip(["x"], slow, 24)
    with pytest.raises(ValueError):
        lockfig.count_slip(fast[5:], slow, 24)
    with pytest.raises(ValueError):
        lockfig.count_slip(np.append(fast, np.nan), slow, 24)
    with pytest.raises(ValueError):
        lockfig.count_slip(fast, slow, 24.5)
    with pytest.raises(ValueError):
        lockfig.frequency_offset(fast, slow, 0, 7.5e9)
    with pytest.raises(ValueError):
        lockfig.frequency_offset(fast, slow, 24, "fast")


# ----------------------------------------------------------------------------
#  Lock of the baseline
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, drift", [(0.0, 0.0), (2.9e6, 4.9 * PS), (-2.9e6, -4.9 * PS)])
def test_check_locked_passes(offset, drift):
    lockfig.check_locked(offset, drift, 3e6, 5 * PS)


@pytest.mark.parametrize("offset, drift", [
    (-97.3e6, 40.9 * PS),
    (3.1e6, 1 * PS),
    (-3.1e6, 1 * PS),
    (0.5e6, 5.1 * PS),
    (0.5e6, -5.1 * PS),
])
def test_check_locked_fails_off_lock(offset, drift):
    with pytest.raises(ValueError, match="not locked"):
        lockfig.check_locked(offset, drift, 3e6, 5 * PS)


@pytest.mark.parametrize("offset, drift", [(float("nan"), 0.0), (0.0, None), ("x", 0.0)])
def test_check_locked_garbled(offset, drift):
    with pytest.raises(ValueError):
        lockfig.check_locked(offset, drift, 3e6, 5 * PS)


# ----------------------------------------------------------------------------
#  Correction sign
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("moved, gain, sign", [
    (2e-3, -985e6, 1),
    (2e-3, 985e6, -1),
    (-2e-3, -985e6, -1),
    (-2e-3, 985e6, 1),
])
def test_correction_sign(moved, gain, sign):
    steps = moved * np.array([0.1, 0.5, 1.0, 1.4, 2.0])
    result, shift = lockfig.correction(steps, gain)
    assert result == sign
    assert shift == pytest.approx(moved * gain)


def test_no_correction_counts_as_wrong():
    assert lockfig.correction(np.zeros(10), -985e6) == (-1, 0.0)


def test_correction_garbled():
    with pytest.raises(ValueError):
        lockfig.correction([], -985e6)
    with pytest.raises(ValueError):
        lockfig.correction([1e-3, np.nan], -985e6)
    with pytest.raises(ValueError):
        lockfig.correction([1e-3], "fast")


# ----------------------------------------------------------------------------
#  Static offset of the detector and pump
# ----------------------------------------------------------------------------

def test_charge_per_cycle_square_current():
    # 60 uA for 100 ps in every 3.2 ns cycle is 6 fC a cycle
    time = np.linspace(0, 20 * T_REF, 200001)
    phase = np.mod(time - 0.5e-9, T_REF)
    current = np.where(phase < 100 * PS, 60e-6, 0.0)
    edges = 0.3e-9 + T_REF * np.arange(20)
    charge = lockfig.charge_per_cycle(time, current, edges, 2, 10)
    assert charge == pytest.approx(6e-15, rel=1e-3)
    assert lockfig.charge_per_cycle(time, -current, edges, 2, 10) == pytest.approx(-6e-15, rel=1e-3)


def test_charge_per_cycle_bad_input_raises():
    time = np.linspace(0, 10 * T_REF, 1001)
    current = np.zeros_like(time)
    edges = 0.3e-9 + T_REF * np.arange(12)
    with pytest.raises(ValueError):
        lockfig.charge_per_cycle(time, current, edges, 2, 10)
    with pytest.raises(ValueError):
        lockfig.charge_per_cycle(time, current[:-1], edges[:5], 0, 2)
    with pytest.raises(ValueError):
        lockfig.charge_per_cycle(time, current, edges[:2], 0, 2)


@pytest.mark.parametrize("slope", [-60e-6, 60e-6])
def test_static_offset_known_crossing(slope):
    # charge = slope * (offset - 6.9 ps), sampled unevenly
    offsets = np.array([-40, -12, 3, 25, 61]) * PS
    charges = slope * (offsets - 6.9 * PS)
    assert lockfig.static_offset(offsets, charges) == pytest.approx(6.9 * PS, rel=1e-9)
    assert lockfig.static_offset(offsets[::-1], charges[::-1]) == pytest.approx(6.9 * PS, rel=1e-9)


def test_static_offset_outside_sweep_raises():
    offsets = np.array([-40, -20, 0]) * PS
    charges = -60e-6 * (offsets - 30 * PS)
    with pytest.raises(ValueError):
        lockfig.static_offset(offsets, charges)


@pytest.mark.parametrize("offsets, charges", [
    ([1e-12], [0.0]),
    ([0.0, 1e-12], [1e-15]),
    ([0.0, 1e-12], [1e-15, 1e-15]),
    ([0.0, float("nan")], [1e-15, -1e-15]),
])
def test_static_offset_garbled_raises(offsets, charges):
    with pytest.raises(ValueError):
        lockfig.static_offset(offsets, charges)


def test_static_offset_near_points_only():
    # a bend far from zero must not move the crossing found near zero
    offsets = np.array([-60, -20, 0, 20, 60]) * PS
    charges = -60e-6 * (offsets - 4 * PS)
    charges[0] += 2e-15
    charges[-1] += 2e-15
    assert lockfig.static_offset(offsets, charges, near=30 * PS) == pytest.approx(4 * PS, rel=1e-9)
    assert abs(lockfig.static_offset(offsets, charges) - 4 * PS) > 1 * PS


# ----------------------------------------------------------------------------
#  Step response and agreement
# ----------------------------------------------------------------------------

# vctrl cycle means of a damped answer to a late reference, in volts
ANSWER = -1e-3 * np.array([3.4, 3.0, 2.7, 2.5, 2.3, 2.2, 2.1, 2.0, 1.9, 1.9])


def test_step_response_from_flat_baseline():
    baseline = 0.6160 + 1e-5 * np.array([1, -1, 0, 2])
    response, drift = lockfig.step_response(np.concatenate([baseline, 0.6160 + ANSWER]), 4)
    assert response == pytest.approx(ANSWER - 0.5e-5, abs=1e-12)
    assert drift == pytest.approx(3e-5)


def test_step_response_sees_a_drifting_baseline():
    record = np.concatenate([0.6 + 1e-3 * np.arange(4), 0.6 + ANSWER])
    _, drift = lockfig.step_response(record, 4)
    assert drift == pytest.approx(3e-3)


@pytest.mark.parametrize("before", [0, 10, 11])
def test_step_response_needs_both_sides(before):
    with pytest.raises(ValueError):
        lockfig.step_response(0.6 + ANSWER, before)


def test_step_response_garbled():
    with pytest.raises(ValueError):
        lockfig.step_response([0.6, float("nan"), 0.6, 0.5], 2)
    with pytest.raises(ValueError):
        lockfig.step_response(["0.6", "x", "0.6", "0.5"], 2)


def test_agreement_known_share():
    # the model answers 10 % weaker in the first cycle only
    model = ANSWER.copy()
    model[0] *= 0.9
    assert lockfig.agreement(model, ANSWER) == pytest.approx(10.0)
    assert lockfig.agreement(ANSWER, ANSWER) == 0.0


def test_agreement_catches_factor_two_and_sign():
    assert lockfig.agreement(2 * ANSWER, ANSWER) == pytest.approx(100.0)
    assert lockfig.agreement(ANSWER / 2, ANSWER) == pytest.approx(50.0)
    assert lockfig.agreement(-ANSWER, ANSWER) == pytest.approx(200.0)


def test_agreement_scales_by_the_transistors():
    # the share is of the transistor response, so the order matters
    late = np.concatenate([[0.0], ANSWER[:-1]])
    assert lockfig.agreement(late, ANSWER) == pytest.approx(100.0)
    assert lockfig.agreement(ANSWER, late) == pytest.approx(100.0)
    assert lockfig.agreement(ANSWER, 0.5 * late) == pytest.approx(200.0)
    assert lockfig.agreement(0.5 * late, ANSWER) == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistor", [
    (ANSWER[:9], ANSWER),
    ([], []),
    (ANSWER, np.zeros(10)),
    (np.where(np.arange(10) == 3, np.nan, ANSWER), ANSWER),
    (ANSWER, ["1e-3"] * 9 + ["bad"]),
])
def test_agreement_garbled(model, transistor):
    with pytest.raises(ValueError):
        lockfig.agreement(model, transistor)


# ----------------------------------------------------------------------------
#  Charge slope
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [-70e-6, 55e-6])
def test_charge_slope_known_line(slope):
    offsets = np.arange(-40, 81, 20) * PS
    charges = slope * (offsets - 7 * PS)
    assert lockfig.charge_slope(offsets, charges, 7 * PS, 35 * PS) == pytest.approx(slope, rel=1e-9)
    assert lockfig.charge_slope(offsets[::-1], charges[::-1], 7 * PS, 35 * PS) == pytest.approx(
        slope, rel=1e-9)


def test_charge_slope_uses_near_points_only():
    # the far points bend away, as the detector's charge does
    offsets = np.arange(-40, 81, 20) * PS
    charges = -70e-6 * offsets
    charges[-1] *= 2
    assert lockfig.charge_slope(offsets, charges, 0.0, 25 * PS) == pytest.approx(-70e-6, rel=1e-9)


@pytest.mark.parametrize("offsets, charges", [
    ([0.0, 20 * PS], [1e-15]),
    ([0.0, 100 * PS], [1e-15, -1e-15]),
    ([0.0, float("nan")], [1e-15, -1e-15]),
])
def test_charge_slope_garbled(offsets, charges):
    with pytest.raises(ValueError):
        lockfig.charge_slope(offsets, charges, 0.0, 35 * PS)


# ----------------------------------------------------------------------------
#  Fine phase of the settling run
# ----------------------------------------------------------------------------

LOG = "settle check 180 cycles, spread 4e-13 s, drift 1e-13 s\nsettle fine from 200 cycles\n"


def test_fine_cycles_counts_the_tail():
    assert lockfig.fine_cycles(LOG, 290, 20) == 90
    assert lockfig.fine_cycles(LOG.replace("200", "2.000000e+02"), 250, 20) == 50


def test_fine_cycles_too_short_a_tail():
    with pytest.raises(ValueError):
        lockfig.fine_cycles(LOG, 219, 20)
    assert lockfig.fine_cycles(LOG, 220, 20) == 20


@pytest.mark.parametrize("log", [
    "",
    "settle check 180 cycles\n",
    LOG + LOG,
    LOG.replace("200", "2x0"),
    LOG.replace("200", "inf"),
    LOG.replace("200", "nan"),
    None,
])
def test_fine_cycles_missing_or_garbled(log):
    with pytest.raises(ValueError):
        lockfig.fine_cycles(log, 290, 20)


# ----------------------------------------------------------------------------
#  Start of a run from its initial conditions
# ----------------------------------------------------------------------------

def test_start_within_tolerance_passes():
    lockfig.check_start([0.6031, 0.59, 0.2], 0.6, 0.005, "run")
    lockfig.check_start([0.5969, 0.61], 0.6, 0.005, "run")


@pytest.mark.parametrize("first", [0.0430, 0.6062, 0.5938, 1.14])
def test_start_away_from_its_level_raises(first):
    with pytest.raises(ValueError, match="lost the initial conditions"):
        lockfig.check_start([first, 0.6], 0.6, 0.005, "run")


@pytest.mark.parametrize("wave", [[], [float("nan"), 0.6]])
def test_start_missing_raises(wave):
    with pytest.raises(ValueError):
        lockfig.check_start(wave, 0.6, 0.005, "run")
