"""Reading ngspice wrdata files and checking sampled waveforms."""

import math
import os

import numpy as np


def checked_arrays(function, time, **signals):
    """Return time and the named signals as float arrays after checking them.

    The time base must be one-dimensional, finite and strictly increasing with
    at least two points, and every signal must be finite and of the same length.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1:
        raise ValueError(f"{function}: time must be one-dimensional")
    if time.size < 2:
        raise ValueError(f"{function}: need at least 2 time points, got {time.size}")
    if not np.all(np.isfinite(time)):
        raise ValueError(f"{function}: time contains NaN or infinity")
    if np.any(np.diff(time) <= 0):
        index = int(np.argmax(np.diff(time) <= 0))
        raise ValueError(f"{function}: time is not increasing at index {index + 1} "
                         f"({time[index]!r} then {time[index + 1]!r})")

    arrays = {}
    for name, values in signals.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise ValueError(f"{function}: {name} has shape {values.shape}, "
                             f"time has {time.shape}")
        if not np.all(np.isfinite(values)):
            index = int(np.argmin(np.isfinite(values)))
            raise ValueError(f"{function}: {name} is not finite at index {index}")
        arrays[name] = values
    return time, arrays


def checked_number(function, name, value):
    """Return value as a finite float."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{function}: {name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{function}: {name} must be finite, got {value!r}")
    return number


def read_wrdata(path, names):
    """Read vectors from an ngspice wrdata file.

    The file must be written with wr_singlescale and wr_vecnames set, so it
    holds one header line of names (time first) and one column per vector.
    Names are matched exactly as ngspice wrote them, for example v(opt) or
    v.xsup.vsupply#branch. Returns a dict of arrays keyed by 'time' and names.
    """
    if isinstance(names, str):
        raise ValueError("read_wrdata: names must be a list of vector names, not one string")
    names = list(names)
    for name in names:
        if not isinstance(name, str) or not name:
            raise ValueError(f"read_wrdata: bad vector name {name!r}")
    if not os.path.isfile(path):
        raise ValueError(f"read_wrdata: no such file: {path}")

    with open(path, encoding="ascii", errors="replace") as stream:
        lines = stream.read().splitlines()

    # header
    header_number = None
    for number, line in enumerate(lines):
        if line.strip():
            header_number = number
            break
    if header_number is None:
        raise ValueError(f"read_wrdata: {path} is empty")
    header = lines[header_number].split()
    if header[0] != "time":
        raise ValueError(f"read_wrdata: {path} has no header starting with 'time' "
                         f"(write it with wr_vecnames and wr_singlescale set)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise ValueError(f"read_wrdata: {path} repeats columns {repeated} "
                         f"(write it with wr_singlescale set)")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"read_wrdata: {path} has no vector {missing}; "
                         f"it holds {header[1:]}")

    # rows
    rows = []
    for number in range(header_number + 1, len(lines)):
        fields = lines[number].split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"read_wrdata: {path} line {number + 1} has {len(fields)} "
                             f"fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"read_wrdata: {path} line {number + 1} is not numeric: "
                             f"{lines[number].strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"read_wrdata: {path} line {number + 1} holds NaN or infinity")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"read_wrdata: {path} has {len(rows)} data rows, need at least 2")

    table = np.array(rows)
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise ValueError(f"read_wrdata: {path} time does not increase after "
                         f"t = {time[index]!r} (data row {index + 2})")

    result = {"time": time}
    for name in names:
        result[name] = table[:, header.index(name)].copy()
    return result
