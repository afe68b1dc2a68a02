# ============================================================================
#  test_bands.py  band plan figures on hand-made band tables
# ============================================================================

import numpy as np
import pytest

from namlc import bands

SPAN    = 0.45
NOMINAL = 7.5e9
SEARCH  = 55e6


def table(shifts=None, count=8, top=8.0e9, step=150e6, width=300e6):
    """Frequencies at vlo and vhi of every code, band 0 highest, gain negative.

    With the defaults every band is 300 MHz wide and 150 MHz from its
    neighbour, so adjacent bands overlap by exactly half.
    """
    centres = top - step * np.arange(count)
    if shifts is not None:
        centres = centres + np.asarray(shifts, dtype=float)
    return centres + width / 2, centres, centres - width / 2


# ----------------------------------------------------------------------------
#  Regular plan
# ----------------------------------------------------------------------------

def test_regular_plan():
    low, mid, high = table()
    ranges = bands.band_ranges(low, high)
    widths = bands.widths(low, high)
    steps = bands.steps(mid)

    assert ranges[0] == pytest.approx([7.85e9, 8.15e9])
    assert ranges[7] == pytest.approx([6.80e9, 7.10e9])
    assert widths == pytest.approx(np.full(8, 300e6))
    assert steps == pytest.approx(np.full(7, 150e6))
    assert bands.coverage(ranges, NOMINAL) == pytest.approx((6.80e9, 8.15e9))
    assert bands.overlaps(ranges) == pytest.approx(np.full(7, 50.0))

    # 150 - 75 - 55 = 20 MHz a band, less 8 MHz of drift
    assert bands.margins(widths, steps, SEARCH) == pytest.approx(np.full(8, 20e6))
    assert bands.reserve(widths, steps, SEARCH, 8e6) == pytest.approx(12e6)
    assert bands.reserve(widths, steps, SEARCH, -8e6) == pytest.approx(12e6)


def test_gain_and_sign():
    low, _, high = table()
    gains = bands.gains(low, high, SPAN)

    assert gains == pytest.approx(np.full(8, -300e6 / 0.45))
    assert bands.gains(low, high, 2 * SPAN) == pytest.approx(gains / 2)
    assert bands.gain_sign(gains) == -1
    assert bands.gain_sign(-gains) == 1
    assert bands.gains(high, low, SPAN) == pytest.approx(-gains)
    assert bands.gain_spread(gains) == pytest.approx(1.0)


@pytest.mark.parametrize("position", [0, 7])
def test_gain_spread_extremes(position):
    gains = np.full(8, -600e6)
    gains[position] = -300e6
    assert bands.gain_spread(gains) == pytest.approx(2.0)
    gains[7 - position] = -900e6
    assert bands.gain_spread(gains) == pytest.approx(3.0)


@pytest.mark.parametrize("position", [0, 3, 7])
def test_gain_sign_change_raises(position):
    gains = np.full(8, -600e6)
    gains[position] = 600e6
    with pytest.raises(ValueError):
        bands.gain_sign(gains)
    gains[position] = 0.0
    with pytest.raises(ValueError):
        bands.gain_sign(gains)
    with pytest.raises(ValueError):
        bands.gain_spread(gains)


# ----------------------------------------------------------------------------
#  Overlap
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("position, shift", [(0, 60e6), (7, -60e6)])
def test_worst_overlap_first_and_last(position, shift):
    # a 60 MHz move leaves 90 MHz shared of 300 MHz
    shifts = np.zeros(8)
    shifts[position] = shift
    low, _, high = table(shifts)
    overlaps = bands.overlaps(bands.band_ranges(low, high))

    expected = np.full(7, 50.0)
    expected[min(position, 6)] = 30.0
    assert overlaps == pytest.approx(expected)
    assert min(overlaps) == pytest.approx(30.0)


def test_overlap_share_of_narrower_band():
    wide = (7.5e9, 7.8e9)
    narrow = (7.3e9, 7.55e9)
    assert bands.overlaps([wide, narrow]) == pytest.approx([20.0])
    assert bands.overlaps([narrow, wide]) == pytest.approx([20.0])


# ----------------------------------------------------------------------------
#  Gaps and order
# ----------------------------------------------------------------------------

def test_gap_stops_coverage():
    # codes 4 to 7 moved 200 MHz down leave 7.35 to 7.40 GHz uncovered
    shifts = np.where(np.arange(8) >= 4, -200e6, 0.0)
    low, _, high = table(shifts)
    ranges = bands.band_ranges(low, high)

    assert bands.coverage(ranges, 7.5e9) == pytest.approx((7.40e9, 8.15e9))
    assert bands.coverage(ranges, 7.2e9) == pytest.approx((6.60e9, 7.35e9))
    overlaps = bands.overlaps(ranges)
    assert overlaps[3] == pytest.approx(-50e6 / 300e6 * 100)
    assert np.delete(overlaps, 3) == pytest.approx(np.full(6, 50.0))


@pytest.mark.parametrize("gap_after, expected", [(2, (6.30e9, 7.20e9)), (5, (7.10e9, 8.15e9))])
def test_nominal_in_gap_takes_widest_piece(gap_after, expected):
    shifts = np.where(np.arange(8) > gap_after, -500e6, 0.0)
    low, _, high = table(shifts)
    ranges = bands.band_ranges(low, high)
    gap_low = ranges[gap_after + 1][1]
    gap_high = ranges[gap_after][0]
    assert gap_low < gap_high

    assert bands.coverage(ranges, (gap_low + gap_high) / 2) == pytest.approx(expected)


def test_band_out_of_order():
    # codes 3 and 4 swapped: coverage holds, adjacent codes no longer overlap
    low, mid, high = table()
    order = [0, 1, 2, 4, 3, 5, 6, 7]
    low, mid, high = low[order], mid[order], high[order]
    ranges = bands.band_ranges(low, high)
    widths = bands.widths(low, high)
    steps = bands.steps(mid)

    assert bands.coverage(ranges, NOMINAL) == pytest.approx((6.80e9, 8.15e9))
    assert bands.overlaps(ranges) == pytest.approx([50, 50, 0, 50, 0, 50, 50], abs=1e-9)
    assert steps == pytest.approx([150e6, 150e6, 300e6, 150e6, 300e6, 150e6, 150e6])
    assert bands.margins(widths, steps, SEARCH) == pytest.approx(
        [20e6, 20e6, -55e6, -55e6, -55e6, -55e6, 20e6, 20e6])
    assert bands.reserve(widths, steps, SEARCH, 8e6) == pytest.approx(-63e6)


# ----------------------------------------------------------------------------
#  Reserve
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("position", [0, 7])
def test_narrow_band_sets_reserve(position):
    widths = np.full(8, 300e6)
    widths[position] = 260e6
    steps = np.full(7, 150e6)
    assert bands.reserve(widths, steps, SEARCH, 8e6) == pytest.approx(-8e6)


@pytest.mark.parametrize("position", [0, 6])
def test_larger_step_sets_reserve(position):
    # the step beside an end band is also that band's larger step
    widths = np.full(8, 300e6)
    steps = np.full(7, 150e6)
    steps[position] = 190e6
    margins = bands.margins(widths, steps, SEARCH)

    assert margins[position] == pytest.approx(0.0)
    assert margins[position + 1] == pytest.approx(0.0)
    assert np.count_nonzero(np.isclose(margins, 20e6)) == 6
    assert bands.reserve(widths, steps, SEARCH, 8e6) == pytest.approx(-8e6)


# ----------------------------------------------------------------------------
#  Oscillator waveform
# ----------------------------------------------------------------------------

def swing(hertz, amplitude, stop=3.6e-9, step=1 / 7.5e9 / 50):
    time = np.arange(0.0, stop + step / 2, step)
    return time, amplitude * np.sin(2 * np.pi * hertz * time + 0.3)


def test_oscillation_frequency():
    time, wave = swing(7.5e9, 0.4)
    assert bands.oscillation(time, wave, 1.6e-9, 3.6e-9, 0.2, 12) == pytest.approx(7.5e9, rel=1e-4)
    time, wave = swing(7.1e9, 0.4)
    assert bands.oscillation(time, wave, 1.6e-9, 3.6e-9, 0.2, 12) == pytest.approx(7.1e9, rel=1e-4)


def test_oscillation_failures():
    time, wave = swing(7.5e9, 0.1)
    with pytest.raises(ValueError, match="no oscillation"):
        bands.oscillation(time, wave, 1.6e-9, 3.6e-9, 0.2, 12)

    time, wave = swing(7.5e9, 0.4, stop=3.0e-9)
    with pytest.raises(ValueError, match="stopped"):
        bands.oscillation(time, wave, 1.6e-9, 3.6e-9, 0.2, 12)

    time, wave = swing(3e9, 0.4)
    with pytest.raises(ValueError, match="cycles"):
        bands.oscillation(time, wave, 1.6e-9, 3.6e-9, 0.2, 12)

    # large only before the settled part
    time, wave = swing(7.5e9, 0.4)
    wave = np.where(time < 1.6e-9, wave, 0.05 * wave)
    with pytest.raises(ValueError, match="no oscillation"):
        bands.oscillation(time, wave, 1.6e-9, 3.6e-9, 0.2, 12)

    time, wave = swing(7.5e9, 0.4)
    with pytest.raises(ValueError):
        bands.oscillation(time, wave[:-1], 1.6e-9, 3.6e-9, 0.2, 12)
    wave[500] = np.nan
    with pytest.raises(ValueError):
        bands.oscillation(time, wave, 1.6e-9, 3.6e-9, 0.2, 12)


# ----------------------------------------------------------------------------
#  Window comparator trip points
# ----------------------------------------------------------------------------

def window_sweep(low=0.37, high=0.83, step=0.5e-3, vdd=1.2):
    """out_of_window over a DC sweep of vctrl, with 2 mV wide transitions."""
    sweep = np.arange(0.2, 1.0 + step / 2, step)
    inside = 0.5 * (np.tanh((sweep - low) / 1e-3) - np.tanh((sweep - high) / 1e-3))
    return sweep, vdd * (1 - inside)


def test_trip_points_known_answer():
    sweep, out = window_sweep()
    assert bands.trip_points(sweep, out, 0.6, 0.6) == pytest.approx((0.37, 0.83), abs=0.1e-3)
    sweep, out = window_sweep(0.355, 0.782, step=1e-3)
    assert bands.trip_points(sweep, out, 0.6, 0.57) == pytest.approx((0.355, 0.782), abs=0.2e-3)


def test_trip_points_either_sweep_direction():
    sweep, out = window_sweep()
    assert bands.trip_points(sweep[::-1], out[::-1], 0.6, 0.6) == pytest.approx((0.37, 0.83),
                                                                                abs=0.1e-3)


def test_trip_points_failures():
    sweep, out = window_sweep()
    with pytest.raises(ValueError, match="both ends"):
        bands.trip_points(sweep, np.where(sweep > 0.9, 0.0, out), 0.6, 0.6)
    with pytest.raises(ValueError, match="both ends"):
        bands.trip_points(sweep, np.where(sweep < 0.3, 0.0, out), 0.6, 0.6)
    with pytest.raises(ValueError, match="centre"):
        bands.trip_points(sweep, np.full(sweep.size, 1.2), 0.6, 0.6)
    with pytest.raises(ValueError, match="outside"):
        bands.trip_points(sweep, out, 0.6, 1.1)

    # a glitch inside the window
    glitch = np.where(np.abs(sweep - 0.5) < 2e-3, 1.2, out)
    with pytest.raises(ValueError, match="falls"):
        bands.trip_points(sweep, glitch, 0.6, 0.7)

    with pytest.raises(ValueError):
        bands.trip_points(sweep[:-1], out, 0.6, 0.6)
    with pytest.raises(ValueError, match="repeats"):
        bands.trip_points(np.concatenate([sweep, sweep[:1]]), np.concatenate([out, out[:1]]),
                          0.6, 0.6)
    broken = out.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        bands.trip_points(sweep, broken, 0.6, 0.6)
    with pytest.raises(ValueError):
        bands.trip_points([], [], 0.6, 0.6)


# ----------------------------------------------------------------------------
#  Missing and garbled input
# ----------------------------------------------------------------------------

def test_garbled_tables_raise():
    low, mid, high = table()
    text = list(low)
    text[3] = "7.4e9x"
    missing = list(low)
    missing[5] = None

    for function in (bands.band_ranges, bands.widths):
        with pytest.raises(ValueError):
            function(text, high)
        with pytest.raises(ValueError):
            function(missing, high)
        with pytest.raises(ValueError):
            function(low[:7], high)
        with pytest.raises(ValueError):
            function([], [])
        with pytest.raises(ValueError):
            function(-low, high)
    with pytest.raises(ValueError):
        bands.gains(low, high, 0.0)
    with pytest.raises(ValueError):
        bands.gains(low, high, -SPAN)
    with pytest.raises(ValueError):
        bands.steps(mid[:1])
    with pytest.raises(ValueError):
        bands.steps(missing)


def test_garbled_ranges_raise():
    low, _, high = table()
    ranges = bands.band_ranges(low, high)
    with pytest.raises(ValueError):
        bands.coverage([], NOMINAL)
    with pytest.raises(ValueError):
        bands.coverage(ranges[:, 0], NOMINAL)
    with pytest.raises(ValueError):
        bands.coverage(ranges[:, ::-1], NOMINAL)
    broken = ranges.copy()
    broken[2, 1] = np.nan
    with pytest.raises(ValueError):
        bands.overlaps(broken)
    with pytest.raises(ValueError):
        bands.overlaps(ranges[:1])
    with pytest.raises(ValueError):
        bands.overlaps([(7.4e9, 7.6e9), (7.5e9, 7.5e9)])


def test_reserve_needs_matching_steps():
    widths = np.full(8, 300e6)
    with pytest.raises(ValueError):
        bands.reserve(widths, np.full(8, 150e6), SEARCH, 8e6)
    with pytest.raises(ValueError):
        bands.reserve(widths[:1], [], SEARCH, 8e6)
