import math

import numpy as np
import pytest

from meas.prbs import prbs7
from meas.stateye import erfc, gaussian_tail, stateye

UNIT_INTERVAL = 62.5e-12
LOW = 3.0
HIGH = 7.0
SETTLE = 127
COMPARED = 254


def prbs_waveform(ramp, rise_shift=0.0, fall_shift=0.0, latency_ui=5.25, step=0.25e-12):
    """PRBS7 with linear edges of full length `ramp` centred on the UI boundaries.

    A rising edge is moved by rise_shift and a falling edge by fall_shift. Returns the
    waveform on a regular grid and the bits.
    """
    total = SETTLE + COMPARED + 60
    bits = prbs7(total)
    times = [0.0]
    values = [LOW]
    previous = 0
    for k, bit in enumerate(bits):
        if bit != previous:
            boundary = (latency_ui + k) * UNIT_INTERVAL + (rise_shift if bit else fall_shift)
            times += [boundary - ramp / 2, boundary + ramp / 2]
            values += [HIGH if previous else LOW, HIGH if bit else LOW]
        previous = bit
    end = (latency_ui + total + 1) * UNIT_INTERVAL
    times.append(end)
    values.append(values[-1])
    grid = np.arange(0.0, end, step)
    return grid, np.interp(grid, times, values), bits


def measure(waveform, noise_rms, jitter_rms, **options):
    time, signal, bits = waveform
    return stateye(time, signal, bits[SETTLE:SETTLE + COMPARED], UNIT_INTERVAL, SETTLE * UNIT_INTERVAL,
                   noise_rms, jitter_rms, **options)


def edge_share(bits, side):
    """Share of compared bits with a transition at their left (side -1) or right (side +1) boundary."""
    compared = range(SETTLE, SETTLE + COMPARED)
    if side < 0:
        return sum(bits[k] != bits[k - 1] for k in compared) / COMPARED
    return sum(bits[k] != bits[k + 1] for k in compared) / COMPARED


def tail_root(share, target):
    """x with share * Q(x) = target, by bisection on math.erfc."""
    low, high = 0.0, 20.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if share * 0.5 * math.erfc(middle / math.sqrt(2)) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# tail function

def test_gaussian_tail_against_math_erfc():
    for x in (-3.0, -0.5, 0.0, 1.0, 4.0, 7.0340, 9.0):
        assert gaussian_tail(x) == pytest.approx(0.5 * math.erfc(x / math.sqrt(2)), rel=1e-6)
    assert erfc(np.array([0.0, 1.0]))[1] == pytest.approx(math.erfc(1.0), rel=1e-6)


# known answers

def test_jitter_alone_closes_each_wall_by_its_tail():
    waveform = prbs_waveform(ramp=0.25e-12)
    _, _, bits = waveform
    jitter = 2e-12
    result = measure(waveform, 1e-9, jitter)
    left = tail_root(edge_share(bits, -1), 1e-12) * jitter
    right = tail_root(edge_share(bits, +1), 1e-12) * jitter
    expected = 1 - (left + right) / UNIT_INTERVAL
    assert expected == pytest.approx(0.55, abs=0.01)
    assert result["width_ui"] == pytest.approx(expected, abs=0.006)


def test_noise_alone_on_slow_edges():
    # A 40 ps ramp from 3 to 7 rises 0.1 a ps, so with noise 0.1 the margin d ps from the
    # boundary is d standard deviations.
    waveform = prbs_waveform(ramp=40e-12)
    _, _, bits = waveform
    result = measure(waveform, 0.1, 0.0)
    left = tail_root(edge_share(bits, -1), 1e-12) * 1e-12
    right = tail_root(edge_share(bits, +1), 1e-12) * 1e-12
    expected = 1 - (left + right) / UNIT_INTERVAL
    assert expected == pytest.approx(0.776, abs=0.01)
    assert result["width_ui"] == pytest.approx(expected, abs=0.005)
    assert result["threshold"] == pytest.approx(5.0, abs=0.01)


def test_twice_the_jitter_is_seen():
    waveform = prbs_waveform(ramp=0.25e-12)
    narrow = measure(waveform, 1e-9, 2e-12)["width_ui"]
    wide = measure(waveform, 1e-9, 4e-12)["width_ui"]
    assert narrow - wide == pytest.approx(0.45, abs=0.02)


def test_no_noise_gives_the_plain_eye():
    waveform = prbs_waveform(ramp=20e-12)
    result = measure(waveform, 0.0, 0.0)
    assert result["width_ui"] == pytest.approx(1.0, abs=0.01)
    assert result["ber_centre"] == 0.0


def test_looser_target_gives_wider_eye():
    waveform = prbs_waveform(ramp=20e-12)
    strict = measure(waveform, 0.2, 1e-12, ber=1e-12)["width_ui"]
    loose = measure(waveform, 0.2, 1e-12, ber=1e-6)["width_ui"]
    assert 0.3 < strict < loose < 1.0


def test_noise_larger_than_the_eye_closes_it():
    waveform = prbs_waveform(ramp=20e-12)
    result = measure(waveform, 0.5, 0.0)
    assert result["ber_centre"] > 1e-12
    assert result["width_ui"] == 0.0


def test_closed_noise_free_eye_gives_zero():
    time, signal, bits = prbs_waveform(ramp=20e-12)
    result = stateye(time, LOW + HIGH - signal, bits[SETTLE:SETTLE + COMPARED], UNIT_INTERVAL,
                     SETTLE * UNIT_INTERVAL, 0.01, 0.3e-12, max_latency_bits=2)
    assert result["width_ui"] == 0.0


# the worse edge sets the width, in both orders

def test_late_rising_edges_narrow_the_eye():
    plain = measure(prbs_waveform(ramp=0.25e-12), 1e-9, 1e-12)["width_ui"]
    late_rise = measure(prbs_waveform(ramp=0.25e-12, rise_shift=6e-12), 1e-9, 1e-12)
    assert plain - late_rise["width_ui"] == pytest.approx(6e-12 / UNIT_INTERVAL, abs=0.01)


def test_late_falling_edges_narrow_the_eye_equally():
    late_rise = measure(prbs_waveform(ramp=0.25e-12, rise_shift=6e-12), 1e-9, 1e-12)["width_ui"]
    late_fall = measure(prbs_waveform(ramp=0.25e-12, fall_shift=6e-12), 1e-9, 1e-12)["width_ui"]
    assert late_rise == pytest.approx(late_fall, abs=0.006)


# bad input

def test_negative_noise_fails():
    time, signal, bits = prbs_waveform(ramp=20e-12)
    with pytest.raises(ValueError, match="noise_rms"):
        stateye(time, signal, bits[SETTLE:SETTLE + COMPARED], UNIT_INTERVAL, SETTLE * UNIT_INTERVAL, -0.1, 0.0)


def test_text_jitter_fails():
    time, signal, bits = prbs_waveform(ramp=20e-12)
    with pytest.raises(ValueError, match="jitter_rms"):
        stateye(time, signal, bits[SETTLE:SETTLE + COMPARED], UNIT_INTERVAL, SETTLE * UNIT_INTERVAL, 0.1, "0.3ps")


def test_target_out_of_range_fails():
    time, signal, bits = prbs_waveform(ramp=20e-12)
    for target in (0.0, 0.5, float("nan")):
        with pytest.raises(ValueError, match="ber"):
            stateye(time, signal, bits[SETTLE:SETTLE + COMPARED], UNIT_INTERVAL, SETTLE * UNIT_INTERVAL,
                    0.1, 0.0, ber=target)


def test_nan_in_signal_fails():
    time, signal, bits = prbs_waveform(ramp=20e-12)
    signal[5000] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        stateye(time, signal, bits[SETTLE:SETTLE + COMPARED], UNIT_INTERVAL, SETTLE * UNIT_INTERVAL, 0.1, 0.0)


def test_bits_other_than_zero_and_one_fail():
    time, signal, bits = prbs_waveform(ramp=20e-12)
    with pytest.raises(ValueError, match="only 0 and 1"):
        stateye(time, signal, [0, 1, 2] * 50, UNIT_INTERVAL, SETTLE * UNIT_INTERVAL, 0.1, 0.0)


def test_short_waveform_fails():
    time, signal, bits = prbs_waveform(ramp=20e-12)
    keep = time < (SETTLE + COMPARED) * UNIT_INTERVAL
    with pytest.raises(ValueError, match="covers"):
        stateye(time[keep], signal[keep], bits[SETTLE:SETTLE + COMPARED], UNIT_INTERVAL,
                SETTLE * UNIT_INTERVAL, 0.1, 0.0)


def test_missing_waveform_fails():
    with pytest.raises(ValueError):
        stateye([], [], [0, 1], UNIT_INTERVAL, 0.0, 0.1, 0.0)
