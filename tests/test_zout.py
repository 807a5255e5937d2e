import math
from pathlib import Path

import numpy as np
import pytest

from meas.zout import best_codes, error_pct, output_impedance, paired_sweep_impedances, read_sweep, worst_error_pct

CASES = Path(__file__).parent / "cases"


def line_points(impedance, currents, open_voltage=0.35):
    return [(current, open_voltage - impedance * current) for current in currents]


# known answers

def test_50_ohm_line():
    first, second = line_points(50.0, [-2e-3, 2e-3])
    assert output_impedance(first, second) == pytest.approx(50.0, rel=1e-12)


def test_47p3_ohm_from_typed_numbers():
    assert output_impedance((-2e-3, 0.1946), (2e-3, 0.0054)) == pytest.approx(47.3, rel=1e-12)


# factor of 2

@pytest.mark.parametrize("impedance", [25.0, 47.3, 50.0, 61.7])
def test_double_voltage_step_doubles_impedance(impedance):
    first, second = line_points(impedance, [-2e-3, 2e-3])
    doubled = (second[0], first[1] + 2 * (second[1] - first[1]))
    assert output_impedance(first, doubled) == pytest.approx(2 * output_impedance(first, second),
                                                             rel=1e-12)


# swapped sign

def test_reversed_current_raises():
    (current_1, voltage_1), (current_2, voltage_2) = line_points(50.0, [-2e-3, 2e-3])
    with pytest.raises(ValueError, match="not positive"):
        output_impedance((current_2, voltage_1), (current_1, voltage_2))


def test_rising_pad_raises():
    with pytest.raises(ValueError, match="not positive"):
        output_impedance((-2e-3, 0.6), (2e-3, 0.8))


def test_flat_pad_raises():
    with pytest.raises(ValueError, match="not positive"):
        output_impedance((-2e-3, 0.7), (2e-3, 0.7))


# order and distinct values

@pytest.mark.parametrize("impedance", [40.0, 47.3, 50.0, 60.0])
def test_either_order_gives_same_impedance(impedance):
    first, second = line_points(impedance, [-2e-3, 2e-3])
    forward = output_impedance(first, second)
    backward = output_impedance(second, first)
    assert forward == backward
    assert forward == pytest.approx(impedance, rel=1e-12)


def test_two_impedances_kept_apart():
    low = line_points(40.0, [-2e-3, 2e-3])
    high = line_points(60.0, [-2e-3, 2e-3], open_voltage=0.5)
    assert output_impedance(*low) == pytest.approx(40.0, rel=1e-12)
    assert output_impedance(*high) == pytest.approx(60.0, rel=1e-12)
    assert output_impedance(high[1], high[0]) == pytest.approx(60.0, rel=1e-12)
    assert output_impedance(low[1], low[0]) == pytest.approx(40.0, rel=1e-12)


# bad points

@pytest.mark.parametrize("first, second, message", [
    ((2e-3, 0.6), (2e-3, 0.5), "same current"),
    ((-2e-3, math.nan), (2e-3, 0.6), "finite"),
    ((-2e-3, 0.8), (math.inf, 0.6), "finite"),
    ((-2e-3, 0.8), ("2m", 0.6), "number"),
    ((-2e-3, 0.8), (2e-3,), r"\(current, voltage\)"),
    ((-2e-3, 0.8), None, r"\(current, voltage\)"),
    ((-1e-320, 0.8), (1e-320, 0.6), "not finite"),
])
def test_bad_points_raise(first, second, message):
    with pytest.raises(ValueError, match=message):
        output_impedance(first, second)


# bad files

def test_missing_file():
    with pytest.raises(ValueError, match="no such file"):
        read_sweep(CASES / "zout_absent.txt", ["i-sweep", "v(pad)"])


@pytest.mark.parametrize("current, voltage", [
    ("i-sweep", "v(pad_n)"),
    ("i-sweep", "pad"),
    ("v-sweep", "v(pad)"),
])
def test_missing_column(current, voltage):
    with pytest.raises(ValueError, match="no column"):
        read_sweep(CASES / "zout_high_50ohm.txt", [current, voltage])


@pytest.mark.parametrize("name, message", [
    ("zout_garbled_row.txt", "not numeric"),
    ("zout_short_row.txt", "fields"),
    ("zout_nan.txt", "NaN"),
    ("zout_no_names.txt", "no header"),
    ("zout_no_singlescale.txt", "repeats"),
    ("zout_appended.txt", "not numeric"),
])
def test_bad_file_raises(name, message):
    with pytest.raises(ValueError, match=message):
        read_sweep(CASES / name, ["i-sweep", "v(pad)"])


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="empty"):
        read_sweep(path, ["i-sweep", "v(pad)"])


def test_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" i-sweep         v(pad)         \n")
    with pytest.raises(ValueError, match="no data rows"):
        read_sweep(path, ["i-sweep", "v(pad)"])


def test_read_sweep_columns():
    columns = read_sweep(CASES / "zout_high_50ohm.txt", ["v(pad)", "i-sweep"])
    assert set(columns) == {"v(pad)", "i-sweep"}
    assert columns["i-sweep"][2] == -2e-3
    assert columns["v(pad)"][2] == 0.8


def test_read_sweep_rejects_one_string():
    with pytest.raises(ValueError, match="not one string"):
        read_sweep(CASES / "zout_high_50ohm.txt", "v(pad)")


# error in percent

@pytest.mark.parametrize("impedance, expected", [
    (50.0, 0.0),
    (56.0, 12.0),
    (44.0, -12.0),
    (47.3, -5.4),
    (64.7, 29.4),
])
def test_error_pct(impedance, expected):
    assert error_pct(impedance) == pytest.approx(expected, abs=1e-9)


def test_error_pct_other_nominal():
    assert error_pct(55.0, nominal=55.0) == 0.0
    assert error_pct(50.0, nominal=40.0) == pytest.approx(25.0, abs=1e-12)


@pytest.mark.parametrize("impedance, nominal, message", [
    (0.0, 50.0, "impedance must be positive"),
    (-50.0, 50.0, "impedance must be positive"),
    (math.nan, 50.0, "finite"),
    (50.0, 0.0, "nominal must be positive"),
    (50.0, math.inf, "finite"),
])
def test_error_pct_bad_input_raises(impedance, nominal, message):
    with pytest.raises(ValueError, match=message):
        error_pct(impedance, nominal)


# worst error of a set

def test_worst_error_known_answer():
    assert worst_error_pct({"p_high": 51.0, "p_low": 49.0, "n_high": 50.5, "n_low": 48.2}) == \
        pytest.approx(-3.6, rel=1e-12)


def test_worst_error_doubled_deviation():
    assert worst_error_pct([50.0, 51.0]) == pytest.approx(2.0, rel=1e-12)
    assert worst_error_pct([50.0, 52.0]) == pytest.approx(4.0, rel=1e-12)


def test_worst_error_keeps_sign():
    assert worst_error_pct([48.0, 50.5]) == pytest.approx(-4.0, rel=1e-12)
    assert worst_error_pct([52.0, 49.5]) == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("values", [[47.0, 51.0], [51.0, 47.0]])
def test_worst_error_either_order(values):
    assert worst_error_pct(values) == pytest.approx(-6.0, rel=1e-12)


@pytest.mark.parametrize("values, message", [
    ([], "no impedances"),
    ({}, "no impedances"),
    ("50", "expected impedances"),
    (50.0, "expected impedances"),
    ([50.0, None], "must be a number"),
    ([50.0, "fifty"], "must be a number"),
    ([50.0, float("nan")], "must be finite"),
    ([50.0, -50.0], "must be positive"),
])
def test_worst_error_bad_input_raises(values, message):
    with pytest.raises(ValueError, match=message):
        worst_error_pct(values)


# best code of a set

def test_best_code_known_answer():
    assert best_codes({39: 1.9, 40: -0.4, 41: -2.1}) == [40]


def test_best_code_follows_doubled_error():
    assert best_codes({40: 0.6, 41: -1.0}) == [40]
    assert best_codes({40: 1.2, 41: -1.0}) == [41]


def test_best_code_judges_magnitude_not_sign():
    assert best_codes({25: -0.5, 26: 0.9}) == [25]
    assert best_codes({25: 0.5, 26: -0.9}) == [25]


@pytest.mark.parametrize("errors", [{14: 0.3, 15: 1.7}, {15: 1.7, 14: 0.3}])
def test_best_code_either_order(errors):
    assert best_codes(errors) == [14]


def test_best_code_tie_gives_both():
    assert best_codes({26: 1.0, 25: -1.0, 27: 3.0}) == [25, 26]


@pytest.mark.parametrize("errors, message", [
    ({}, "expected a dict"),
    ([(25, 1.0)], "expected a dict"),
    (None, "expected a dict"),
    ({25.0: 1.0}, "not an integer"),
    ({"25": 1.0}, "not an integer"),
    ({True: 1.0}, "not an integer"),
    ({25: None}, "must be a number"),
    ({25: "low"}, "must be a number"),
    ({25: float("inf")}, "must be finite"),
])
def test_best_code_bad_input_raises(errors, message):
    with pytest.raises(ValueError, match=message):
        best_codes(errors)


# both sides from one nested sweep

PAIR = ("v(padp)", "v(padn)")


def test_pair_of_50_and_40_ohm():
    inner, outer = paired_sweep_impedances(CASES / "zout_pair_50_40ohm.txt", "i-sweep", PAIR,
                                           (-3e-3, 1e-3), (1e-3, 5e-3))
    assert inner == pytest.approx(50.0, rel=1e-9)
    assert outer == pytest.approx(40.0, rel=1e-9)


def test_pair_swept_down_gives_same_impedances():
    up = paired_sweep_impedances(CASES / "zout_pair_50_40ohm.txt", "i-sweep", PAIR, (-3e-3, 1e-3), (1e-3, 5e-3))
    down = paired_sweep_impedances(CASES / "zout_pair_50_40ohm_down.txt", "i-sweep", PAIR,
                                   (1e-3, -3e-3), (5e-3, 1e-3))
    assert up == pytest.approx(down, rel=1e-12)


def test_pair_columns_swapped_raises():
    # padn stays put while the inner load moves, so it reads as flat
    with pytest.raises(ValueError, match="not positive"):
        paired_sweep_impedances(CASES / "zout_pair_50_40ohm.txt", "i-sweep", PAIR[::-1], (-3e-3, 1e-3), (1e-3, 5e-3))


def test_pair_outer_currents_reversed_raises():
    with pytest.raises(ValueError, match="not positive"):
        paired_sweep_impedances(CASES / "zout_pair_50_40ohm.txt", "i-sweep", PAIR, (-3e-3, 1e-3), (5e-3, 1e-3))


def test_pair_doubled_outer_step_doubles_impedance():
    _, outer = paired_sweep_impedances(CASES / "zout_pair_50_40ohm.txt", "i-sweep", PAIR,
                                       (-3e-3, 1e-3), (1e-3, 3e-3))
    assert outer == pytest.approx(80.0, rel=1e-9)


def test_pair_from_a_3_by_3_sweep():
    inner, outer = paired_sweep_impedances(CASES / "zout_pair_3by3.txt", "i-sweep", PAIR,
                                           (-3e-3, 1e-3), (1e-3, 5e-3), points=3)
    assert inner == pytest.approx(50.0, rel=1e-9)
    assert outer == pytest.approx(40.0, rel=1e-9)


@pytest.mark.parametrize("name, points, message", [
    ("zout_pair_3by3.txt", 2, "9 rows, not the 4"),
    ("zout_pair_50_40ohm.txt", 3, "4 rows, not the 9"),
])
def test_wrong_grid_raises(name, points, message):
    with pytest.raises(ValueError, match=message):
        paired_sweep_impedances(CASES / name, "i-sweep", PAIR, (-3e-3, 1e-3), (1e-3, 5e-3), points=points)


def test_pair_grid_needs_two_points():
    for points in (1, 2.0, True):
        with pytest.raises(ValueError, match="points"):
            paired_sweep_impedances(CASES / "zout_pair_3by3.txt", "i-sweep", PAIR, (-3e-3, 1e-3), (1e-3, 5e-3),
                                    points=points)


@pytest.mark.parametrize("name, message", [
    ("zout_pair_outer_fastest.txt", "row 1 has"),
    ("zout_high_50ohm.txt", "no column"),
    ("zout_garbled_row.txt", "no column|not numeric"),
])
def test_bad_pair_file_raises(name, message):
    with pytest.raises(ValueError, match=message):
        paired_sweep_impedances(CASES / name, "i-sweep", PAIR, (-3e-3, 1e-3), (1e-3, 5e-3))


@pytest.mark.parametrize("inner_at, outer_at, voltages, message", [
    ((-3e-3,), (1e-3, 5e-3), PAIR, "two"),
    ((-3e-3, 1e-3), "1m 5m", PAIR, "two"),
    ((-3e-3, -3e-3), (1e-3, 5e-3), PAIR, "not apart"),
    ((-3e-3, 1e-3), (1e-3, 5e-3), "v(padp)", "two columns"),
    ((-3e-3, 1e-3), (1e-3, 5e-3), ("v(padp)", "v(padp)"), "must differ"),
    ((-3e-3, 1e-3), (1e-3, 1e-3), PAIR, "same current"),
])
def test_bad_pair_arguments_raise(inner_at, outer_at, voltages, message):
    with pytest.raises(ValueError, match=message):
        paired_sweep_impedances(CASES / "zout_pair_50_40ohm.txt", "i-sweep", voltages, inner_at, outer_at)
