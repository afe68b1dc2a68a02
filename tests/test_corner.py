# ============================================================================
#  test_corner.py  oscillator points, band centres and detector runs of the corner fit
# ============================================================================

import numpy as np
import pytest

from namlc import corner

BIAS = {"vmid_free": 0.57, "window": (-0.2, 0.2)}


def _reading(band, vctrl, hz):
    return corner.Reading(band=band, vctrl=vctrl, hz=hz, vmid=0.57)


# ----------------------------------------------------------------------------
#  Points
# ----------------------------------------------------------------------------

def test_full_fit_runs_every_band_and_the_checks():
    points, checks = corner.oscillator_points(BIAS, 1.2)
    assert [point.band for point in points[:8]] == list(range(8))
    assert all(point.vctrl == 0.57 for point in points[:8])
    sweep = sorted(round(point.vctrl, 6) for point in points[8:])
    assert sweep == [0.37, 0.47, 0.67, 0.77]
    assert [(point.band, round(point.vctrl, 6)) for point in checks] == [(0, 0.77), (7, 0.37)]


@pytest.mark.parametrize("band, centres", [(2, [2, 4]), (4, [4]), (6, [4, 6])])
def test_one_band_fit_runs_that_band_and_the_reference_sweep(band, centres):
    points, checks = corner.oscillator_points(BIAS, 1.2, band)
    assert checks == []
    at_vmid = sorted(point.band for point in points if point.vctrl == 0.57)
    assert at_vmid == centres
    swept = [point for point in points if point.vctrl != 0.57]
    assert len(swept) == 4 and all(point.band == corner.REFERENCE_BAND for point in swept)


@pytest.mark.parametrize("band", [-1, 8, 2.5])
def test_one_band_fit_refuses_a_band_outside_the_bank(band):
    with pytest.raises(ValueError):
        corner.oscillator_points(BIAS, 1.2, band)


# ----------------------------------------------------------------------------
#  Band centres
# ----------------------------------------------------------------------------

def test_every_band_keeps_its_own_centre():
    readings = [_reading(band, 0.57, 7.8e9 - band * 0.1e9) for band in range(8)]
    readings.append(_reading(4, 0.67, 7.0e9))
    centres = corner.band_centres(readings, 0.57)
    assert centres == [7.8e9 - band * 0.1e9 for band in range(8)]


@pytest.mark.parametrize("order", [(2, 4), (4, 2)])
def test_one_band_model_takes_that_band_everywhere(order):
    hz = {2: 7.6e9, 4: 7.4e9}
    readings = [_reading(band, 0.57, hz[band]) for band in order]
    readings.append(_reading(4, 0.77, 7.1e9))
    assert corner.band_centres(readings, 0.57, 2) == [7.6e9] * 8


def test_a_band_without_its_run_fails():
    readings = [_reading(band, 0.57, 7.5e9) for band in range(7)]
    with pytest.raises(ValueError, match="band 7"):
        corner.band_centres(readings, 0.57)
    with pytest.raises(ValueError, match="band 5"):
        corner.band_centres([_reading(4, 0.57, 7.5e9)], 0.57, 5)


# ----------------------------------------------------------------------------
#  Detector runs
# ----------------------------------------------------------------------------

class _Run:
    def __init__(self, time, columns):
        vectors = dict(enumerate(columns))
        self.data = [(time, vectors)]


def _detector_run(currents, reset_s, start=0.57):
    """A run with one path an offset: up and dn both high for reset_s after
    every reference edge, a constant current into the filter and vctrl
    from start."""
    period = corner._period()
    time = np.arange(0, (corner.DETECTOR_FIRST + corner.DETECTOR_CYCLES + 2) * period, 1e-12)
    phase = (time - period / 2) % period
    both = np.where((time > period / 2) & (phase < reset_s), 1.2, 0.0)
    columns = []
    for current in currents:
        columns += [both, both, np.full(time.size, current), np.full(time.size, start)]
    return _Run(time, columns)


@pytest.mark.parametrize("currents", [(2e-6, 0.0, -1e-6), (-1e-6, 0.0, 2e-6)])
def test_detector_charges_known_current_and_pulse(currents):
    charges, pulses = corner.detector_charges(_detector_run(currents, 150e-12), 1.2, 0.57)
    assert charges.shape == (corner.DETECTOR_CYCLES, 3)
    assert charges[:, 0] == pytest.approx(currents[0] * corner._period(), rel=1e-6)
    assert charges[:, 2] == pytest.approx(currents[2] * corner._period(), rel=1e-6)
    assert pulses == pytest.approx(150e-12, rel=0.02)


def test_detector_charges_refuses_a_run_that_lost_its_start():
    # the operating point's fallback started the filter at 0 V
    run = _detector_run((2e-6, 0.0, -1e-6), 150e-12, start=0.0012)
    with pytest.raises(ValueError, match="started with vctrl"):
        corner.detector_charges(run, 1.2, 0.57)


def test_detector_charges_refuses_a_run_with_a_path_missing():
    run = _detector_run((2e-6, 0.0), 150e-12)
    with pytest.raises(ValueError, match="vectors"):
        corner.detector_charges(run, 1.2, 0.57)
