"""Supply ripple across the on-die rails."""

import numpy as np

from meas.wave import checked_arrays, checked_number


def ripple(time, vdd_die, vss_die, start, stop):
    """Return the peak-to-peak of vdd_die - vss_die over [start, stop], in volts."""
    time, arrays = checked_arrays("ripple", time, vdd_die=vdd_die, vss_die=vss_die)
    start = checked_number("ripple", "start", start)
    stop = checked_number("ripple", "stop", stop)
    if not stop > start:
        raise ValueError(f"ripple: window [{start!r}, {stop!r}] is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"ripple: window [{start!r}, {stop!r}] is outside the data "
                         f"[{time[0]!r}, {time[-1]!r}]")

    supply = arrays["vdd_die"] - arrays["vss_die"]

    # window with interpolated ends
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, supply)
    window = np.concatenate([ends, supply[inside]])
    return float(window.max() - window.min())
