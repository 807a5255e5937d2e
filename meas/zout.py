"""Output impedance of a driver side from a DC sweep of its load current."""

import math
import os

from meas.wave import checked_number

NOMINAL_OHM = 50.0


def output_impedance(first, second):
    """Return the DC output impedance in ohms between two (current, voltage) points.

    The current is the one the load draws out of the pad, so a pad that sags
    as it is loaded gives a positive impedance. The points may come in either
    order. A zero or negative result means the current's sign or the wiring
    of the deck is wrong, and it raises instead of passing.
    """
    points = []
    for label, point in (("first", first), ("second", second)):
        try:
            current, voltage = point
        except (TypeError, ValueError):
            raise ValueError(f"output_impedance: {label} point must be (current, voltage), "
                             f"got {point!r}") from None
        points.append((checked_number("output_impedance", f"{label} current", current),
                       checked_number("output_impedance", f"{label} voltage", voltage)))
    (current_1, voltage_1), (current_2, voltage_2) = points

    if current_1 == current_2:
        raise ValueError(f"output_impedance: both points are at the same current {current_1!r}")
    impedance = -(voltage_2 - voltage_1) / (current_2 - current_1)
    if not math.isfinite(impedance):
        raise ValueError(f"output_impedance: impedance is not finite ({impedance!r})")
    if impedance <= 0:
        raise ValueError(f"output_impedance: impedance is {impedance!r} ohm, not positive; "
                         f"the load current's sign or the deck's wiring is reversed")
    return impedance


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_sweep(path, names):
    """Read named columns of an ngspice wrdata file from a DC sweep.

    The file must be written with wr_singlescale and wr_vecnames set, so it
    holds one header line of names (the sweep's scale, such as i-sweep, first)
    and one row a point. Every row must be complete, numeric and finite.
    Returns a dict of lists keyed by the names.
    """
    if isinstance(names, str):
        raise ValueError("read_sweep: names must be a list of column names, not one string")
    names = list(names)
    if not names:
        raise ValueError("read_sweep: no column names given")
    for name in names:
        if not isinstance(name, str) or not name:
            raise ValueError(f"read_sweep: bad column name {name!r}")
    if not os.path.isfile(path):
        raise ValueError(f"read_sweep: no such file: {path}")

    with open(path, encoding="ascii", errors="replace") as stream:
        lines = stream.read().splitlines()

    # header
    header_number = next((number for number, line in enumerate(lines) if line.strip()), None)
    if header_number is None:
        raise ValueError(f"read_sweep: {path} is empty")
    header = lines[header_number].split()
    if all(is_number(field) for field in header):
        raise ValueError(f"read_sweep: {path} has no header of names "
                         f"(write it with wr_vecnames set)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise ValueError(f"read_sweep: {path} repeats columns {repeated} "
                         f"(write it with wr_singlescale set)")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"read_sweep: {path} has no column {missing}; it holds {header}")

    # rows
    columns = {name: [] for name in names}
    for number in range(header_number + 1, len(lines)):
        fields = lines[number].split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"read_sweep: {path} line {number + 1} has {len(fields)} "
                             f"fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"read_sweep: {path} line {number + 1} is not numeric: "
                             f"{lines[number].strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"read_sweep: {path} line {number + 1} holds NaN or infinity")
        for name in names:
            columns[name].append(row[header.index(name)])
    if not columns[names[0]]:
        raise ValueError(f"read_sweep: {path} has no data rows")
    return columns


def paired_sweep_impedances(path, current, voltages, inner_at, outer_at, points=2, tolerance=1e-9):
    """Return two sides' output impedances in ohms from one nested DC sweep of both loads.

    ngspice steps the inner side's load over points even steps from the first to the second current
    of inner_at, at each of as many steps of the outer side's over outer_at, so the file must hold
    points * points rows, the inner load's current (the column named current) changing fastest.
    voltages names the inner and the outer side's pad voltage. The inner side is read from the first
    and last row of the first block, and the outer side from the first row of the first and of the
    last block, where the inner load stays at its first current. Returns the impedances, inner
    side first.
    """
    if isinstance(voltages, str) or len(voltages) != 2:
        raise ValueError(f"paired_sweep_impedances: voltages must name two columns, got {voltages!r}")
    wanted = {}
    for label, given in (("inner", inner_at), ("outer", outer_at)):
        if isinstance(given, str):
            raise ValueError(f"paired_sweep_impedances: {label} currents must be two, got {given!r}")
        try:
            values = [checked_number("paired_sweep_impedances", f"{label} current", value) for value in given]
        except TypeError:
            raise ValueError(f"paired_sweep_impedances: {label} currents must be two, got {given!r}") from None
        if len(values) != 2:
            raise ValueError(f"paired_sweep_impedances: {label} currents must be two, got {given!r}")
        wanted[label] = values
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise ValueError(f"paired_sweep_impedances: points must be an integer of at least 2, got {points!r}")
    tolerance = checked_number("paired_sweep_impedances", "tolerance", tolerance)
    if tolerance < 0:
        raise ValueError(f"paired_sweep_impedances: tolerance must not be negative, got {tolerance!r}")
    if abs(wanted["inner"][1] - wanted["inner"][0]) <= 2 * tolerance:
        raise ValueError(f"paired_sweep_impedances: inner currents {wanted['inner']} are not apart by "
                         f"more than twice the tolerance {tolerance!r}")
    inner, outer = voltages
    if len({current, inner, outer}) != 3:
        raise ValueError(f"paired_sweep_impedances: columns {current!r}, {inner!r} and {outer!r} "
                         f"must differ")
    columns = read_sweep(path, [current, inner, outer])

    # inner load fastest
    rows = len(columns[current])
    if rows != points * points:
        raise ValueError(f"paired_sweep_impedances: {path} has {rows} rows, not the {points * points} of a "
                         f"{points} by {points} sweep")
    first, last = wanted["inner"]
    block = [first + (last - first) * step / (points - 1) for step in range(points)]
    for row, (value, target) in enumerate(zip(columns[current], block * points)):
        if abs(value - target) > tolerance:
            raise ValueError(f"paired_sweep_impedances: {path} row {row + 1} has {current} = {value!r}, "
                             f"not {target!r} (within {tolerance!r})")

    try:
        inner_ohm = output_impedance((columns[current][0], columns[inner][0]),
                                     (columns[current][points - 1], columns[inner][points - 1]))
        outer_ohm = output_impedance((wanted["outer"][0], columns[outer][0]),
                                     (wanted["outer"][1], columns[outer][points * (points - 1)]))
    except ValueError as error:
        raise ValueError(f"paired_sweep_impedances: {path}: {error}") from None
    return inner_ohm, outer_ohm


def error_pct(impedance, nominal=NOMINAL_OHM):
    """Return the impedance's error against nominal, in percent."""
    impedance = checked_number("error_pct", "impedance", impedance)
    nominal = checked_number("error_pct", "nominal", nominal)
    if impedance <= 0:
        raise ValueError(f"error_pct: impedance must be positive, got {impedance!r}")
    if nominal <= 0:
        raise ValueError(f"error_pct: nominal must be positive, got {nominal!r}")
    return 100.0 * (impedance / nominal - 1.0)


def worst_error_pct(impedances, nominal=NOMINAL_OHM):
    """Return the signed error in percent of the impedance furthest from nominal.

    impedances is a dict of impedances in ohms (its values are used) or a list of them.
    """
    if isinstance(impedances, dict):
        impedances = list(impedances.values())
    if isinstance(impedances, (str, bytes)) or not hasattr(impedances, "__iter__"):
        raise ValueError(f"worst_error_pct: expected impedances, got {impedances!r}")
    errors = [error_pct(value, nominal) for value in impedances]
    if not errors:
        raise ValueError("worst_error_pct: no impedances given")
    return max(errors, key=abs)


def best_codes(errors):
    """Return the codes whose error lies nearest zero, sorted, from a dict of code to error in percent.

    More than one code comes back only on an exact tie.
    """
    if not isinstance(errors, dict) or not errors:
        raise ValueError(f"best_codes: expected a dict of code to error, got {errors!r}")
    checked = {}
    for code, error in errors.items():
        if isinstance(code, bool) or not isinstance(code, int):
            raise ValueError(f"best_codes: code {code!r} is not an integer")
        checked[code] = abs(checked_number("best_codes", f"error at code {code}", error))
    smallest = min(checked.values())
    return sorted(code for code, error in checked.items() if error == smallest)
