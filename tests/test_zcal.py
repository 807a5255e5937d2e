"""The calibration bench's own algorithm against gilda_zcal, on a comparator made of numbers."""

import shutil

import pytest

from bench import zcal

CODE_VOLTS = 3.5e-3
TRIM_VOLTS = 2.3e-3


def comparator(pcal_balance, ncal_balance, offset, rprec="fitted"):
    """Decisions of an ideal replica and comparator: the node moves one code step a code."""

    def decide(zero, sel, swap, pcode, pcode_up, ncode, ncode_up, trim, trim_half):
        if zero:
            node = 0.0
        elif sel:
            node = -CODE_VOLTS * ((ncode + ncode_up) / 2 - ncal_balance)
        elif rprec == "open":
            node = 0.3
        else:
            node = CODE_VOLTS * ((pcode + pcode_up) / 2 - pcal_balance)
        difference = (-node if swap else node) + offset - (trim + trim_half / 2 - 32) * TRIM_VOLTS
        return int(difference > 0)

    return decide


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    return zcal.compiled(tmp_path_factory.mktemp("replay"))


CASES = [(25.3, 24.8, 0.004), (25.7, 26.2, -0.011), (13.1, 40.4, 0.0016), (31.5, 31.5, 0.0)]


@pytest.mark.parametrize("pcal_balance, ncal_balance, offset", CASES)
def test_codes_lie_within_three_quarters_of_a_code(pcal_balance, ncal_balance, offset):
    codes, failed, _, _, record = zcal.gilda_zcal(comparator(pcal_balance, ncal_balance, offset))
    assert not failed
    assert len(record) == 35
    assert abs(codes["pcal"] - pcal_balance) <= 0.75
    assert abs(codes["ncal"] - ncal_balance) <= 0.75


@pytest.mark.parametrize("pcal_balance, ncal_balance, offset", CASES)
def test_gilda_zcal_agrees_on_the_recorded_decisions(image, tmp_path, pcal_balance, ncal_balance, offset):
    codes, failed, _, _, record = zcal.gilda_zcal(comparator(pcal_balance, ncal_balance, offset))
    assert zcal.replayed({"image": image}, tmp_path, record, codes, failed) == 0


def test_an_open_precision_resistor_fails_after_one_retry(image, tmp_path):
    codes, failed, retried, _, record = zcal.gilda_zcal(comparator(25, 25, 0.0, rprec="open"))
    assert failed and retried == 1
    assert len(record) == 2 * (7 + 14)
    assert zcal.replayed({"image": image}, tmp_path, record, codes, failed) == 0


@pytest.mark.parametrize("offset", [0.4 * TRIM_VOLTS, 0.6 * TRIM_VOLTS, -0.4 * TRIM_VOLTS, -0.6 * TRIM_VOLTS])
def test_the_trim_ends_on_the_nearest_code(image, tmp_path, offset):
    codes, failed, _, _, record = zcal.gilda_zcal(comparator(25.3, 24.8, offset))
    assert codes["trim"] == 32 + round(offset / TRIM_VOLTS)
    assert [step[8] for step in record[:7]] == [0] * 6 + [1]
    assert zcal.replayed({"image": image}, tmp_path, record, codes, failed) == 0


def test_a_changed_decision_is_caught(image, tmp_path):
    codes, failed, _, _, record = zcal.gilda_zcal(comparator(25.3, 24.8, 0.004))
    changed = list(record)
    step = list(changed[9])
    step[-1] = 1 - step[-1]
    changed[9] = tuple(step)
    assert zcal.replayed({"image": image}, tmp_path, changed, codes, failed) > 0


def test_wrong_final_codes_are_caught(image, tmp_path):
    codes, failed, _, _, record = zcal.gilda_zcal(comparator(25.3, 24.8, 0.004))
    assert zcal.replayed({"image": image}, tmp_path, record, dict(codes, pcal=codes["pcal"] + 1), failed) > 0
