import pytest

from bench.lane import pulse_shares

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
