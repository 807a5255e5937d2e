import numpy as np
import pytest

from meas.prbs import lane_bits, prbs7
from meas.timing import crossings, edges_against_clock


def test_half_rate_doubles_every_bit_in_order():
    assert lane_bits([1, 0, 0, 1], 8) == [1, 1, 0, 0, 0, 0, 1, 1]


def test_full_rate_keeps_the_bits():
    bits = prbs7(20)
    assert lane_bits(bits, 16) == bits


@pytest.mark.parametrize("rate", [4, 32, 16.5, "8", True])
def test_wrong_rate_fails(rate):
    with pytest.raises(ValueError):
        lane_bits([1, 0], rate)


def test_garbled_bits_fail():
    with pytest.raises(ValueError):
        lane_bits([1, 2, 0], 8)


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert np.allclose(crossings(time, signal, 0.25, 1), [0.25])
    assert np.allclose(crossings(time, signal, 0.25, -1), [2.75])
    assert np.allclose(crossings(time, signal, 0.25), [0.25, 2.75])


def test_edges_against_clock_known_answer():
    rises = [0.0, 500e-12, 1000e-12]
    timing = edges_against_clock([520e-12, 970e-12], rises, 0.0, 1e-9)
    assert np.allclose(timing["after"], [20e-12, 470e-12])
    assert np.allclose(timing["before"], [480e-12, 30e-12])
    assert timing["count"] == 2


def test_edge_without_a_rise_after_it_fails():
    with pytest.raises(ValueError):
        edges_against_clock([1200e-12], [0.0, 500e-12, 1000e-12], 0.0, 2e-9)


def test_window_without_edges_fails():
    with pytest.raises(ValueError):
        edges_against_clock([100e-12], [0.0, 500e-12], 200e-12, 400e-12)
