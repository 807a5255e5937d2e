import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.flow import DRC_REPORT, ROUTE_LOG, parse_corner, route_violations  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def corner(name):
    return parse_corner("slow", (CASES / name).read_text())


def test_good_corner():
    figures = corner("corner_good.txt")
    assert figures["setup"] == pytest.approx(52.942)
    assert figures["hold"] == pytest.approx(40.990)
    assert figures["slacks"]["removal"] == pytest.approx(94.677)
    assert figures["fanout_violations"] == 0
    assert figures["instances"] == 7300


@pytest.mark.parametrize("name, message", [
    ("corner_no_removal.txt", "no removal check"),
    ("corner_unknown_check.txt", "unknown kind"),
    ("corner_garbled_count.txt", "cannot read"),
    ("corner_no_cap.txt", "cap_violations"),
    ("corner_unfinished.txt", "done"),
    ("corner_no_window.txt", "d_window_hold_ps"),
    ("corner_timer_differs.txt", "from the timer"),
])
def test_bad_corner_fails(name, message):
    with pytest.raises(SystemExit, match=message):
        corner(name)


def route_run(tmp_path, log, report):
    (tmp_path / ROUTE_LOG).parent.mkdir(parents=True)
    (tmp_path / DRC_REPORT).parent.mkdir(parents=True)
    if log is not None:
        (tmp_path / ROUTE_LOG).write_text(log)
    if report is not None:
        (tmp_path / DRC_REPORT).write_text(report)
    return tmp_path


def test_route_clean(tmp_path):
    log = "[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert route_violations(route_run(tmp_path, log, "")) == 0


def test_route_markers_counted(tmp_path):
    log = "[INFO DRT-0199]   Number of violations = 2.\n"
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: Cut spacing\n  srcs: net3\n"
    assert route_violations(route_run(tmp_path, log, report)) == 2


@pytest.mark.parametrize("log, report, message", [
    ("[INFO DRT-0199]   Number of violations = 1.\n", "", "its report 0"),
    ("detailed route stopped\n", "", "no violation count"),
    (None, "", "is missing"),
    ("[INFO DRT-0199]   Number of violations = 0.\n", None, "is missing"),
])
def test_route_unreadable_fails(tmp_path, log, report, message):
    with pytest.raises(SystemExit, match=message):
        route_violations(route_run(tmp_path, log, report))
