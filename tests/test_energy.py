import numpy as np
import pytest

from meas.energy import energy_per_bit, energy_split

UNIT_INTERVAL = 62.5e-12


def irregular_time(end, seed=5):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2e-12, 3e-12, size=int(end / 0.2e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < end], end)


def test_constant_power():
    time = irregular_time(20e-9)
    voltage = np.full_like(time, 0.7)
    current = np.full_like(time, 10e-3)
    result = energy_per_bit(time, voltage, current, 1e-9, 127, UNIT_INTERVAL)
    assert result == pytest.approx(0.7 * 10e-3 * UNIT_INTERVAL, rel=1e-9, abs=0)


def test_pulse_train():
    edge = 2e-12
    times = []
    currents = []
    for k in range(300):
        base = k * UNIT_INTERVAL
        times += [base, base + edge, base + UNIT_INTERVAL / 2, base + UNIT_INTERVAL / 2 + edge]
        currents += [0.0, 20e-3, 20e-3, 0.0]
    time = np.array(times)
    voltage = np.full_like(time, 0.8)
    result = energy_per_bit(time, voltage, np.array(currents), 2 * UNIT_INTERVAL, 254, UNIT_INTERVAL)
    assert result == pytest.approx(0.8 * 20e-3 * UNIT_INTERVAL / 2, rel=1e-9, abs=0)


def test_window_ends_are_interpolated():
    time = np.linspace(0.0, 30e-9, 7)
    voltage = np.ones_like(time)
    slope = 1e6
    current = slope * time
    start = 1.3e-9
    bits = 381
    stop = start + bits * UNIT_INTERVAL
    expected = slope * (stop ** 2 - start ** 2) / 2 / bits
    result = energy_per_bit(time, voltage, current, start, bits, UNIT_INTERVAL)
    assert result == pytest.approx(expected, rel=1e-9, abs=0)


def test_power_outside_window_is_ignored():
    time = irregular_time(20e-9)
    voltage = np.full_like(time, 0.7)
    current = np.full_like(time, 10e-3)
    current[time > 1e-9 + 127 * UNIT_INTERVAL + 0.5e-9] = 1.0
    current[time < 0.5e-9] = 1.0
    result = energy_per_bit(time, voltage, current, 1e-9, 127, UNIT_INTERVAL)
    assert result == pytest.approx(0.7 * 10e-3 * UNIT_INTERVAL, rel=1e-9, abs=0)


def test_source_branch_current_sign_is_rejected():
    time = irregular_time(20e-9)
    voltage = np.full_like(time, 0.7)
    branch = np.full_like(time, -10e-3)
    with pytest.raises(ValueError, match="negative"):
        energy_per_bit(time, voltage, branch, 1e-9, 127, UNIT_INTERVAL)
    assert energy_per_bit(time, voltage, -branch, 1e-9, 127, UNIT_INTERVAL) > 0


@pytest.mark.parametrize("bits", [0, 100, 126, 128, 254.0, -127, True])
def test_bits_not_whole_prbs7_periods(bits):
    time = irregular_time(40e-9)
    with pytest.raises(ValueError):
        energy_per_bit(time, np.full_like(time, 0.7), np.full_like(time, 1e-3), 1e-9, bits,
                       UNIT_INTERVAL)


@pytest.mark.parametrize("start, bits", [(1e-9, 381), (-1e-12, 127), (np.nan, 127)])
def test_window_outside_data(start, bits):
    time = irregular_time(20e-9)
    with pytest.raises(ValueError):
        energy_per_bit(time, np.full_like(time, 0.7), np.full_like(time, 1e-3), start, bits,
                       UNIT_INTERVAL)


def test_nan_in_current():
    time = irregular_time(20e-9)
    current = np.full_like(time, 1e-3)
    current[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        energy_per_bit(time, np.full_like(time, 0.7), current, 1e-9, 127, UNIT_INTERVAL)


def test_bad_unit_interval():
    time = irregular_time(20e-9)
    with pytest.raises(ValueError):
        energy_per_bit(time, np.full_like(time, 0.7), np.full_like(time, 1e-3), 1e-9, 127, 0.0)


# energy by part

def split_waves(end=20e-9):
    time = irregular_time(end)
    parts = {"units": np.full_like(time, 5e-3), "predrv": 4e-3 + 2e-3 * np.sin(2 * np.pi * 2e9 * time),
             "clocks": np.full_like(time, 1e-3)}
    return time, parts


def test_split_known_answer():
    time, parts = split_waves()
    total = sum(parts.values())
    result = energy_split(time, np.full_like(time, 0.7), total, parts, 1e-9, 127, UNIT_INTERVAL)
    assert result["total"] == pytest.approx(0.7 * 10e-3 * UNIT_INTERVAL, rel=1e-3)
    assert result["parts"]["units"] == pytest.approx(0.7 * 5e-3 * UNIT_INTERVAL, rel=1e-9)
    assert result["parts"]["clocks"] == pytest.approx(0.7 * 1e-3 * UNIT_INTERVAL, rel=1e-9)
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_split_shortfall_of_a_missing_part():
    # a decap's share left out of the parts shows as the parts' shortfall
    time, parts = split_waves()
    total = sum(parts.values()) + 0.5e-3
    result = energy_split(time, np.full_like(time, 0.7), total, parts, 1e-9, 127, UNIT_INTERVAL)
    assert result["error_pct"] == pytest.approx(-0.5 / 10.5 * 100, rel=1e-3)


def test_split_scales_by_two():
    time, parts = split_waves()
    total = sum(parts.values())
    voltage = np.full_like(time, 0.7)
    once = energy_split(time, voltage, total, parts, 1e-9, 254, UNIT_INTERVAL)
    twice = energy_split(time, voltage, 2 * total, {name: 2 * value for name, value in parts.items()}, 1e-9, 254,
                         UNIT_INTERVAL)
    assert twice["total"] == pytest.approx(2 * once["total"], rel=1e-12)
    assert twice["parts"] == pytest.approx({name: 2 * value for name, value in once["parts"].items()}, rel=1e-12)
    assert twice["error_pct"] == pytest.approx(once["error_pct"], abs=1e-9)


def test_split_needs_parts():
    time, parts = split_waves()
    with pytest.raises(ValueError, match="no parts"):
        energy_split(time, np.full_like(time, 0.7), sum(parts.values()), {}, 1e-9, 127, UNIT_INTERVAL)


def test_split_part_too_short():
    time, parts = split_waves()
    parts["clocks"] = parts["clocks"][:-1]
    with pytest.raises(ValueError, match="clocks|current"):
        energy_split(time, np.full_like(time, 0.7), parts["units"], parts, 1e-9, 127, UNIT_INTERVAL)


def test_split_part_with_nan():
    time, parts = split_waves()
    parts["predrv"][50] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        energy_split(time, np.full_like(time, 0.7), parts["units"], parts, 1e-9, 127, UNIT_INTERVAL)
