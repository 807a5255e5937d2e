import numpy as np
import pytest

from meas.ripple import ripple


def irregular_time(end, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.1e-12, 2e-12, size=int(end / 0.1e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < end], end)


def test_sine_on_vdd():
    time = irregular_time(4e-9)
    vdd = 0.7 + 0.010 * np.sin(2 * np.pi * 1e9 * time)
    vss = np.zeros_like(time)
    assert ripple(time, vdd, vss, 0.5e-9, 3.5e-9) == pytest.approx(0.020, rel=0.01)


def test_antiphase_sine_on_vss_adds():
    time = irregular_time(4e-9)
    vdd = 0.7 + 0.010 * np.sin(2 * np.pi * 1e9 * time)
    vss = -0.005 * np.sin(2 * np.pi * 1e9 * time)
    assert ripple(time, vdd, vss, 0.5e-9, 3.5e-9) == pytest.approx(0.030, rel=0.01)


def test_common_bounce_cancels():
    time = irregular_time(4e-9)
    bounce = 0.050 * np.sin(2 * np.pi * 1e9 * time)
    assert ripple(time, 0.7 + bounce, bounce, 0.5e-9, 3.5e-9) == pytest.approx(0.0, abs=1e-12)


def test_spike_outside_window_is_ignored():
    time = np.linspace(0.0, 10e-9, 1001)
    vdd = 0.7 + 0.002 * np.sin(2 * np.pi * 0.5e9 * time)
    vdd[(time > 0.5e-9) & (time < 1.0e-9)] += 0.2
    vss = np.zeros_like(time)
    assert ripple(time, vdd, vss, 2e-9, 10e-9) == pytest.approx(0.004, rel=0.01)
    assert ripple(time, vdd, vss, 0.0, 10e-9) > 0.2


def test_window_ends_are_interpolated():
    time = np.array([0.0, 1e-9])
    vdd = np.array([0.6, 0.8])
    vss = np.zeros(2)
    assert ripple(time, vdd, vss, 0.2e-9, 0.7e-9) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("excursions", [
    [0.030, 0.010], [0.010, 0.030], [-0.030, -0.010], [-0.010, -0.030],
    [0.030, -0.010], [-0.010, 0.030],
])
def test_peak_to_peak_in_either_order(excursions):
    time = np.arange(7) * 1e-9
    vdd = 0.7 + np.array([0.0, excursions[0], 0.0, 0.0, excursions[1], 0.0, 0.0])
    vss = np.zeros(7)
    expected = max(0.0, *excursions) - min(0.0, *excursions)
    assert ripple(time, vdd, vss, 0.0, 6e-9) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("start, stop", [
    (-1e-9, 2e-9), (1e-9, 11e-9), (3e-9, 3e-9), (4e-9, 3e-9), (np.nan, 3e-9),
])
def test_bad_window(start, stop):
    time = np.linspace(0.0, 10e-9, 101)
    vdd = np.full_like(time, 0.7)
    with pytest.raises(ValueError):
        ripple(time, vdd, np.zeros_like(time), start, stop)


def test_nan_in_supply():
    time = np.linspace(0.0, 10e-9, 101)
    vdd = np.full_like(time, 0.7)
    vdd[40] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        ripple(time, vdd, np.zeros_like(time), 1e-9, 9e-9)


def test_length_mismatch():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError):
        ripple(time, np.full(100, 0.7), np.zeros(101), 1e-9, 9e-9)
