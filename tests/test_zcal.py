"""The calibration bench's own algorithm against gilda_zcal, on a comparator made of numbers."""

import shutil
from pathlib import Path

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


# offset search

class StubSession:
    """Records commands, answers the node and vref levels, and writes a sweep file on wrdata."""

    def __init__(self, apart=0.0, pads=None, last=None):
        self.apart = apart
        self.pads = pads or {}
        self.last = last or {}
        self.values = {}
        self.lines = []

    def alter(self, name, text):
        self.values[name] = text

    def command(self, line):
        self.lines.append(line)
        words = line.split()
        if words[0] == "dc":
            self.sweep = [float(word) for word in words[2:5]], [float(word) for word in words[6:9]]
        if words[0] == "wrdata":
            (p_start, _, p_step), (n_start, _, n_step) = self.sweep
            rows = [" i-sweep v(padp) v(padn)"]
            for n_current in (n_start, n_start + n_step, n_start + 2 * n_step):
                for p_current in (p_start, p_start + p_step, p_start + 2 * p_step):
                    rows.append(f"{p_current:.9e} {0.35 - self.pads['p'] * p_current:.9e} "
                                f"{0.35 - self.pads['n'] * n_current:.9e}")
            Path(words[1]).write_text("\n".join(rows) + "\n")
        return []

    def value(self, expression):
        if expression in ("v(node)", "v(vref)"):
            return 0.35 + (self.apart if expression == "v(node)" else 0.0)
        return self.last[expression.split("[")[0]]


RESOLUTION = zcal.OFFSET_RANGE / 2 ** zcal.OFFSET_STEPS


def searcher(threshold, apart=0.0):
    circuits = zcal.Circuits.__new__(zcal.Circuits)
    circuits.vdd = 0.7
    circuits.comparator = StubSession(apart)
    circuits.select = lambda *args: None
    asked = []

    def compare(swap, trim, shift=0.0, trim_half=0):
        asked.append(shift)
        return int(shift < threshold)

    circuits.compare = compare
    return circuits, asked


@pytest.mark.parametrize("apart, offset", [(0.0, 1.1e-3), (2e-3, -1.45e-3), (-3e-3, 2.7e-3), (1e-3, -0.2e-3)])
def test_offset_search_takes_six_decisions_inside_its_range(apart, offset):
    circuits, asked = searcher(apart + offset, apart)
    assert circuits.offset_left(40, 1, 0, 30, 30) == pytest.approx(offset, abs=RESOLUTION)
    assert len(asked) == zcal.OFFSET_STEPS


@pytest.mark.parametrize("offset", [3.99e-3, -3.99e-3])
def test_offset_search_checks_the_bound_it_ends_on(offset):
    circuits, asked = searcher(1e-3 + offset, 1e-3)
    assert circuits.offset_left(40, 1, 0, 30, 30) == pytest.approx(offset, abs=RESOLUTION)
    assert len(asked) == zcal.OFFSET_STEPS + 1
    assert asked[-1] == pytest.approx(1e-3 + (zcal.OFFSET_RANGE if offset > 0 else -zcal.OFFSET_RANGE))


@pytest.mark.parametrize("offset", [4.5e-3, -4.5e-3, 0.05])
def test_offset_outside_the_range_fails(offset):
    circuits, _ = searcher(offset)
    with pytest.raises(zcal.BenchFailed, match="outside"):
        circuits.offset_left(40, 1, 0, 30, 30)


# a decision's early stop

@pytest.mark.parametrize("oa, ob, out", [(0.01, 0.69, 0.69), (0.69, 0.01, 0.0)])
def test_a_settled_decision_passes(oa, ob, out):
    circuits = zcal.Circuits.__new__(zcal.Circuits)
    circuits.vdd = 0.7
    circuits.comparator = StubSession(last={"v(xcmp.oa)": oa, "v(xcmp.ob)": ob})
    circuits.settled(out)


@pytest.mark.parametrize("oa, ob, out", [(0.01, 0.69, 0.01), (0.69, 0.01, 0.69), (0.2, 0.69, 0.69),
                                         (0.01, 0.5, 0.69), (0.01, 0.69, 0.35), (0.69, 0.69, 0.69)])
def test_an_unsettled_early_end_fails(oa, ob, out):
    circuits = zcal.Circuits.__new__(zcal.Circuits)
    circuits.vdd = 0.7
    circuits.comparator = StubSession(last={"v(xcmp.oa)": oa, "v(xcmp.ob)": ob})
    with pytest.raises(zcal.BenchFailed, match="unsettled"):
        circuits.settled(out)


def test_an_unchanged_source_is_not_altered_again():
    session = zcal.Session.__new__(zcal.Session)
    session.values = {}
    sent = []
    session.command = sent.append
    for text in ("0.7", "0.7", "0", "0.7"):
        session.alter("vsel", text)
    assert sent == ["alter vsel 0.7", "alter vsel 0", "alter vsel 0.7"]


# both sides from one sweep

def sides(tmp_path):
    found = zcal.Sides.__new__(zcal.Sides)
    found.vdd = 0.7
    found.folder = tmp_path
    return found


@pytest.mark.parametrize("middles", [{"p": 3.5e-3, "n": 3.5e-3}, {"p": 2.4e-3, "n": -2.4e-3},
                                     {"p": -3.5e-3, "n": 2.4e-3}])
def test_both_sides_from_one_sweep(tmp_path, middles):
    session = StubSession(pads={"p": 50.0, "n": 42.0})
    found = sides(tmp_path).slopes(session, middles, "pair")
    assert found["p"] == pytest.approx(50.0, rel=1e-6)
    assert found["n"] == pytest.approx(42.0, rel=1e-6)
    (p_start, _, p_step), (n_start, _, n_step) = session.sweep
    assert p_start == pytest.approx(middles["p"] - zcal.SWEEP_HALF)
    assert n_start == pytest.approx(middles["n"] - zcal.SWEEP_HALF)
    assert p_step == n_step == pytest.approx(zcal.SWEEP_HALF)
    assert [line.split()[0] for line in session.lines] == ["dc", "wrdata"]


@pytest.mark.parametrize("states, expected", [
    (("high", "high"), {"vgpm": 0.0, "vgnm": 0.0}), (("low", "low"), {"vgpm": 0.7, "vgnm": 0.7}),
    (("high", "low"), {"vgpm": 0.0, "vgnm": 0.7}), (("low", "high"), {"vgpm": 0.7, "vgnm": 0.0})])
def test_each_side_holds_its_own_state_on_the_unit_gates(tmp_path, states, expected):
    session = StubSession()
    sides(tmp_path).hold(session, False, *states)
    assert {line.split()[1]: float(line.split()[2]) for line in session.lines} == expected


def test_behind_the_predriver_side_n_follows_the_complement(tmp_path):
    session = StubSession()
    sides(tmp_path).hold(session, True, "low", "high")
    assert {line.split()[1]: float(line.split()[2]) for line in session.lines} == \
        {"vm": 0.0, "vmb": 0.7, "vmd": 0.0, "vmdb": 0.7}
    with pytest.raises(zcal.BenchFailed, match="same state"):
        sides(tmp_path).hold(session, True, "high", "high")


def test_not_converged_tells_a_stop_from_a_failure():
    stopped = [" Reference value :  6.72500e-10",
               "1 : condition met: stop  when v(xcmp.oa) < 0.0665 when v(xcmp.ob) > 0.5985 when v(out) > 0.5985",
               "doAnalyses: Too many iterations without convergence", "", "tran simulation interrupted"]
    failed = [" Reference value :  0.00000e+00", "doAnalyses: Too many iterations without convergence", "",
              "tran simulation interrupted"]
    assert not zcal.not_converged(stopped)
    assert zcal.not_converged(failed)
    assert not zcal.not_converged([" Reference value :  1.10000e-09"])


# best codes under each judgement, recounted from a samples.csv of four typed samples
BEST_CODES = Path(__file__).parent / "cases" / "zcal_best_codes.csv"
EXPECTED_COUNTS = {
    "best_lane_states_samples": 1, "best_all_units_samples": 2, "best_worst_of_both_samples": 3,
    "pcal_above_best_lane_states": 0, "pcal_below_best_lane_states": 2,
    "ncal_above_best_lane_states": 0, "ncal_below_best_lane_states": 3,
    "pcal_above_best_all_units": 1, "pcal_below_best_all_units": 0,
    "ncal_above_best_all_units": 1, "ncal_below_best_all_units": 0,
    "pcal_above_best_worst_of_both": 0, "pcal_below_best_worst_of_both": 1,
    "ncal_above_best_worst_of_both": 0, "ncal_below_best_worst_of_both": 1,
}


def rewritten(tmp_path, change):
    lines = BEST_CODES.read_text().splitlines()
    path = tmp_path / "samples.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_three_counts_from_the_sweeps():
    counts, samples = zcal.recount(BEST_CODES)
    assert samples == 4
    assert counts == EXPECTED_COUNTS


def test_counts_do_not_depend_on_the_sample_order(tmp_path):
    counts, _ = zcal.recount(rewritten(tmp_path, lambda lines: lines[:1] + lines[:0:-1]))
    assert counts == EXPECTED_COUNTS


def test_swapped_figures_swap_the_lane_and_all_units_counts(tmp_path):
    def swap(lines):
        header = lines[0].split(",")
        order = [0, 1, 2, 4, 3, 6, 5]
        return [",".join(header)] + [",".join(line.split(",")[at] for at in order) for line in lines[1:]]

    counts, _ = zcal.recount(rewritten(tmp_path, swap))
    assert counts["best_lane_states_samples"] == 2
    assert counts["best_all_units_samples"] == 1
    assert counts["best_worst_of_both_samples"] == 3
    assert counts["pcal_above_best_lane_states"] == 1 and counts["pcal_below_best_all_units"] == 2


def test_the_bench_judges_its_own_sweep_alike():
    sweep = {("pcal", "bench"): {24: 0.4, 25: -1.5, 26: -3.6}, ("pcal", "traffic"): {24: 4.1, 25: 2.0, 26: 0.2},
             ("ncal", "bench"): {29: 1.2, 30: -0.8, 31: -2.9}, ("ncal", "traffic"): {29: 3.3, 30: 1.4, 31: -0.6}}
    columns = zcal.best_columns(sweep, 25, 30)
    assert (columns["best_pcal_lane_states"], columns["best_pcal_all_units"], columns["best_pcal_worst_of_both"]) \
        == ("26", "24", "25")
    assert (columns["on_best_lane_states"], columns["on_best_all_units"], columns["on_best_worst_of_both"]) \
        == (0, 0, 1)


@pytest.mark.parametrize("change, message", [
    (lambda line: line.replace("-0.900", "nan"), "holds 'nan' at code 25"),
    (lambda line: line.replace("+4.200", "nan"), "holds 'nan' at code 24"),
    (lambda line: line.replace("+1.300", "x1.3"), "holds 'x1.3'"),
    (lambda line: line.replace(",-3.100 -0.900 +1.300", ",-3.100 -0.900"), "not three numbers"),
])
def test_a_garbled_sweep_fails(tmp_path, change, message):
    path = rewritten(tmp_path, lambda lines: lines[:1] + [change(lines[1])] + lines[2:])
    with pytest.raises(ValueError, match=message):
        zcal.recount(path)


def test_a_table_without_sweeps_fails(tmp_path):
    path = rewritten(tmp_path, lambda lines: [",".join(lines[0].split(",")[:3])]
                     + [",".join(line.split(",")[:3]) for line in lines[1:]])
    with pytest.raises(ValueError, match="not three numbers"):
        zcal.recount(path)
    (tmp_path / "empty.csv").write_text("sample,pcal,ncal\n")
    with pytest.raises(ValueError, match="no samples"):
        zcal.recount(tmp_path / "empty.csv")
