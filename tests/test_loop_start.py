# ============================================================================
#  test_loop_start.py  the loop bench's start on a regular feedback period
# ============================================================================

# A piecewise-linear feedback with chosen rising edges stands in for the
# divider, and the control lines of the locked run choose the edge that
# starts the reference train.

import importlib.util
import re

import numpy as np
import pytest

from conftest import ROOT
from namlc import spice

spec = importlib.util.spec_from_file_location("loop_decks", ROOT / "benches" / "loop_decks.py")
decks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decks)

VDD = 1.2
PERIOD = 3.2e-9


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def feedback(rises):
    """PWL of a feedback that starts high, falls at 1 ns and rises at each
    time given (s), high for 1 ns each time."""
    points = [(0, VDD), (1e-9, VDD), (1.05e-9, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + 50e-12, VDD), (rise + 1e-9, VDD), (rise + 1.05e-9, 0)]
    return " ".join(f"{t:.4e} {v:g}" for t, v in points)


def deck(rises):
    train = f"[ 0 {VDD} $&source 50p 50p 1.5n {PERIOD:.4e} ]"
    start = decks.start_on_feedback("dn", VDD, train, "tran")
    follow = decks.regular_start(VDD / 2, train)
    return f"""start test
vfb   fb_ck 0 pwl({feedback(rises)})
vdn   dn 0 0
vref  ref_src ref_one pulse(0 {VDD} 1 50p 50p 1.5n {PERIOD:.4e})
vone  ref_one 0 pulse(0 {VDD} 1 50p 50p 1.5n 2)
rref  ref_src 0 1k
.tran 10p {rises[-1] + 6e-9:.4e} 0 10p
.control
let period = {PERIOD:.4e}
{start}
{follow}
resume
wrdata start.txt v(fb_ck) v(ref_src)
.endc
.end
"""


def started(result):
    found = re.findall(r"^tran start: train from (\S+) s", result.log, re.MULTILINE)
    assert len(found) == 1
    return float(found[0])


# Each rise crosses VDD / 2 25 ps after its start, and the train restarts one
# reference period after the edge that ends the first regular period.

def test_start_skips_a_short_first_period(folder):
    # 2.1 ns and then 3.2 ns
    result = spice.run("short", deck([5e-9, 7.1e-9, 10.3e-9, 13.5e-9, 16.7e-9]), ["start.txt"])
    assert started(result) == pytest.approx(13.525e-9, abs=20e-12)


def test_start_skips_a_long_first_period(folder):
    # 4.3 ns and then 3.2 ns, the other order
    result = spice.run("long", deck([5e-9, 9.3e-9, 12.5e-9, 15.7e-9, 18.9e-9]), ["start.txt"])
    assert started(result) == pytest.approx(15.725e-9, abs=20e-12)


def test_start_on_a_regular_train_follows_its_first_period(folder):
    result = spice.run("regular", deck([5e-9, 8.2e-9, 11.4e-9, 14.6e-9]), ["start.txt"])
    assert started(result) == pytest.approx(11.425e-9, abs=20e-12)


def test_train_edge_lands_where_the_start_says(folder):
    result = spice.run("edge", deck([5e-9, 7.1e-9, 10.3e-9, 13.5e-9, 16.7e-9]), ["start.txt"])
    time, vectors = result.data[0]
    ref = vectors[1]
    rising = time[1:][(ref[:-1] < VDD / 2) & (ref[1:] >= VDD / 2)]
    assert np.min(np.abs(rising - started(result))) < 40e-12


def test_no_regular_period_stops_the_run(folder):
    rises = [5e-9 + 2e-9 * k for k in range(2 * decks.START_CHECKS + 2)]
    with pytest.raises(spice.SimulationError, match="no feedback period within 2%"):
        spice.run("never", deck(rises), ["start.txt"])
