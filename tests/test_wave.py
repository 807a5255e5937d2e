from pathlib import Path

import numpy as np
import pytest

from meas.wave import read_wrdata

CASES = Path(__file__).parent / "cases"
LANE_NAMES = ["v(opt)", "v(vdd_die)", "v(vss_die)", "v.xsup.vsupply#branch"]


def test_lane_file_columns():
    data = read_wrdata(CASES / "wrdata_lane.txt", LANE_NAMES)
    assert set(data) == {"time", *LANE_NAMES}
    np.testing.assert_array_equal(data["time"], [0.0, 1e-12, 2.5e-12, 4.75e-12, 8e-12, 12e-12])
    np.testing.assert_array_equal(data["v(opt)"], [3.0, 3.5, 5.1, 6.8, 7.0, 7.0])
    np.testing.assert_array_equal(data["v(vdd_die)"], [0.7, 0.698, 0.695, 0.701, 0.703, 0.7])
    np.testing.assert_array_equal(data["v(vss_die)"], [0.0, 1e-3, 2e-3, -1e-3, 0.0, 5e-4])
    np.testing.assert_array_equal(data["v.xsup.vsupply#branch"],
                                  [-0.012, -0.0125, -0.0131, -0.0128, -0.0121, -0.012])


def test_lane_file_subset_in_other_order():
    data = read_wrdata(str(CASES / "wrdata_lane.txt"), ["v(vss_die)", "v(opt)"])
    assert set(data) == {"time", "v(vss_die)", "v(opt)"}
    assert data["v(opt)"][2] == 5.1
    assert data["v(vss_die)"][3] == -1e-3


def test_missing_file():
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(CASES / "wrdata_absent.txt", ["v(opt)"])


def test_missing_vector():
    with pytest.raises(ValueError, match="no vector"):
        read_wrdata(CASES / "wrdata_lane.txt", ["v(opt)", "v(vdd)"])


def test_name_must_match_exactly():
    with pytest.raises(ValueError, match="no vector"):
        read_wrdata(CASES / "wrdata_lane.txt", ["xsup.vsupply#branch"])


def test_single_string_of_names_is_rejected():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_lane.txt", "v(opt)")


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled_row.txt", "not numeric"),
    ("wrdata_short_row.txt", "fields"),
    ("wrdata_time_backwards.txt", "does not increase"),
    ("wrdata_one_row.txt", "at least 2"),
    ("wrdata_nan.txt", "NaN"),
    ("wrdata_no_names.txt", "header"),
    ("wrdata_no_singlescale.txt", "repeats"),
])
def test_bad_file_is_rejected(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, ["v(opt)"])


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(path, ["v(opt)"])
