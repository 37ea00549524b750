import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import sampling  # noqa: E402
from measure.common import MeasureError  # noqa: E402

PERIOD = 1e-6
EDGE = 2e-9


def square(count, high=3.3):
    # High from 0.2 us to 0.7 us of each period, with linear 2 ns edges
    corners = []
    levels = []
    for k in range(count):
        start = k * PERIOD
        corners += [start + 0.2e-6, start + 0.2e-6 + EDGE, start + 0.7e-6, start + 0.7e-6 + EDGE]
        levels += [0.0, high, high, 0.0]
    time = np.concatenate(([0.0], corners, [count * PERIOD]))
    return time, np.concatenate(([0.0], levels, [0.0]))


def test_falling_edges_at_known_times():
    time, clock = square(5)
    edges = sampling.falling_edges(time, clock, 1.65)
    assert np.allclose(edges, np.arange(5) * PERIOD + 0.7e-6 + EDGE / 2, atol=1e-13)


def test_rising_and_falling_are_told_apart():
    time, clock = square(5)
    rising = sampling.rising_edges(time, clock, 1.65)
    falling = sampling.falling_edges(time, clock, 1.65)
    assert np.allclose(rising, np.arange(5) * PERIOD + 0.2e-6 + EDGE / 2, atol=1e-13)
    assert np.allclose(falling - rising, 0.5e-6, atol=1e-13)

    # An inverted clock swaps them
    inverted = 3.3 - clock
    assert np.allclose(sampling.falling_edges(time, inverted, 1.65), rising, atol=1e-13)


def test_threshold_moves_interpolated_edge():
    time, clock = square(2)
    edges = sampling.falling_edges(time, clock, 3.3 * 0.75)
    assert edges[0] == pytest.approx(0.7e-6 + 0.25 * EDGE, abs=1e-14)


def test_ramp_sampled_before_edges():
    time, clock = square(4)
    ramp = 2.0e6 * time  # 2 V/us
    edges = sampling.falling_edges(time, clock, 1.65)
    values = sampling.before(time, ramp, edges, guard=1e-9)
    assert np.allclose(values, 2.0e6 * (edges - 1e-9), atol=1e-12)
    rising = sampling.rising_edges(time, clock, 1.65)
    assert np.allclose(sampling.before(time, ramp, rising) - values, -1.0, atol=1e-9)


def test_no_crossing_raises():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="no falling crossing"):
        sampling.falling_edges(time, np.full(11, 3.3), 1.65)


def test_instant_outside_record_raises():
    time, clock = square(2)
    with pytest.raises(MeasureError, match="outside the record"):
        sampling.before(time, clock, [3e-6])


def test_backwards_time_raises():
    with pytest.raises(MeasureError, match="monotonic"):
        sampling.falling_edges([0.0, 2.0, 1.0], [3.3, 0.0, 3.3], 1.65)
