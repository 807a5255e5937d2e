import math
import re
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


def test_rendered_puts_the_supply_on_the_deck(lane):
    instances, ports = lane
    first, = fits.pick(instances, ports, "pair")
    assert fits.rendered(first) == "xfirst a b mid vdd vss pair cw={cw}"
    assert fits.rendered(first, "vtiming") == "xfirst a b mid vtiming vss pair cw={cw}"
    assert fits.rendered(first, "vclk", {"out": "probe"}) == "xfirst a b probe vclk vss pair cw={cw}"


def test_rendered_needs_a_supply_port(lane):
    instances, ports = lane
    first, = fits.pick(instances, dict(ports, pair=["in1", "in2", "out", "vcc", "vss"]), "pair")
    with pytest.raises(fits.FitFailed, match="no port vdd"):
        fits.rendered(first)


def test_lane_defaults_from_the_subckt_line():
    defaults = fits.lane_defaults((CASES / "fits_lane.sp").read_text())
    assert defaults == {"cw": "0.15f", "dummy": "1", "cdirect": "30p", "cdamped": "20p", "rdamp": "14"}


@pytest.mark.parametrize("case", ["fits_lane_garbled.sp", "fits_lane_bad_number.sp", "fits_cells.sp"])
def test_lane_defaults_garbled_or_missing(case):
    with pytest.raises(fits.FitFailed):
        fits.lane_defaults((CASES / case).read_text())


def test_stated_decap_in_farad_and_ohm():
    defaults = fits.lane_defaults((CASES / "fits_lane.sp").read_text())
    assert fits.stated_decap(defaults) == {"decap_cdirect": pytest.approx(30e-12),
                                           "decap_cdamped": pytest.approx(20e-12), "decap_rdamp": 14.0}
    del defaults["cdamped"]
    with pytest.raises(fits.FitFailed, match="cdamped"):
        fits.stated_decap(defaults)


def test_setup_defines_the_lane_defaults_but_cw(tmp_path):
    context = {"header": tmp_path / "header.spice", "netlist": [tmp_path / "cells.spice"],
               "levels": tmp_path / "levels.spice", "defaults": {"cw": "0.15f", "dummy": "1"}}
    assert fits.setup_lines(context).splitlines()[-1] == ".param dummy=1"


@pytest.mark.parametrize("text, value", [("30p", 30e-12), ("0.15f", 0.15e-15), ("14", 14.0), ("2meg", 2e6),
                                         ("1.5e-3", 1.5e-3), ("10kohm", 1e4)])
def test_spice_number(text, value):
    assert fits.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p30", "{cw}", "1..2"])
def test_spice_number_garbled(text):
    with pytest.raises(fits.FitFailed):
        fits.spice_number(text)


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


def test_timing_schedule_long_codes():
    changes, roles, code_changes, stop = fits.timing_schedule([2, 3], [])
    first, spacing = fits.TIMING_FIRST_EDGE, fits.timing_spacing
    second = first + 2 * spacing(2) + fits.timing_settle(2, 3)
    assert changes == [(first, 1), (first + spacing(2), 0), (second, 1), (second + spacing(3), 0)]
    assert roles == [("long_rise", 2), ("long_fall", 2), ("long_rise", 3), ("long_fall", 3)]
    assert code_changes == [(first + 2 * spacing(2), 3)]
    assert stop == pytest.approx(second + 2 * spacing(3) + fits.TIMING_TAIL)


def test_timing_schedule_one_ui_runs():
    changes, roles, code_changes, stop = fits.timing_schedule([0], [0, 8])
    assert [level for _, level in changes] == [1, 0] + [1, 0, 1, 0, 1] + [0, 1, 0, 1, 0]
    assert [role for role, _ in roles[2:7]] == [None, "short_fall", None, None, "short_rise"]
    assert [role for role, _ in roles[7:]] == [None, "short_rise", None, None, "short_fall"]
    assert [code for _, code in code_changes] == [0, 8]
    times = [when for when, _ in changes]
    ui = fits.UNIT_INTERVAL
    for first in (2, 7):
        gaps = np.diff(times[first:first + 5])
        assert gaps[0] == pytest.approx(ui) and gaps[3] == pytest.approx(ui)
        assert min(gaps[1], gaps[2]) >= 2 * ui - 1e-15
    assert times[6] < code_changes[1][0] < times[7]
    assert times[-1] + 2 * ui < stop


def test_short_edges_follow_one_ui_and_precede_long_runs():
    codes = list(fits.SHORT_TD_CODES)
    changes, roles, _, stop = fits.timing_schedule([], codes)
    times = [when for when, _ in changes] + [stop]
    ui = fits.UNIT_INTERVAL
    for index, (role, code) in enumerate(roles):
        if role:
            assert times[index] - times[index - 1] == pytest.approx(ui)
            assert times[index + 1] - times[index] >= fits.timing_spacing(code) - 1e-15
            assert changes[index][1] == (1 if role == "short_rise" else 0)


def test_timing_order_starts_at_zero_and_keeps_every_code():
    codes = {0, 1, 2, 4, 8, 15, 16, 31}
    order = fits.timing_order(codes)
    assert order[0] == 0 and sorted(order) == sorted(codes)
    settle = sum(fits.timing_settle(old, new) for old, new in zip(order, order[1:]))
    ascending = sorted(codes)
    assert settle <= sum(fits.timing_settle(old, new) for old, new in zip(ascending, ascending[1:]))
    with pytest.raises(fits.FitFailed):
        fits.timing_order({1, 2})


def test_interpolated_keeps_measured_and_reports_checks():
    measured = {0: 10.0, 4: 14.0, 8: 18.0, 6: 16.5}
    table, error = fits.interpolated(measured, (0, 4, 8), range(9))
    assert table[2] == pytest.approx(12.0) and table[6] == 16.5 and table[7] == pytest.approx(17.0)
    assert error == pytest.approx(0.5)
    with pytest.raises(fits.FitFailed, match="anchor"):
        fits.interpolated({0: 1.0, 8: 2.0}, (0, 4, 8), range(9))


def test_one_hot_sum():
    weights = [1.0, 2.1, 4.0, 8.3, 16.0]
    table = {code: 10.0 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(32)}
    assert fits.one_hot_error(table, [3, 15, 31]) == pytest.approx(0.0)
    table[31] += 1.5
    assert fits.one_hot_error(table, [3, 15, 31]) == pytest.approx(1.5)


def test_level_control_covers_every_name():
    driven, wake = fits.level_control([0, 5, 15], {"p": "padp", "n": "padn"})
    text = driven + "\n" + wake
    echoed = set(re.findall(r'echo "(\w+) = ', text))
    assert "idd_e2" in wake and "lev_p_s0_0" not in wake and "rout_p_s1" in wake and "rout_p_s1" not in driven
    assert "lev_p_s3_fall_15" in echoed and "lev_n_s0_0" in echoed and "rout_n_s2" in echoed
    assert "idd_e0" in echoed and "rout_p_e4" in echoed and "lev_p_s1_rise_0" not in echoed
    # codes 5 and 15 for the rise group in state 2 and the fall group in state 3, code 15 as a
    # check for the six steady state and group pairs, and code 0 once a state
    assert "lev_p_s2_rise_5" in echoed and "lev_p_s0_rise_15" in echoed and "lev_p_s0_rise_5" not in echoed
    assert text.count("\nop\n") + text.startswith("op\n") == 4 + 2 * 2 + 6 + 4
    assert text.count("ac lin 1 1 1") == 3 + 4
    assert "idd_e1" not in echoed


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


UNIT_TEXT = """* unit
.subckt unit in out pu0 pd0 vdd vss k=1
Nupdata0 upmid0 in vdd vdd pmos_rvt l=20n nfin={k*3} $ data
Nupen0 upleg0 pu0 upmid0 vdd pmos_rvt l=20n nfin={k*6} $ enable, gate not on in
+
Ndndata0 dnmid0 in vss vss nmos_rvt
+ l=20n nfin={k}
Rup0 upleg0 out 1k
.ends unit
"""


def test_unit_gate_fins_sums_the_data_devices(tmp_path):
    path = tmp_path / "unit.sp"
    path.write_text(UNIT_TEXT)
    assert fits.unit_gate_fins(path) == {"pmos_rvt": 3, "nmos_rvt": 1}


@pytest.mark.parametrize("old, new", [("pmos_rvt l=20n nfin={k*3}", "pmos_lvt l=20n nfin={k*3}"),
                                      ("nfin={k*3}", "nfin=3"), ("l=20n nfin={k}", "l=30n nfin={k}"),
                                      ("Ndndata0 dnmid0 in", "Ndndata0 dnmid0 pd0")])
def test_unit_gate_fins_refuses_what_the_gate_load_cannot_carry(tmp_path, old, new):
    path = tmp_path / "unit.sp"
    path.write_text(UNIT_TEXT.replace(old, new))
    with pytest.raises(fits.FitFailed):
        fits.unit_gate_fins(path)


DRV_TEXT = """.subckt drv gm gr0 pad vdd vss cw=0.15f
Xmain gm pad vdd vss unit k=32 cw={cw}
Xrise0 gr0 pad vdd vss unit k=1 cw={cw}
Xkeeper keep pad vdd vss keeper cw={cw}
.ends drv
"""


def test_drv_units_with_their_gate_ports(tmp_path):
    path = tmp_path / "drv.sp"
    path.write_text(DRV_TEXT)
    assert fits.drv_units(path) == [("gm", 32), ("gr0", 1)]
    path.write_text(DRV_TEXT.replace(" k=1 ", " "))
    with pytest.raises(fits.FitFailed):
        fits.drv_units(path)
    path.write_text(DRV_TEXT.replace("drv gm", "other gm"))
    with pytest.raises(fits.FitFailed):
        fits.drv_units(path)


def test_gate_loads_scale_with_k_on_each_sides_nets(tmp_path, monkeypatch):
    unit, drv = tmp_path / "unit.sp", tmp_path / "drv.sp"
    unit.write_text(UNIT_TEXT)
    drv.write_text(DRV_TEXT)
    monkeypatch.setattr(fits, "UNIT", unit)
    monkeypatch.setattr(fits, "DRV", drv)
    sides = [{"subckt": "drv", "nets": {"gm": "gpm", "gr0": "gpr0"}},
             {"subckt": "drv", "nets": {"gm": "gnm", "gr0": "gnr0"}}]
    lines = fits.gate_loads(sides).split("\n")
    assert lines == ["xloadp_gm gpm vdd vss predrv_gateload np=96 nn=32 cw={cw}",
                     "xloadp_gr0 gpr0 vdd vss predrv_gateload np=3 nn=1 cw={cw}",
                     "xloadn_gm gnm vdd vss predrv_gateload np=96 nn=32 cw={cw}",
                     "xloadn_gr0 gnr0 vdd vss predrv_gateload np=3 nn=1 cw={cw}"]


CMP_LOG = (CASES / "fits_cmp_tt.log").read_text()
CMP_WIDENED = (CASES / "fits_cmp_widened.log").read_text()


def test_comparator_offset_and_trim_step():
    # the committed model/params_tt.txt holds these two values
    values = fits.comparator_values(CMP_LOG)
    assert values["cmp_offset"] == pytest.approx(0.000683594)
    assert values["cmp_trim_lsb"] == pytest.approx((0.0662106 + 0.0696876) / 63)
    assert fits.comparator_widenings(CMP_LOG) == 0


def test_comparator_widened_windows():
    search = fits.comparator_search(CMP_WIDENED)
    assert {code: entry["widenings"] for code, entry in search.items()} == {"32": 0, "0": 2, "63": 2}
    assert search["63"]["window"] == pytest.approx((0.0792773, 0.109277))
    assert fits.comparator_widenings(CMP_WIDENED) == 4
    values = fits.comparator_values(CMP_WIDENED)
    assert values["cmp_trim_lsb"] == pytest.approx((0.0815625 + 0.0862891) / 63)


def test_comparator_widened_keeps_the_resolution():
    # the widened case ran with end windows of 30 mV and 8 steps: each threshold lies in its last window
    # and 0.12 mV or less from the plain run at the same corner with the 90 mV window
    search = fits.comparator_search(CMP_WIDENED)
    for code in ("0", "63"):
        low, high = search[code]["window"]
        assert high - low == pytest.approx(0.03, rel=1e-4)
    assert search["63"]["threshold"] == pytest.approx(0.0816404, abs=0.03 / 2 ** 8)
    assert search["0"]["threshold"] == pytest.approx(-0.0862502, abs=0.03 / 2 ** 8)


def test_comparator_not_bracketed_fails():
    log = (CASES / "fits_cmp_unbracketed.log").read_text()
    with pytest.raises(fits.FitFailed, match="code-63 threshold is not bracketed after 4 widenings"):
        fits.comparator_values(log)


@pytest.mark.parametrize("name", ["cmp_threshold_32", "cmp_threshold_0", "cmp_threshold_63", "cmp_widenings_0",
                                  "cmp_bracketed_63", "cmp_window_low_32", "cmp_window_high_0"])
def test_comparator_missing_figure_fails(name):
    log = "\n".join(line for line in CMP_LOG.split("\n") if not line.startswith(name + " "))
    with pytest.raises(fits.FitFailed, match=name):
        fits.comparator_values(log)


@pytest.mark.parametrize("old, new, message", [
    ("cmp_widenings_0 = 0", "cmp_widenings_0 = 5", "5 widenings"),
    ("cmp_widenings_0 = 0", "cmp_widenings_0 = 1.5", "1.5 widenings"),
    ("cmp_bracketed_32 = 1", "cmp_bracketed_32 = 0.5", "bracketed = 0.5"),
    ("cmp_threshold_63 = 0.0662106", "cmp_threshold_63 = 0.1301", "outside its last window"),
    ("cmp_threshold_63 = 0.0662106", "cmp_threshold_63 = nan", "cmp_threshold_63 = nan"),
    ("cmp_window_low_63 = 0.0393164", "cmp_window_low_63 = -0.02", "not above it")])
def test_comparator_bad_search_fails(old, new, message):
    log = CMP_LOG.replace(old, new)
    if "not above" in message:
        log = log.replace("cmp_threshold_63 = 0.0662106", "cmp_threshold_63 = -0.01")
    assert log != CMP_LOG
    with pytest.raises(fits.FitFailed, match=message):
        fits.comparator_values(log)


def test_comparator_deck_has_every_value(tmp_path):
    text = fits.filled("cmp.sp", {"setup": "", "centre_low": -0.01, "centre_high": 0.01, "centre_steps": 9,
                                  "end_near": 0.04, "end_far": 0.13, "end_steps": 8, "widenings": 4})
    assert "if $widenings ge 4" in text
    assert text.count("tran 2p 0.9n 0 2p") == 3
