import math
from pathlib import Path

import numpy as np
import pytest

from bench import fits

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def lane():
    instances = fits.lane_instances((CASES / "fits_lane.sp").read_text())
    ports = fits.subckt_ports([CASES / "fits_cells.sp"])
    return instances, ports


def test_ports_with_continuation():
    ports = fits.subckt_ports([CASES / "fits_cells.sp"])
    assert ports == {"pair": ["in1", "in2", "out", "vdd", "vss"], "single": ["in", "out", "vdd", "vss"]}


def test_instances_of_the_lane_only(lane):
    instances, _ = lane
    assert [instance["name"] for instance in instances] == ["xfirst", "xsecond", "xthird"]
    assert instances[1]["nodes"] == ["mid", "out", "vdd", "vss"]
    assert instances[1]["params"] == ["cw={cw}"]


def test_pick_maps_ports_to_nets(lane):
    instances, ports = lane
    first, = fits.pick(instances, ports, "pair")
    assert first["nets"] == {"in1": "a", "in2": "b", "out": "mid", "vdd": "vdd", "vss": "vss"}
    assert len(fits.pick(instances, ports, "single", 2)) == 2


def test_pick_counts_and_unknown_cells(lane):
    instances, ports = lane
    with pytest.raises(fits.FitFailed, match="expect 1"):
        fits.pick(instances, ports, "single")
    with pytest.raises(fits.FitFailed, match="no netlist defines"):
        fits.pick(instances, {}, "pair")


def test_pick_port_count_mismatch(lane):
    instances, ports = lane
    ports = dict(ports, pair=["in1", "out", "vdd", "vss"])
    with pytest.raises(fits.FitFailed, match="has 5 nodes"):
        fits.pick(instances, ports, "pair")


def test_rendered_renames_by_port(lane):
    instances, ports = lane
    first, = fits.pick(instances, ports, "pair")
    assert fits.rendered(first, {"vdd": "vtiming"}) == "xfirst a b mid vtiming vss pair cw={cw}"


def test_echoed_values():
    log = "noise\ng_pu_0 = 0.000159584\nlev_p_s0_rise_3 = -1.5e-06\n"
    assert fits.echoed(log, ["g_pu_0", "lev_p_s0_rise_3"], "test") == {"g_pu_0": 0.000159584,
                                                                        "lev_p_s0_rise_3": -1.5e-06}


@pytest.mark.parametrize("log", ["other = 1\n", "g_pu_0 = \n", "g_pu_0 = nan\n", "g_pu_0 = 1e400\n"])
def test_echoed_missing_or_bad(log):
    with pytest.raises(fits.FitFailed):
        fits.echoed(log, ["g_pu_0"], "test")


def test_crossings_interpolate_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    times, directions = fits.crossings(time, signal, 0.25)
    np.testing.assert_allclose(times, [0.25, 2.75])
    assert list(directions) == [1, -1]


def test_transition_time():
    time = np.linspace(0, 10e-12, 11)
    signal = np.clip((time - 2e-12) / 5e-12, 0, 1)
    assert math.isclose(fits.transition_time(time, signal, 4.5e-12, 1.0, True), 3e-12, rel_tol=1e-9)


def test_gate_edges_counts():
    time = np.linspace(0, 1, 101)
    signal = np.where((time > 0.2) & (time < 0.4), 1.0, 0.0)
    times, directions = fits.gate_edges(time, signal, 1.0, 2, (0, 1), "g")
    assert list(directions) == [1, -1]
    with pytest.raises(fits.FitFailed, match="crosses mid-supply 2 times"):
        fits.gate_edges(time, signal, 1.0, 4, (0, 1), "g")


def test_pwl_text_centres_each_edge():
    text = fits.pwl_text(1, [(100e-12, 1), (200e-12, 0)], 0.7)
    assert text == "0.0000e+00 0.7 1.9500e-10 0.7 2.0500e-10 0"


def test_timing_schedule_spacing():
    rising, falling, changes, stop = fits.timing_schedule([2, 3])
    first = fits.TIMING_FIRST_EDGE
    assert rising == [first, first + 2 * fits.timing_spacing(2) + fits.timing_settle(2, 3)]
    assert falling == [first + fits.timing_spacing(2), rising[1] + fits.timing_spacing(3)]
    assert changes == [(first + 2 * fits.timing_spacing(2), 3)]
    assert stop == rising[1] + 2 * fits.timing_spacing(3) + fits.TIMING_TAIL


def test_short_schedule_has_one_ui_runs():
    changes, code_changes, stop = fits.short_schedule([0, 8])
    assert [level for _, level in changes] == [1, 0, 1, 0, 1, 0] * 2
    times = [when for when, _ in changes]
    ui = fits.UNIT_INTERVAL
    for first in (0, 6):
        gaps = np.diff(times[first:first + 6])
        assert gaps[0] == pytest.approx(ui) and gaps[3] == pytest.approx(ui)
        assert min(gaps[1], gaps[2], gaps[4]) > 1.5 * ui
    assert len(code_changes) == 1 and times[5] < code_changes[0][0] < times[6]
    assert stop > times[-1]


def test_gray_order_moves_one_bit():
    codes = fits.GRAY_TD_CODES
    assert sorted(codes) == list(range(32))
    assert all(bin(old ^ new).count("1") == 1 for old, new in zip(codes, codes[1:]))


def test_nearest_code_is_nearest_50_ohm():
    conductances = [1 / (62 * ohm) for ohm in (80.0, 60.0, 51.0, 48.0, 40.0)]
    assert fits.nearest_code(conductances) == 2


def test_filled_needs_every_value(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("* title\nR1 @a@ @b@ 1k\n")
    monkeypatch.setattr(fits, "TEMPLATES", tmp_path)
    assert fits.filled("deck.sp", {"a": "x", "b": "y"}) == "* title\nR1 x y 1k\n"
    with pytest.raises(fits.FitFailed, match="no value for b"):
        fits.filled("deck.sp", {"a": "x"})


def test_written_names_its_generator():
    text = fits.written({"name": "ss"}, {"vdd": 0.665, "fit_pcal": 40, "g_pu_0": 1.234567891e-4}, ["a note"])
    assert text.splitlines() == ["# generated by bench/fits.py at ss; do not edit by hand", "# a note",
                                 "vdd 0.665", "fit_pcal 40", "g_pu_0 0.000123457"]
