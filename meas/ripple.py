"""Supply ripple across the on-die rails and the die's common-mode bounce."""

import numbers

import numpy as np

from meas.wave import checked_arrays, checked_number


def peak_to_peak(function, time, signal, start, stop):
    """Peak to peak of one checked signal over [start, stop], with interpolated ends."""
    start = checked_number(function, "start", start)
    stop = checked_number(function, "stop", stop)
    if not stop > start:
        raise ValueError(f"{function}: window [{start!r}, {stop!r}] is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"{function}: window [{start!r}, {stop!r}] is outside the data "
                         f"[{time[0]!r}, {time[-1]!r}]")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    window = np.concatenate([ends, signal[inside]])
    return float(window.max() - window.min())


def ripple(time, vdd_die, vss_die, start, stop):
    """Return the peak-to-peak of vdd_die - vss_die over [start, stop], in volts."""
    time, arrays = checked_arrays("ripple", time, vdd_die=vdd_die, vss_die=vss_die)
    return peak_to_peak("ripple", time, arrays["vdd_die"] - arrays["vss_die"], start, stop)


def common_mode_bounce(time, vdd_die, vss_die, start, stop):
    """Return the peak-to-peak of the die's common mode, (vdd_die + vss_die) / 2, in volts.

    Both rails are taken against the board's ground, so this is the die's bounce against the board.
    """
    time, arrays = checked_arrays("common_mode_bounce", time, vdd_die=vdd_die, vss_die=vss_die)
    common = 0.5 * (arrays["vdd_die"] + arrays["vss_die"])
    return peak_to_peak("common_mode_bounce", time, common, start, stop)


def ripple_windows(time, vdd_die, vss_die, start, bits, unit_interval, window_bits=64):
    """Return the ripple of each window of window_bits bits from start over bits bits, in volts.

    Windows follow each other from start. When bits is not a whole number of windows, one more
    window ends exactly at the last bit, so the first and the last entries always cover the first
    and the last window_bits bits.
    """
    function = "ripple_windows"
    time, arrays = checked_arrays(function, time, vdd_die=vdd_die, vss_die=vss_die)
    start = checked_number(function, "start", start)
    unit_interval = checked_number(function, "unit_interval", unit_interval)
    if unit_interval <= 0:
        raise ValueError(f"{function}: unit_interval must be positive, got {unit_interval!r}")
    for name, value in (("bits", bits), ("window_bits", window_bits)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value <= 0:
            raise ValueError(f"{function}: {name} must be a positive whole number, got {value!r}")
    if bits < window_bits:
        raise ValueError(f"{function}: {bits} bits hold no window of {window_bits}")

    supply = arrays["vdd_die"] - arrays["vss_die"]
    starts = [start + index * window_bits * unit_interval for index in range(bits // window_bits)]
    if bits % window_bits:
        starts.append(start + (bits - window_bits) * unit_interval)
    return [peak_to_peak(function, time, supply, first, first + window_bits * unit_interval)
            for first in starts]
