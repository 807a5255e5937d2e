"""Eye of a sampled NRZ waveform against the bits that were sent."""

import math
import numbers

import numpy as np

from meas.wave import checked_arrays, checked_number


def checked_bits(sent_bits):
    try:
        bits = np.array(list(sent_bits))
    except TypeError:
        raise ValueError("eye: sent_bits must be a sequence of 0/1") from None
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("eye: sent_bits must be a non-empty flat sequence of 0/1")
    if bits.dtype.kind not in "biuf" or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("eye: sent_bits may hold only 0 and 1")
    bits = bits.astype(int)
    if bits.min() == bits.max():
        raise ValueError("eye: sent_bits must hold both ones and zeros")
    return bits


def fewest_errors(samples, ones, target):
    """Return (threshold, errors) that gives the fewest errors on one phase.

    A one counts as right only above the threshold and a zero only below it.
    Among equally good thresholds we take the one nearest to target.
    """
    values = np.unique(samples)
    spread = values[-1] - values[0] if values.size > 1 else max(abs(values[0]), 1.0)
    candidates = np.concatenate([[values[0] - spread], 0.5 * (values[1:] + values[:-1]),
                                 [values[-1] + spread]])

    one_samples = np.sort(samples[ones])
    zero_samples = np.sort(samples[~ones])
    errors = (np.searchsorted(one_samples, candidates, side="right")
              + zero_samples.size - np.searchsorted(zero_samples, candidates, side="left"))

    best = np.flatnonzero(errors == errors.min())
    choice = best[np.argmin(np.abs(candidates[best] - target))]
    return float(candidates[choice]), int(errors[choice])


def eye(time, signal, sent_bits, unit_interval, start, max_latency_bits=40, step=0.5e-12):
    """Fold signal on the sent bits and measure the eye at its centre.

    Bit n is sampled at start + (offset + n) * unit_interval + phase for every
    whole-bit offset up to max_latency_bits and every phase in the UI, at
    `step` resolution. The centre is the point with the largest opening,
    min(ones) - max(zeros). The waveform must cover every sent bit at every
    offset, that is up to start + (max_latency_bits + len(sent_bits)) UI.

    Returns a dict with errors, bits, height, width_ui, threshold, phase (s)
    and latency_bits. Polarity is never flipped.
    """
    time, arrays = checked_arrays("eye", time, signal=signal)
    signal = arrays["signal"]
    bits = checked_bits(sent_bits)
    unit_interval = checked_number("eye", "unit_interval", unit_interval)
    start = checked_number("eye", "start", start)
    step = checked_number("eye", "step", step)
    if unit_interval <= 0:
        raise ValueError(f"eye: unit_interval must be positive, got {unit_interval!r}")
    if not 0 < step <= unit_interval:
        raise ValueError(f"eye: step must be in (0, unit_interval], got {step!r}")
    if isinstance(max_latency_bits, bool) or not isinstance(max_latency_bits, numbers.Integral):
        raise ValueError(f"eye: max_latency_bits must be a whole number, got {max_latency_bits!r}")
    if max_latency_bits < 0:
        raise ValueError(f"eye: max_latency_bits must not be negative, got {max_latency_bits}")
    max_latency_bits = int(max_latency_bits)

    # Round the step down to UI / phases so that the phases of offset k + 1
    # continue exactly where those of offset k end.
    phases = math.ceil(unit_interval / step - 1e-9)
    step = unit_interval / phases
    count = bits.size
    rows = max_latency_bits + count
    last = start + (rows - 1) * unit_interval + (phases - 1) * step
    if start < time[0] or last > time[-1]:
        raise ValueError(f"eye: waveform covers [{time[0]!r}, {time[-1]!r}] but {count} bits "
                         f"with up to {max_latency_bits} bits of latency need "
                         f"[{start!r}, {last!r}]")

    # fold on the phase grid
    grid_times = (start + np.arange(rows)[:, None] * unit_interval
                  + np.arange(phases)[None, :] * step)
    grid = np.interp(grid_times, time, signal)

    ones = bits == 1
    lows = np.empty((max_latency_bits + 1, phases))
    highs = np.empty((max_latency_bits + 1, phases))
    for offset in range(max_latency_bits + 1):
        block = grid[offset:offset + count]
        lows[offset] = block[ones].min(axis=0)
        highs[offset] = block[~ones].max(axis=0)

    # Centre of the widest opening. Rows of the flattened array follow one
    # another in time, so a run of equal openings (a flat eye top) is found
    # along one axis and we take its middle.
    openings = (lows - highs).ravel()
    tolerance = 1e-9 * max(float(signal.max() - signal.min()), 1e-30)
    first = int(np.argmax(openings >= openings.max() - tolerance))
    last_tied = first
    while last_tied + 1 < openings.size and openings[last_tied + 1] >= openings.max() - tolerance:
        last_tied += 1
    centre = (first + last_tied) // 2
    offset, phase_index = divmod(centre, phases)
    low = lows[offset, phase_index]
    high = highs[offset, phase_index]
    height = float(low - high)

    # threshold and errors
    midpoint = 0.5 * (low + high)
    samples = grid[offset:offset + count, phase_index]
    if height > 0:
        threshold = float(midpoint)
        errors = int(np.sum(samples[ones] <= threshold) + np.sum(samples[~ones] >= threshold))
    else:
        threshold, errors = fewest_errors(samples, ones, midpoint)

    # The width scan runs on across the UI boundary, so an eye centred near
    # phase 0 keeps its full width. It cannot pass 1 UI because a one next to
    # a zero sits on the zero's sample one UI later.
    width_ui = 0.0
    if errors == 0:
        shifts = np.arange(-(phases - 1), phases)
        scan_times = (start + np.arange(count)[None, :] * unit_interval
                      + (offset * unit_interval + phase_index * step)
                      + shifts[:, None] * step)
        inside = np.all((scan_times >= time[0]) & (scan_times <= time[-1]), axis=1)
        scan = np.interp(scan_times, time, signal)
        is_open = (inside & (scan[:, ones].min(axis=1) > threshold)
                   & (scan[:, ~ones].max(axis=1) < threshold))
        middle = phases - 1
        right = 0
        while right < phases - 1 and is_open[middle + right + 1]:
            right += 1
        left = 0
        while left < phases - 1 and is_open[middle - left - 1]:
            left += 1
        width_ui = (1 + left + right) / phases

    return {
        "errors": errors,
        "bits": int(count),
        "height": height,
        "width_ui": float(width_ui),
        "threshold": threshold,
        "phase": float(phase_index * step),
        "latency_bits": int(offset),
    }
