"""Statistical eye of a noise-free NRZ waveform under stated Gaussian noise and jitter."""

import math
import numbers

import numpy as np

from meas.eye import checked_bits, eye
from meas.wave import checked_arrays, checked_number


def erfc(values):
    """Complementary error function of an array, fractional error below 1.2e-7 everywhere.

    numpy has none, so this is the Chebyshev fit of Numerical Recipes (erfcc), which keeps its
    relative accuracy far into the tails where a BER of 1e-12 is read.
    """
    values = np.asarray(values, dtype=float)
    magnitude = np.abs(values)
    t = 1.0 / (1.0 + 0.5 * magnitude)
    series = (-magnitude * magnitude - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (
        0.09678418 + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (
            1.48851587 + t * (-0.82215223 + t * 0.17087277)))))))))
    result = t * np.exp(series)
    return np.where(values >= 0, result, 2.0 - result)


def gaussian_tail(values):
    """Q(x), the probability that a standard normal deviate exceeds x."""
    return 0.5 * erfc(np.asarray(values, dtype=float) / math.sqrt(2.0))


def checked_spread(name, value):
    value = checked_number("stateye", name, value)
    if value < 0:
        raise ValueError(f"stateye: {name} must not be negative, got {value!r}")
    return value


def stateye(time, signal, sent_bits, unit_interval, start, noise_rms, jitter_rms, ber=1e-12,
            max_latency_bits=40, step=0.5e-12):
    """Eye width at a target bit error ratio from a noise-free waveform.

    The centre, the latency and the threshold are those of meas.eye.eye on the noise-free
    waveform. Each bit is then sampled across the UI on a fine grid, and the chance that it is
    read wrong is Q(margin / noise_rms), where noise_rms is Gaussian noise on the sampled value
    in the signal's own unit. Jitter is Gaussian with jitter_rms on every data edge, independent
    from edge to edge, and is applied as a shift of the waveform against the sampling instant,
    that is, the bathtub averaged over the bits is convolved with the jitter's distribution.

    Returns a dict with width_ui (the open width around the centre where the mean error ratio
    is at most ber, 0 when the centre itself is worse), ber_centre, phase (s), latency_bits,
    threshold, bits, and the bathtub as offsets (s, from the centre) and ratios.
    """
    time, arrays = checked_arrays("stateye", time, signal=signal)
    signal = arrays["signal"]
    bits = checked_bits(sent_bits)
    unit_interval = checked_number("stateye", "unit_interval", unit_interval)
    if unit_interval <= 0:
        raise ValueError(f"stateye: unit_interval must be positive, got {unit_interval!r}")
    noise_rms = checked_spread("noise_rms", noise_rms)
    jitter_rms = checked_spread("jitter_rms", jitter_rms)
    ber = checked_number("stateye", "ber", ber)
    if not 0 < ber < 0.5:
        raise ValueError(f"stateye: ber must be in (0, 0.5), got {ber!r}")
    if isinstance(max_latency_bits, bool) or not isinstance(max_latency_bits, numbers.Integral):
        raise ValueError(f"stateye: max_latency_bits must be a whole number, got {max_latency_bits!r}")

    found = eye(time, signal, bits, unit_interval, start, max_latency_bits=max_latency_bits, step=step)
    result = {"latency_bits": found["latency_bits"], "phase": found["phase"],
              "threshold": found["threshold"], "bits": found["bits"]}
    if found["errors"]:
        return result | {"width_ui": 0.0, "ber_centre": found["errors"] / found["bits"],
                         "offsets": np.zeros(1), "ratios": np.ones(1)}

    # Fine grid of offsets from the centre: one UI either side, plus the jitter kernel's reach.
    # The grid is at most an eighth of the jitter so that its tails are resolved.
    fine = min(step, unit_interval / 200.0)
    if jitter_rms > 0:
        fine = min(fine, jitter_rms / 8.0)
    reach = 8.0 * jitter_rms
    half_span = unit_interval + reach
    count = int(math.ceil(half_span / fine))
    offsets = np.arange(-count, count + 1) * fine
    centre = start + found["latency_bits"] * unit_interval + found["phase"]
    sample_times = centre + np.arange(bits.size)[:, None] * unit_interval + offsets[None, :]
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise ValueError(f"stateye: waveform covers [{time[0]!r}, {time[-1]!r}] but the scan needs "
                         f"[{sample_times.min()!r}, {sample_times.max()!r}]")

    # error ratio of each bit at each offset, averaged over the bits
    samples = np.interp(sample_times, time, signal)
    margins = np.where(bits[:, None] == 1, samples - found["threshold"], found["threshold"] - samples)
    if noise_rms > 0:
        wrong = gaussian_tail(margins / noise_rms)
    else:
        wrong = np.where(margins > 0, 0.0, np.where(margins < 0, 1.0, 0.5))
    ratios = wrong.mean(axis=0)

    # jitter, with each kernel tap holding the probability of its own bin
    if jitter_rms > 0:
        taps = int(math.ceil(reach / fine))
        edges = (np.arange(-taps, taps + 2) - 0.5) * fine / jitter_rms
        kernel = -np.diff(gaussian_tail(edges))
        kernel /= kernel.sum()
        ratios = np.convolve(ratios, kernel, mode="same")
    middle = count

    # open region around the centre, with the crossings interpolated in log ratio
    def crossing(direction):
        index = middle
        while 0 <= index + direction < offsets.size and ratios[index + direction] <= ber:
            index += direction
        if not 0 <= index + direction < offsets.size:
            return offsets[index]
        inside, outside = ratios[index], ratios[index + direction]
        fraction = (math.log(ber) - math.log(max(inside, 1e-300))) / (
            math.log(outside) - math.log(max(inside, 1e-300)))
        return offsets[index] + direction * fraction * fine

    ber_centre = float(ratios[middle])
    if ber_centre > ber:
        width = 0.0
    else:
        width = min((crossing(+1) - crossing(-1)) / unit_interval, 1.0)
    return result | {"width_ui": float(width), "ber_centre": ber_centre, "offsets": offsets, "ratios": ratios}
