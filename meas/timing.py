"""Edge times of logic waveforms, and where data edges sit against a clock's rising edges."""

import numpy as np

from meas.wave import checked_arrays, checked_number


def crossings(time, signal, level, direction=0):
    """Times at which signal crosses level, linearly interpolated.

    direction 1 keeps rising crossings, -1 falling ones and 0 both. A sample that sits exactly
    on the level counts once, as the crossing into the side it moves to.
    """
    time, arrays = checked_arrays("crossings", time, signal=signal)
    level = checked_number("crossings", "level", level)
    if direction not in (-1, 0, 1):
        raise ValueError(f"crossings: direction must be -1, 0 or 1, got {direction!r}")
    above = arrays["signal"] >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction:
        index = index[rising == (direction > 0)]
    before, after = arrays["signal"][index], arrays["signal"][index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def edges_against_clock(edges, clock_rises, start, stop):
    """Each data edge in [start, stop) against the clock rises either side of it.

    Returns after (s, from the last rise before the edge), before (s, to the next rise after
    it) and count. An edge with no rise on one side inside the waveform raises ValueError, and
    so does a window that holds no edge.
    """
    edges = np.asarray(edges, dtype=float)
    rises = np.sort(np.asarray(clock_rises, dtype=float))
    start = checked_number("edges_against_clock", "start", start)
    stop = checked_number("edges_against_clock", "stop", stop)
    chosen = edges[(edges >= start) & (edges < stop)]
    if chosen.size == 0:
        raise ValueError(f"edges_against_clock: no data edge between {start!r} and {stop!r}")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(chosen))):
        raise ValueError("edges_against_clock: edge times must be finite")
    slot = np.searchsorted(rises, chosen, side="right")
    if slot.min() < 1 or slot.max() >= rises.size:
        raise ValueError("edges_against_clock: a data edge has no clock rise on one side")
    return {"after": chosen - rises[slot - 1], "before": rises[slot] - chosen, "count": int(chosen.size)}
