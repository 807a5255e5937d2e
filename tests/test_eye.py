import numpy as np
import pytest

from meas.eye import eye
from meas.prbs import prbs7

UNIT_INTERVAL = 62.5e-12
RISE = 15e-12
LOW = 3.0
HIGH = 7.0


def piecewise(boundaries, levels, rise, end):
    """Levels[i] holds up to boundaries[i], with a linear edge of `rise` centred on each."""
    times = [0.0]
    values = [levels[0]]
    for boundary, before, after in zip(boundaries, levels[:-1], levels[1:]):
        if before != after:
            times += [boundary - rise / 2, boundary + rise / 2]
            values += [before, after]
    times.append(end)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def variable_step(times, values, seed=7):
    """Resample on an irregular time base, like a simulator's own steps."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2e-12, 3e-12, size=int(times[-1] / 0.2e-12) + 10)
    base = np.concatenate([[0.0], np.cumsum(steps)])
    base = np.append(base[base < times[-1]], times[-1])
    return base, np.interp(base, times, values)


def prbs_waveform(latency_ui, jitter=0.0, flip=None, total=127 + 381 + 60):
    """PRBS7 from t = 0, delayed by latency_ui, with edges late by `jitter` after a run."""
    bits = prbs7(total)
    levels = [LOW] + [HIGH if bit else LOW for bit in bits]
    if flip is not None:
        levels[flip + 1] = LOW if bits[flip] else HIGH
    boundaries = []
    for k in range(total):
        shift = 0.0
        if k >= 2:
            shift = jitter if bits[k - 1] == bits[k - 2] else -jitter
        boundaries.append((latency_ui + k) * UNIT_INTERVAL + shift)
    times, values = piecewise(boundaries, levels, RISE, (latency_ui + total + 1) * UNIT_INTERVAL)
    return variable_step(times, values), bits


def lane_eye(waveform, bits, **options):
    (time, signal) = waveform
    return eye(time, signal, bits[127:127 + 381], UNIT_INTERVAL, 127 * UNIT_INTERVAL, **options)


# clean PRBS7 eye

def test_clean_eye_with_jitter():
    waveform, bits = prbs_waveform(13.25, jitter=5e-12)
    result = lane_eye(waveform, bits)
    assert result["errors"] == 0
    assert result["bits"] == 381
    assert result["latency_bits"] == 13
    assert result["height"] == pytest.approx(4.0, rel=0.01)
    assert result["threshold"] == pytest.approx(5.0, abs=0.05)
    assert result["phase"] == pytest.approx(0.75 * UNIT_INTERVAL, abs=1e-12)
    assert result["width_ui"] == pytest.approx(1 - 2 * 5e-12 / UNIT_INTERVAL, abs=0.012)


def test_clean_eye_without_jitter_is_one_ui_at_most():
    waveform, bits = prbs_waveform(13.25)
    result = lane_eye(waveform, bits)
    assert result["errors"] == 0
    assert result["height"] == pytest.approx(4.0, rel=0.01)
    assert 0.99 <= result["width_ui"] <= 1.0


def test_eye_centre_on_ui_boundary_keeps_full_width():
    waveform, bits = prbs_waveform(13.5, jitter=5e-12)
    result = lane_eye(waveform, bits)
    centre = result["latency_bits"] * UNIT_INTERVAL + result["phase"]
    assert result["errors"] == 0
    assert centre == pytest.approx(14.0 * UNIT_INTERVAL, abs=1e-12)
    assert result["height"] == pytest.approx(4.0, rel=0.01)
    assert result["width_ui"] == pytest.approx(1 - 2 * 5e-12 / UNIT_INTERVAL, abs=0.012)


def test_latency_past_half_ui_rounds_to_next_bit():
    waveform, bits = prbs_waveform(20.6)
    result = lane_eye(waveform, bits)
    assert result["errors"] == 0
    assert result["latency_bits"] == 21
    assert result["phase"] == pytest.approx(0.1 * UNIT_INTERVAL, abs=1e-12)


def test_latency_zero_and_forty():
    for latency in (0.25, 40.25):
        waveform, bits = prbs_waveform(latency)
        result = lane_eye(waveform, bits)
        assert result["errors"] == 0
        assert result["latency_bits"] == int(latency)


# errors

def test_inverted_waveform_gives_errors():
    (time, signal), bits = prbs_waveform(13.25)
    result = lane_eye((time, LOW + HIGH - signal), bits)
    assert result["height"] < 0
    assert result["errors"] >= 50
    assert result["width_ui"] == 0.0


def test_one_flipped_bit_gives_one_error():
    waveform, bits = prbs_waveform(13.25, flip=127 + 200)
    result = lane_eye(waveform, bits)
    assert result["errors"] == 1
    assert result["bits"] == 381
    assert result["latency_bits"] == 13
    assert result["height"] <= 0
    assert LOW < result["threshold"] < HIGH


def test_flipped_bit_outside_compared_bits_is_not_counted():
    waveform, bits = prbs_waveform(13.25, flip=100)
    result = lane_eye(waveform, bits)
    assert result["errors"] == 0
    assert result["height"] == pytest.approx(4.0, rel=0.01)


# best phase and best offset, each in both orders

def half_bit_waveform(first_levels, second_levels, latency=3):
    bits = prbs7(127 * 2 + 20)
    boundaries = []
    levels = [LOW]
    for k, bit in enumerate(bits):
        boundaries += [(latency + k) * UNIT_INTERVAL, (latency + k + 0.5) * UNIT_INTERVAL]
        levels += [first_levels[bit], second_levels[bit]]
    times, values = piecewise(boundaries, levels, 5e-12, (latency + len(bits) + 1) * UNIT_INTERVAL)
    return variable_step(times, values), bits


def test_larger_opening_in_first_half_of_bit():
    (time, signal), bits = half_bit_waveform((LOW, HIGH), (4.0, 6.0))
    result = eye(time, signal, bits[127:254], UNIT_INTERVAL, 127 * UNIT_INTERVAL, max_latency_bits=10)
    assert result["latency_bits"] == 3
    assert result["height"] == pytest.approx(4.0, rel=0.01)
    assert 0.0 < result["phase"] < 0.5 * UNIT_INTERVAL


def test_larger_opening_in_second_half_of_bit():
    (time, signal), bits = half_bit_waveform((4.0, 6.0), (LOW, HIGH))
    result = eye(time, signal, bits[127:254], UNIT_INTERVAL, 127 * UNIT_INTERVAL, max_latency_bits=10)
    assert result["latency_bits"] == 3
    assert result["height"] == pytest.approx(4.0, rel=0.01)
    assert 0.5 * UNIT_INTERVAL < result["phase"] < UNIT_INTERVAL


def alternating_waveform(weak_slot, weak_level):
    """Slots 3 to 24 alternate 1, 0, ... and all other slots sit at mid level."""
    levels = [5.0] * 3 + [HIGH if slot % 2 else LOW for slot in range(3, 25)] + [5.0] * 12
    levels[weak_slot] = weak_level
    boundaries = [slot * UNIT_INTERVAL for slot in range(1, len(levels))]
    times, values = piecewise(boundaries, levels, RISE, len(levels) * UNIT_INTERVAL)
    return variable_step(times, values)


def test_larger_opening_at_later_offset():
    time, signal = alternating_waveform(weak_slot=3, weak_level=6.0)
    result = eye(time, signal, [1, 0] * 10, UNIT_INTERVAL, 0.0, max_latency_bits=10)
    assert result["latency_bits"] == 5
    assert result["height"] == pytest.approx(4.0, rel=0.01)
    assert result["errors"] == 0


def test_larger_opening_at_earlier_offset():
    time, signal = alternating_waveform(weak_slot=24, weak_level=4.0)
    result = eye(time, signal, [1, 0] * 10, UNIT_INTERVAL, 0.0, max_latency_bits=10)
    assert result["latency_bits"] == 3
    assert result["height"] == pytest.approx(4.0, rel=0.01)
    assert result["errors"] == 0


# bad input

def test_waveform_too_short_for_latency_range():
    (time, signal), bits = prbs_waveform(13.25, total=127 + 381 + 20)
    with pytest.raises(ValueError, match="need"):
        eye(time, signal, bits[127:508], UNIT_INTERVAL, 127 * UNIT_INTERVAL)


def test_start_before_waveform():
    (time, signal), bits = prbs_waveform(13.25)
    with pytest.raises(ValueError):
        eye(time, signal, bits[:381], UNIT_INTERVAL, -1e-12)


def test_nan_in_signal():
    (time, signal), bits = prbs_waveform(13.25)
    signal = signal.copy()
    signal[5000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        lane_eye((time, signal), bits)


def test_time_not_increasing():
    (time, signal), bits = prbs_waveform(13.25)
    time = time.copy()
    time[100] = time[99]
    with pytest.raises(ValueError, match="not increasing"):
        lane_eye((time, signal), bits)


@pytest.mark.parametrize("sent_bits", [[], [1, 0, 2], [1, 1, 1], [0, 0], [1, 0.5], ["1", "0"]])
def test_bad_sent_bits(sent_bits):
    (time, signal), _ = prbs_waveform(13.25)
    with pytest.raises(ValueError):
        eye(time, signal, sent_bits, UNIT_INTERVAL, 127 * UNIT_INTERVAL)


@pytest.mark.parametrize("options", [
    {"step": 0.0}, {"step": 70e-12}, {"max_latency_bits": -1}, {"max_latency_bits": 2.5},
])
def test_bad_options(options):
    waveform, bits = prbs_waveform(13.25)
    with pytest.raises(ValueError):
        lane_eye(waveform, bits, **options)


def test_bad_unit_interval():
    (time, signal), bits = prbs_waveform(13.25)
    with pytest.raises(ValueError):
        eye(time, signal, bits[127:508], -UNIT_INTERVAL, 127 * UNIT_INTERVAL)
