# ============================================================================
#  test_loop_decks.py  time grid of the loop bench's settling run
# ============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

import loop_decks  # noqa: E402


def marks(text):
    """Time points in the first cycle that the grid's pulses mark."""
    points = []
    for line in text.splitlines():
        fields = line.split("pulse(")[1].rstrip(")").split()
        delay, rise, fall, width = (float(value) for value in fields[2:6])
        points += [delay, delay + rise, delay + rise + width, delay + rise + width + fall]
    return np.array(sorted(points))


def test_grid_marks_every_step_over_the_span():
    text = loop_decks.time_grid(1e-9, 640e-12, 10e-12, 3.2e-9)
    points = marks(text)
    assert points[0] == pytest.approx(1e-9)
    assert points[-1] == pytest.approx(1e-9 + 630e-12)
    assert np.diff(points) == pytest.approx(np.full(63, 10e-12))
    assert all(line.endswith("3.200000000e-09)") for line in text.splitlines())


def test_grid_step_sets_the_spacing():
    coarse = marks(loop_decks.time_grid(0.0, 640e-12, 20e-12, 3.2e-9))
    assert np.diff(coarse) == pytest.approx(np.full(31, 20e-12))


@pytest.mark.parametrize("span, step, period", [
    (640e-12, 0.0, 3.2e-9),
    (640e-12, -10e-12, 3.2e-9),
    (20e-12, 10e-12, 3.2e-9),
    (4e-9, 10e-12, 3.2e-9),
])
def test_grid_that_does_not_fit_fails(span, step, period):
    with pytest.raises(ValueError):
        loop_decks.time_grid(1e-9, span, step, period)
