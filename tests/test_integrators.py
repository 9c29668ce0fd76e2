# ------------------------------------------------------------------------------
# test_integrators.py    window of the settling error read from a settle deck
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches.integrators import EDGES, PHASE, phase_end_error
from circtrimfilter.measure import MeasurementError

TAU = 30e-9


def record(edges, steps=(0.3, -0.3)):
    """Output of first-order steps at the given edges, from 0.6 V."""
    time = np.arange(0, 2e-6 + 1e-10, 0.2e-9)
    out = np.full(time.size, 0.6)
    for edge, step in zip(edges, steps):
        later = time >= edge
        out[later] += step * (1 - np.exp(-(time[later] - edge) / TAU))
    return time, out


def test_first_order_step_leaves_its_exponential():
    time, out = record([start for start, _ in EDGES])
    # the second step starts with the first one's tail, which is nil here
    assert phase_end_error(time, out, "test") == pytest.approx(math.exp(-PHASE / TAU), rel=1e-2)


def test_moved_edge_stops_the_measure():
    time, out = record([start + 150e-9 for start, _ in EDGES])
    with pytest.raises(MeasurementError, match="no step"):
        phase_end_error(time, out, "test")


def test_record_shorter_than_its_window_stops_the_measure():
    time, out = record([start for start, _ in EDGES])
    keep = time < 1.5e-6
    with pytest.raises(MeasurementError, match="ends before"):
        phase_end_error(time[keep], out[keep], "test")
