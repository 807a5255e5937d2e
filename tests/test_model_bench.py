import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench.model import BenchFailed, figures, idle_command, idle_figures, read_wave
from bench.plot_training import read_trace

ROOT = Path(__file__).resolve().parent.parent
SUPPLY_CASE = Path(__file__).parent / "cases/params_supply.txt"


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


IDLE_TEXT = ("idle: 16 Gb/s trained, die supply 40.13 mV peak to peak in traffic\n"
             "idle_words_16g = 23\nidle_words_8g = 24\nbring_up = 1\n"
             "host_words_16g = 23\nhost_words_8g = 24\nclean_words_16g = 7\nclean_words_8g = 6\n"
             "codes_kept = 1\ntraffic_ripple_mv = 40.13\nwake_ripple_mv = 88.19\n")

NO_TRAFFIC_TEXT = ("idle: failure while waiting for traffic after bring-up, STATUS = 0x00000964\n"
                   "idle_words_16g = 96\nidle_words_8g = 96\nbring_up = 0\n")


def test_idle_figures():
    values = idle_figures(IDLE_TEXT)
    assert values == {"idle_words_16g": 23, "idle_words_8g": 24, "bring_up": 1, "host_words_16g": 23,
                      "host_words_8g": 24, "clean_words_16g": 7, "clean_words_8g": 6, "codes_kept": 1,
                      "traffic_ripple_mv": pytest.approx(40.13), "wake_ripple_mv": pytest.approx(88.19)}
    assert isinstance(values["idle_words_16g"], int)


def test_idle_figures_no_traffic():
    assert idle_figures(NO_TRAFFIC_TEXT) == {"idle_words_16g": 96, "idle_words_8g": 96, "bring_up": 0}


@pytest.mark.parametrize("value", ["2", "x", "-1"])
def test_idle_bring_up_garbled(value):
    with pytest.raises(BenchFailed, match="bring_up"):
        idle_figures(NO_TRAFFIC_TEXT.replace("bring_up = 0", f"bring_up = {value}"))


@pytest.mark.parametrize("name", ["idle_words_16g", "idle_words_8g", "bring_up"])
def test_idle_no_traffic_missing(name):
    text = "".join(line + "\n" for line in NO_TRAFFIC_TEXT.splitlines() if not line.startswith(name))
    with pytest.raises(BenchFailed, match=name):
        idle_figures(text)


@pytest.mark.parametrize("name", ["traffic_ripple_mv", "wake_ripple_mv", "idle_words_16g", "host_words_8g",
                                  "clean_words_16g", "codes_kept"])
def test_idle_figure_missing(name):
    text = "".join(line + "\n" for line in IDLE_TEXT.splitlines() if not line.startswith(name))
    with pytest.raises(BenchFailed, match=name):
        idle_figures(text)


@pytest.mark.parametrize("value", ["-1.00", "nan", "inf", "x"])
def test_idle_ripple_garbled(value):
    with pytest.raises(BenchFailed, match="wake_ripple_mv"):
        idle_figures(IDLE_TEXT.replace("wake_ripple_mv = 88.19", f"wake_ripple_mv = {value}"))


@pytest.fixture(scope="module")
def supply_bench(tmp_path_factory):
    """The supply loop alone (tb/model_unit_supply.sv), built once."""
    folder = tmp_path_factory.mktemp("supply")
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--top-module", "model_unit_supply",
               "--Mdir", str(folder), "-o", "model_unit_supply", str(ROOT / "model/gilda_params.sv"),
               str(ROOT / "model/gilda_supply.sv"), str(ROOT / "tb/model_unit_supply.sv")]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    return folder / "model_unit_supply"


def run_supply(binary, folder, changes):
    """Run the supply bench on the case file with some lines replaced (None drops a name)."""
    lines = []
    for line in SUPPLY_CASE.read_text().splitlines():
        name = line.split()[0] if line and not line.startswith("#") else None
        if name in changes:
            if changes[name] is not None:
                lines.append(f"{name} {changes[name]}")
        else:
            lines.append(line)
    params = folder / "params.txt"
    params.write_text("\n".join(lines) + "\n")
    wave = folder / "supply.txt"
    done = subprocess.run([str(binary), f"+params={params}", f"+wave={wave}"], capture_output=True, text=True,
                          timeout=120)
    if done.returncode != 0:
        return done, None
    rows = [line.split() for line in wave.read_text().splitlines()[1:]]
    return done, [(float(time), float(vdd) - float(vss)) for time, vdd, vss in rows]


@pytest.mark.parametrize("name", ["decap_cdirect", "decap_cdamped", "decap_rdamp"])
def test_supply_needs_decap(supply_bench, tmp_path, name):
    done, _ = run_supply(supply_bench, tmp_path, {name: None})
    assert done.returncode != 0
    assert f"has no parameter {name}" in done.stdout + done.stderr


def test_supply_follows_decap(supply_bench, tmp_path):
    """The damped part takes the ring after the 7 mA step at 2 ns down within a few ns. The DC point is the
    loop's 0.2 ohm with any split."""
    swings = []
    for changes in ({}, {"decap_cdirect": "5e-11", "decap_cdamped": "0"}):
        done, wave = run_supply(supply_bench, tmp_path, changes)
        assert done.returncode == 0, done.stdout + done.stderr
        ring = [die for time, die in wave if 4.0e-9 <= time < 6.0e-9]
        settled = [die for time, die in wave if time >= 11.5e-9]
        swings.append(max(ring) - min(ring))
        assert sum(settled) / len(settled) == pytest.approx(0.7 - 0.2 * 4e-3, abs=1.5e-3)
    assert swings[1] > 2.0 * swings[0]


def test_idle_loads_both_banks(tmp_path):
    codes = {"rise": 11, "fall": 15, "td": 24, "rise_8g": 3, "fall_8g": 8, "td_8g": 22}
    command = idle_command(tmp_path, "params.txt", "model_idle", codes, 1)
    assert command[-6:] == ["+rise=11", "+fall=15", "+td=24", "+rise8=3", "+fall8=8", "+td8=22"]


def test_idle_needs_bank8(tmp_path):
    with pytest.raises(BenchFailed, match="td_8g"):
        idle_command(tmp_path, "params.txt", "model_idle", {"rise": 11, "fall": 15, "td": 24, "rise_8g": 3,
                                                              "fall_8g": 8}, 1)


# The model's 8 Gb/s waveform, stood in for by a square wave of doubled PRBS7 bits at 62.5 ps a line bit
def doubled_run(bits, swap=None):
    from meas.prbs import lane_bits

    line = lane_bits(bits, 8)
    if swap is not None:
        line[swap], line[swap + 1] = 1 - line[swap], line[swap + 1]
    step = 0.5e-12
    start = 1.0e-9
    time = np.arange(0.0, start + (len(line) + 80) * 62.5e-12, step)
    index = np.clip(((time - start) / 62.5e-12).astype(int) - 3, 0, len(line) - 1)
    return {"time": time, "opt_ma": 2.0 + 4.0 * np.array(line)[index], "bits": line, "start": start,
            "cpu_s": 0.0}


def test_model_eye_at_half_rate(monkeypatch):
    from bench import lane, model
    from meas import prbs7
    from meas.prbs import lane_bits

    compared = 254
    sent = prbs7(24 + compared + 12 + 4)
    monkeypatch.setattr(model, "model_wave", lambda *args, **kwargs: doubled_run(prbs7(len(sent) + 5, seed=0x15)))
    trained = {"params": Path("params.txt"), "binary": None}
    result, _ = lane.model_eye(trained, {}, lane_bits(sent, 8), compared, rate=8)
    assert result["bits"] == compared
    assert result["errors"] == 0
    assert result["height"] == pytest.approx(4.0)


def test_model_eye_refuses_undoubled_bits(monkeypatch):
    from bench import lane, model
    from meas import prbs7
    from meas.prbs import lane_bits

    sent = prbs7(300)
    monkeypatch.setattr(model, "model_wave", lambda *args, **kwargs: doubled_run(prbs7(310), swap=40))
    with pytest.raises(SystemExit, match="not sent twice"):
        lane.model_eye({"params": Path("params.txt"), "binary": None}, {}, lane_bits(sent, 8), 254, rate=8)
