# ============================================================================
#  test_pll_ctrl_cosim.py  d_cosim library of pll_ctrl in ngspice
# ============================================================================

import pathlib
import subprocess

import numpy as np

from namlc import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"


def level(time, vectors, name, at):
    wave = vectors[f"v(v_{name})"]
    value = wave[np.searchsorted(time, at)]
    assert value < 0.1 or value > 1.1, f"{name} is {value} V at {at} s"
    return int(value > 0.6)


def test_library_runs_out_of_reset(tmp_path, monkeypatch, cases):
    # make builds the library when it is missing or older than its sources
    subprocess.run(["make", "cosim"], cwd=ROOT, check=True, capture_output=True)
    assert LIBRARY.is_file()

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "pll_ctrl_cosim.so").symlink_to(LIBRARY)
    deck = (cases / "pll_ctrl_cosim_reset.cir").read_text()
    result = spice.run("pll_ctrl_cosim_reset", deck, outputs=["cosim.txt"])
    time, vectors = result.data[0]

    # in reset, clocks running
    at = 90e-9
    assert [level(time, vectors, name, at) for name in ("band2", "band1", "band0")] == [1, 0, 0]
    assert [level(time, vectors, name, at) for name in ("trim2", "trim1", "trim0")] == [0, 1, 1]
    assert [level(time, vectors, name, at) for name in ("div1", "div0")] == [0, 1]
    assert level(time, vectors, "hold", at) == 1
    assert level(time, vectors, "cp_en", at) == 0
    assert level(time, vectors, "out_en", at) == 0
    assert level(time, vectors, "lock", at) == 0

    # released at 100 ns: settle, then search
    at = 400e-9
    assert level(time, vectors, "out_en", at) == 1
    assert level(time, vectors, "hold", at) == 1
    assert [level(time, vectors, name, at) for name in ("band2", "band1", "band0")] == [1, 0, 0]
    assert [level(time, vectors, name, at) for name in ("state2", "state1", "state0")] == [0, 0, 0]
    at = 950e-9
    assert [level(time, vectors, name, at) for name in ("state2", "state1", "state0")] == [0, 0, 1]
