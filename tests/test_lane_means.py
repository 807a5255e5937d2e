from pathlib import Path

import pytest

from bench.lane import pulse_shares, traffic_current

UI = 62.5e-12


def test_pulse_shares_short_delays_below_one_ui():
    # 32 pulses of each kind in 127 bits, each as long as the delay
    shares = pulse_shares({"rise": 40e-12, "rise_short": 40e-12, "fall": 40e-12, "fall_short": 40e-12})
    assert shares["rise"] == pytest.approx(32 / 127 * 40e-12 / UI, abs=2e-4)
    assert shares["fall"] == pytest.approx(shares["rise"], abs=2e-4)


def test_pulse_shares_after_one_ui_runs():
    # 16 of the 32 edges of each kind end a one-UI run
    shares = pulse_shares({"rise": 40e-12, "rise_short": 30e-12, "fall": 40e-12, "fall_short": 40e-12})
    assert shares["rise"] == pytest.approx((16 * 40e-12 + 16 * 30e-12) / (127 * UI), abs=2e-4)
    assert shares["fall"] == pytest.approx(32 / 127 * 40e-12 / UI, abs=2e-4)


def test_pulse_shares_with_a_delay_of_eight_bits():
    # a PRBS7 and its copy eight bits late hold (1, 0) in 32 of 127 bits
    shares = pulse_shares({"rise": 8 * UI, "rise_short": 8 * UI, "fall": 8 * UI, "fall_short": 8 * UI})
    assert shares["rise"] == pytest.approx(32 / 127, abs=2e-3)
    assert shares["fall"] == pytest.approx(32 / 127, abs=2e-3)


# traffic current from the fits

CASE = Path(__file__).parent / "cases/params_traffic.txt"
CODES = {"rise": 0, "fall": 0, "td": 0, "pcal": 25, "ncal": 25}


def expected_load(vdd=0.7):
    # pads swing 0.3 V about their means through 50 + 50 + 50 ohm, and each side takes level/vdd of it
    offset = (64 * 0.3 - 63 * 0.3) / 127
    high = (0.3 - offset) / 150 * 0.3 / vdd
    low = (0.3 + offset) / 150 * 0.3 / vdd
    return (64 * high + 63 * low) / 127


def test_traffic_current_known_answer():
    total, parts = traffic_current(CASE, CODES, 0.7)
    assert parts["static"] == pytest.approx(5e-3, rel=1e-12)
    assert parts["charge"] == pytest.approx((64 * 0.5e-12 + 63 * 0.3e-12) / 127 / UI, rel=1e-12)
    assert parts["load"] == pytest.approx(expected_load(), rel=1e-9)
    assert "serialiser" not in parts
    assert total == pytest.approx(sum(parts.values()), rel=1e-12)


def test_traffic_current_takes_the_serialiser(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(CASE.read_text() + "idd_serialiser 0.002\n")
    total, parts = traffic_current(params, CODES, 0.7)
    assert parts["serialiser"] == pytest.approx(2e-3, rel=1e-12)
    assert total == pytest.approx(traffic_current(CASE, CODES, 0.7)[0] + 2e-3, rel=1e-12)


def test_traffic_current_charge_doubles(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(CASE.read_text().replace("q_ui_trans 5e-13", "q_ui_trans 1e-12")
                      .replace("q_ui_notrans 3e-13", "q_ui_notrans 6e-13"))
    once = traffic_current(CASE, CODES, 0.7)[1]["charge"]
    assert traffic_current(params, CODES, 0.7)[1]["charge"] == pytest.approx(2 * once, rel=1e-12)


def test_traffic_current_needs_the_static_current(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(line + "\n" for line in CASE.read_text().splitlines() if not line.startswith("idd_all")))
    with pytest.raises(SystemExit, match="idd_all"):
        traffic_current(params, CODES, 0.7)
