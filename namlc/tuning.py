# ============================================================================
#  tuning.py  tuning-curve points of the band bench
# ============================================================================

import math
import os

import numpy as np

BANDS = range(8)
LEVELS = ("trip_lo_v", "vmid_v", "trip_hi_v")


def write(path, levels, points):
    """Write the window's levels and the (band, vctrl, hertz) points."""
    for name in LEVELS:
        if not math.isfinite(levels[name]):
            raise ValueError(f"{name} is not finite ({levels[name]})")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as stream:
        stream.write("# " + " ".join(f"{name} {levels[name]:.6g}" for name in LEVELS) + "\n")
        stream.write("# band vctrl_v frequency_ghz\n")
        for band, vctrl, hertz in sorted(points):
            if not (math.isfinite(vctrl) and math.isfinite(hertz)):
                raise ValueError(f"band {band}: point {vctrl}, {hertz} is not finite")
            stream.write(f"{band:d} {vctrl:.6g} {hertz / 1e9:.6g}\n")


def read(path):
    """({level: volts}, {band: (vctrl array, GHz array)}) of a written file.

    Every band must be there with two points or more, in rising vctrl.
    """
    with open(path) as stream:
        lines = stream.read().splitlines()
    comments = [line[1:].split() for line in lines if line.startswith("#")]
    if len(comments) != 2 or comments[1] != ["band", "vctrl_v", "frequency_ghz"]:
        raise ValueError(f"{path}: expected a level line and a column header")

    words = comments[0]
    if len(words) != 2 * len(LEVELS) or words[0::2] != list(LEVELS):
        raise ValueError(f"{path}: level line must give {', '.join(LEVELS)}")
    levels = {name: float(value) for name, value in zip(words[0::2], words[1::2])}
    if not all(math.isfinite(value) for value in levels.values()):
        raise ValueError(f"{path}: a level is not finite")
    if not levels["trip_lo_v"] < levels["vmid_v"] < levels["trip_hi_v"]:
        raise ValueError(f"{path}: levels out of order")

    rows = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if any(len(row) != 3 for row in rows):
        raise ValueError(f"{path}: every point needs band, vctrl and frequency")
    table = np.array([[float(word) for word in row] for row in rows]).reshape(-1, 3)
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: a point is not finite")

    if set(table[:, 0]) != {float(band) for band in BANDS}:
        raise ValueError(f"{path}: the bands must be exactly 0 to 7")
    curves = {}
    for band in BANDS:
        picked = table[table[:, 0] == band]
        if len(picked) < 2:
            raise ValueError(f"{path}: band {band} has {len(picked)} points, needs 2")
        if not np.all(np.diff(picked[:, 1]) > 0):
            raise ValueError(f"{path}: band {band} is not in rising vctrl")
        curves[band] = (picked[:, 1], picked[:, 2])
    return levels, curves
