"""Supply energy per bit over whole PRBS7 periods."""

import numbers

import numpy as np

from meas.prbs import PRBS7_PERIOD
from meas.wave import checked_arrays, checked_number


def energy_per_bit(time, voltage, current, start, bits, unit_interval):
    """Return the supply energy per bit in joules.

    Power is voltage * current, integrated by trapezoid on the given time base
    from start over exactly bits * unit_interval. The current must be the one
    delivered by the supply (positive when it delivers power). Note that
    ngspice reports a source's branch current with the opposite sign.
    """
    time, arrays = checked_arrays("energy_per_bit", time, voltage=voltage, current=current)
    start = checked_number("energy_per_bit", "start", start)
    unit_interval = checked_number("energy_per_bit", "unit_interval", unit_interval)
    if unit_interval <= 0:
        raise ValueError(f"energy_per_bit: unit_interval must be positive, got {unit_interval!r}")
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral):
        raise ValueError(f"energy_per_bit: bits must be a whole number, got {bits!r}")
    if bits <= 0 or bits % PRBS7_PERIOD:
        raise ValueError(f"energy_per_bit: bits must be a positive multiple of "
                         f"{PRBS7_PERIOD} (whole PRBS7 periods), got {bits}")
    stop = start + int(bits) * unit_interval
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"energy_per_bit: window [{start!r}, {stop!r}] runs outside the "
                         f"data [{time[0]!r}, {time[-1]!r}]")

    power = arrays["voltage"] * arrays["current"]

    # window with interpolated ends
    inside = (time > start) & (time < stop)
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_power = np.concatenate([[np.interp(start, time, power)], power[inside],
                                   [np.interp(stop, time, power)]])
    energy = float(np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time)))

    if energy < 0:
        raise ValueError(f"energy_per_bit: energy is negative ({energy!r} J); "
                         f"check the sign of the supply current")
    return energy / int(bits)


def energy_split(time, voltage, total, parts, start, bits, unit_interval):
    """Return the energy per bit of the total and of each part, and the parts' shortfall.

    total is the supply's delivered current and parts maps a name to the current of one part,
    each positive when drawn from the supply. Every figure is taken as energy_per_bit takes it,
    on the same window. error_pct is (sum of parts - total) / total in percent.
    """
    if not parts:
        raise ValueError("energy_split: no parts given")
    whole = energy_per_bit(time, voltage, total, start, bits, unit_interval)
    shares = {name: energy_per_bit(time, voltage, current, start, bits, unit_interval)
              for name, current in parts.items()}
    return {"total": whole, "parts": shares, "error_pct": (sum(shares.values()) - whole) / whole * 100}
