import subprocess
from pathlib import Path

import pytest

from bench.model import BenchFailed, figures, read_wave
from bench.plot_training import read_trace

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def probe_test(tmp_path_factory):
    """The eye probe's known-answer bench, built once."""
    folder = tmp_path_factory.mktemp("probe")
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--top-module", "model_common_test",
               "--Mdir", str(folder), "-o", "model_common_test",
               str(ROOT / "tb/model_common.sv"), str(ROOT / "tb/model_common_test.sv")]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    return folder / "model_common_test"


def run_probe(binary, *plusargs):
    return subprocess.run([str(binary), *plusargs], capture_output=True, text=True, timeout=120)


def test_probe_known_answers(probe_test):
    done = run_probe(probe_test)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "probe_checks = 13" in done.stdout
    assert "probe_failures = 0" in done.stdout, done.stdout


@pytest.mark.parametrize("case, message", [("only_ones", "only ones or only zeros"),
                                           ("nan", "opt_ma is not finite")])
def test_probe_refuses_bad_input(probe_test, case, message):
    done = run_probe(probe_test, f"+case={case}")
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def write_trace(path, text):
    path.write_text(text)
    return path


def test_trace_rows(tmp_path):
    trace = write_trace(tmp_path / "trace.txt", "# header\n15 0 9 3.25\n7 12 21 4.5\n")
    assert read_trace(trace) == [(15, 0, 9, 3.25), (7, 12, 21, 4.5)]


@pytest.mark.parametrize("text", ["", "# only a comment\n", "15 0 9\n", "15 0 x 3.2\n", "16 0 9 3.2\n",
                                  "1 2 32 3.2\n", "1 2 3 nan\n"])
def test_trace_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        read_trace(write_trace(tmp_path / "trace.txt", text))


def test_trace_missing(tmp_path):
    with pytest.raises(OSError):
        read_trace(tmp_path / "none.txt")


def test_wave_and_bits(tmp_path):
    wave = write_trace(tmp_path / "w.txt", "time opt_ma\n1.0e-9 3.0\n1.0005e-9 3.5\n1.001e-9 7.0\n")
    sent = write_trace(tmp_path / "s.txt", "start_s 1.0e-9\nbits 0110\n")
    result = read_wave(wave, sent)
    assert result["bits"] == [0, 1, 1, 0]
    assert result["start"] == pytest.approx(1.0e-9)
    assert list(result["opt_ma"]) == [3.0, 3.5, 7.0]


@pytest.mark.parametrize("text", ["start_s 1e-9\n", "start_s 1e-9\nbits 0120\n", "begin 1e-9\nbits 01\n"])
def test_bits_garbled(tmp_path, text):
    wave = write_trace(tmp_path / "w.txt", "time opt_ma\n1.0e-9 3.0\n1.0005e-9 3.5\n")
    with pytest.raises(BenchFailed):
        read_wave(wave, write_trace(tmp_path / "s.txt", text))


def test_figures():
    text = "train: ready after 4.21 us\nrise = 9\nfall = 14\neye_height_ma = 4.523\n"
    assert figures(text, ["rise", "eye_height_ma"], "model_train") == {"rise": 9.0, "eye_height_ma": 4.523}
    with pytest.raises(BenchFailed):
        figures(text, ["td"], "model_train")
    with pytest.raises(BenchFailed):
        figures("td = x\n", ["td"], "model_train")
