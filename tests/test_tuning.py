# ============================================================================
#  test_tuning.py  tuning-curve points of the band bench
# ============================================================================

import math

import numpy as np
import pytest

from namlc import tuning


def test_points_land_on_their_band_and_level(cases):
    levels, curves = tuning.read(cases / "tuning_points.dat")
    assert levels == {"trip_lo_v": 0.37275, "vmid_v": 0.597915, "trip_hi_v": 0.823249}
    vctrl, ghz = curves[0]
    assert list(vctrl) == [0.37275, 0.597915, 0.823249]
    assert list(ghz) == [7.93915, 7.7735, 7.58028]
    assert list(curves[7][1]) == [7.48396, 7.34124, 7.17353]


def test_written_points_read_back(tmp_path):
    path = tmp_path / "points.dat"
    levels = {"trip_lo_v": 0.35, "vmid_v": 0.6, "trip_hi_v": 0.85}
    points = [(band, level, 7.9e9 - band * 0.1e9 - (level - 0.35) * 0.8e9)
              for band in range(8) for level in (0.85, 0.35, 0.6)]
    tuning.write(path, levels, points)
    read_levels, curves = tuning.read(path)
    assert read_levels == levels
    assert np.allclose(curves[3][0], [0.35, 0.6, 0.85])
    assert np.allclose(curves[3][1], [7.6, 7.4, 7.2])


def test_non_finite_point_is_not_written(tmp_path):
    levels = {"trip_lo_v": 0.35, "vmid_v": 0.6, "trip_hi_v": 0.85}
    with pytest.raises(ValueError):
        tuning.write(tmp_path / "points.dat", levels, [(0, 0.35, math.nan)])


@pytest.mark.parametrize("name", ["tuning_missing_band.dat", "tuning_garbled.dat",
                                  "tuning_nan.dat", "tuning_no_levels.dat",
                                  "tuning_unordered.dat", "tuning_short_row.dat",
                                  "tuning_levels_swapped.dat"])
def test_bad_file_raises(cases, name):
    with pytest.raises(ValueError):
        tuning.read(cases / name)


def test_missing_file_raises(cases):
    with pytest.raises(OSError):
        tuning.read(cases / "tuning_absent.dat")
