import numpy as np
import pytest

from cadcabledrive import measure


def clock(period, first, count, step=1e-12):
    t = np.arange(0, first + count * period, step)
    phase = np.mod(t - first, period)
    return t, np.where((t >= first) & (phase < period / 2), 1.8, 0.0)


def test_rising_edges_of_a_known_clock():
    t, v = clock(6.25e-9, 3.3e-9, 4)
    edges = measure.rising_edges(t, v, 0.9)
    assert edges == pytest.approx(3.3e-9 + 6.25e-9 * np.arange(4), abs=2e-12)


def test_rising_edges_ignore_falling_ones():
    t = np.array([0, 1, 2, 3, 4], dtype=float)
    v = np.array([1.8, 0.0, 1.8, 1.8, 0.0])
    assert measure.rising_edges(t, v, 0.9) == pytest.approx([1.5])


def test_no_edge_raises():
    with pytest.raises(measure.MeasureError):
        measure.rising_edges(np.arange(5.0), np.zeros(5), 0.9)


def test_margin_is_the_nearer_side_in_both_orders():
    edges = [0.0, 10.0, 20.0]
    assert measure.launch_margin(edges, [3.0, 18.0]) == pytest.approx(2.0)
    assert measure.launch_margin(edges, [8.0, 13.0]) == pytest.approx(2.0)


def test_change_in_the_wrong_cycle_raises():
    with pytest.raises(measure.MeasureError):
        measure.launch_margin([0.0, 10.0, 20.0], [12.0, 15.0])


def test_too_few_edges_raises():
    with pytest.raises(measure.MeasureError):
        measure.launch_margin([0.0, 10.0], [5.0, 15.0])
