import numpy as np
import pytest

from meas.ripple import common_mode_bounce, ripple, ripple_windows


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


# die common mode

def test_common_mode_bounce_known_answer():
    time = irregular_time(4e-9)
    bounce = 0.050 * np.sin(2 * np.pi * 1e9 * time)
    assert common_mode_bounce(time, 0.7 + bounce, bounce, 0.5e-9, 3.5e-9) == pytest.approx(0.100, rel=0.01)


def test_common_mode_ignores_differential_ripple():
    time = irregular_time(4e-9)
    ripple_wave = 0.010 * np.sin(2 * np.pi * 1e9 * time)
    assert common_mode_bounce(time, 0.7 + ripple_wave, -ripple_wave, 0.5e-9, 3.5e-9) == pytest.approx(0.0, abs=1e-12)


def test_common_mode_one_rail_counts_half():
    time = irregular_time(4e-9)
    bounce = 0.020 * np.sin(2 * np.pi * 1e9 * time)
    zero = np.zeros_like(time)
    single = common_mode_bounce(time, 0.7 + bounce, zero, 0.5e-9, 3.5e-9)
    both = common_mode_bounce(time, 0.7 + bounce, bounce, 0.5e-9, 3.5e-9)
    assert both == pytest.approx(2 * single, rel=1e-9)


def test_common_mode_missing_rail():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError):
        common_mode_bounce(time, np.full_like(time, 0.7), None, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        common_mode_bounce(time, np.full_like(time, 0.7), np.zeros(100), 1e-9, 9e-9)


# ripple in windows

UI = 62.5e-12


def ring(time, start, amplitude, decay):
    """A ring at 500 MHz that starts at start and decays with the given time constant."""
    after = np.clip(time - start, 0.0, None)
    return amplitude * np.exp(-after / decay) * np.sin(2 * np.pi * 0.5e9 * after)


def test_windows_known_answer():
    # 4 mV pp in the first window, 1 mV pp in every later one
    time = np.arange(0.0, 300 * UI, 0.25e-12)
    supply = 0.7 + np.where(time < 64 * UI, 0.002, 0.0005) * np.sin(2 * np.pi * 1e9 * time)
    windows = ripple_windows(time, supply, np.zeros_like(time), 0.0, 256, UI)
    assert len(windows) == 4
    assert windows[0] == pytest.approx(0.004, rel=0.01)
    assert windows[1:] == pytest.approx([0.001] * 3, rel=0.01)


def test_windows_show_a_decaying_ring():
    time = np.arange(0.0, 200 * UI, 0.25e-12)
    supply = 0.7 + ring(time, 0.0, 0.020, 1.8e-9)
    windows = ripple_windows(time, supply, np.zeros_like(time), 0.0, 192, UI)
    assert windows == sorted(windows, reverse=True)
    assert windows[-1] < 0.2 * windows[0]


def test_windows_scale_by_two():
    time = np.arange(0.0, 200 * UI, 0.25e-12)
    wave = ring(time, 1e-9, 0.010, 2e-9)
    once = ripple_windows(time, 0.7 + wave, np.zeros_like(time), 0.0, 127, UI)
    twice = ripple_windows(time, 0.7 + 2 * wave, np.zeros_like(time), 0.0, 127, UI)
    assert twice == pytest.approx([2 * value for value in once], rel=1e-9)


def test_last_window_ends_at_the_last_bit():
    # 127 bits hold one whole window and one that ends at bit 127, over a step at bit 100
    time = np.arange(0.0, 140 * UI, 0.5e-12)
    supply = 0.7 - 0.003 * (time > 100 * UI)
    windows = ripple_windows(time, supply, np.zeros_like(time), 0.0, 127, UI)
    assert len(windows) == 2
    assert windows[0] == pytest.approx(0.0, abs=1e-12)
    assert windows[1] == pytest.approx(0.003, rel=1e-9)
    assert windows[-1] == pytest.approx(ripple(time, supply, np.zeros_like(time), 63 * UI, 127 * UI), rel=1e-9)


@pytest.mark.parametrize("bits, window_bits, unit_interval", [
    (63, 64, UI), (0, 64, UI), (127, 0, UI), (127.0, 64, UI), (True, 64, UI), (127, 64, 0.0), (127, 64, None),
])
def test_windows_bad_arguments(bits, window_bits, unit_interval):
    time = np.arange(0.0, 200 * UI, 1e-12)
    with pytest.raises(ValueError):
        ripple_windows(time, np.full_like(time, 0.7), np.zeros_like(time), 0.0, bits, unit_interval, window_bits)


def test_windows_outside_data():
    time = np.arange(0.0, 100 * UI, 1e-12)
    with pytest.raises(ValueError, match="outside"):
        ripple_windows(time, np.full_like(time, 0.7), np.zeros_like(time), 0.0, 127, UI)
