#!/usr/bin/env python3
"""Model bench: fits, emphasis training with the real logic, idle return and the 1e-12 eye on the model."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

UNIT_INTERVAL = 62.5e-12
MAX_LATENCY_BITS = 64
WAVE_BITS = 1016

# Stated noise. The optical output carries 20 uA rms. Every data edge is launched by one edge of
# a bench phase, so it carries that phase's 0.3 ps rms, independent from edge to edge.
NOISE_MA = 0.020
JITTER_S = 0.3e-12

BENCHES = {"train": "tb/model_train.sv", "idle": "tb/model_idle.sv"}
IDLE_RETURN = ["idle_words_16g", "idle_words_8g", "bring_up"]
IDLE_COUNTS = IDLE_RETURN + ["codes_kept", "host_words_16g", "host_words_8g", "clean_words_16g", "clean_words_8g"]
IDLE_RIPPLES = ["traffic_ripple_mv", "wake_ripple_mv"]

# The bank that gilda_ctrl holds out of reset at both rates, for an idle run after a training that
# never got traffic
RESET_BANK = {"rise": 15, "fall": 15, "td": 9, "rise_8g": 15, "fall_8g": 15, "td_8g": 9}
BANK8_CODES = ("rise_8g", "fall_8g", "td_8g")
COMMON = ["tb/model_harness.sv", "tb/model_common.sv"]
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$", re.M)
FAILURE = re.compile(r"%(Fatal|Error)\b.*$", re.M)
RUN_TIMEOUT_S = 1800


class BenchFailed(Exception):
    pass


class NoTraffic(BenchFailed):
    """The lane's bring-up failed or timed out on the model, so it never carried traffic."""


def file_list(path):
    names = []
    for line in (ROOT / path).read_text().splitlines():
        line = line.split("//")[0].strip()
        if line:
            names.append(str(ROOT / line))
    return names


def start(command, folder, log):
    stream = open(log, "w")
    stream.write(" ".join(str(part) for part in command) + "\n")
    stream.flush()
    return subprocess.Popen([str(part) for part in command], cwd=folder, stdout=stream,
                            stderr=subprocess.STDOUT, text=True), stream


def finish(process, stream, log, what, timeout=RUN_TIMEOUT_S):
    """Wait for one run and return its CPU seconds (its own and its children's) and its log text."""
    deadline = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            stream.close()
            raise BenchFailed(f"{what} timed out after {timeout} s; see {log}")
        time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    stream.close()
    text = Path(log).read_text(errors="replace")
    failures = [match[0] for match in FAILURE.finditer(text)]
    if process.returncode or failures:
        fatal = [line for line in failures if line.startswith("%Fatal")]
        detail = (fatal or failures)[0].strip() if failures else f"exit {process.returncode}"
        raise BenchFailed(f"{what} failed ({detail}); see {log}")
    return usage.ru_utime + usage.ru_stime, text


def run_together(runs):
    """Start every (command, folder, log, what) at once and wait for all. Returns (cpu_s, log text) of each."""
    started = [(start(command, folder, log), log, what) for command, folder, log, what in runs]
    results = []
    failures = []
    for (process, stream), log, what in started:
        try:
            results.append(finish(process, stream, log, what))
        except BenchFailed as failure:
            failures.append(str(failure))
            results.append(None)
    if failures:
        raise BenchFailed("; ".join(failures))
    return results


def figures(text, names, what):
    found = {name: value for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchFailed(f"{what} printed no {', '.join(missing)}")
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchFailed(f"{what} printed {name} = {found[name]!r}") from None
    return values


def idle_figures(text):
    """The idle bench's counts and its die supply ripples (mV peak to peak), each of them required.

    A lane that never got into traffic (bring_up = 0) prints only the idle return, at the window's
    length, and that is all that is returned then.
    """
    values = figures(text, IDLE_RETURN, "model_idle")
    if values["bring_up"] not in (0.0, 1.0):
        raise BenchFailed(f"model_idle printed bring_up = {values['bring_up']}")
    if values["bring_up"] == 0.0:
        return {name: int(values[name]) for name in IDLE_RETURN}
    values = figures(text, IDLE_COUNTS + IDLE_RIPPLES, "model_idle")
    for name in IDLE_RIPPLES:
        if not 0.0 <= values[name] < 1.0e3:
            raise BenchFailed(f"model_idle printed {name} = {values[name]}")
    return {name: int(values[name]) for name in IDLE_COUNTS} | {name: values[name] for name in IDLE_RIPPLES}


def build(folder, names=tuple(BENCHES)):
    """Build the Verilator binaries side by side with one job each. Returns the paths and the CPU seconds."""
    sources = file_list("rtl/files.f") + file_list("model/files.f") + [str(ROOT / name) for name in COMMON]
    runs = []
    for name in names:
        top = Path(BENCHES[name]).stem
        command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module", top,
                   "--Mdir", folder / f"obj_{name}", "-o", top] + sources + [ROOT / BENCHES[name]]
        runs.append((command, folder, folder / f"build_{name}.log", f"Verilator build of {BENCHES[name]}"))
    results = run_together(runs)
    binaries = {name: folder / f"obj_{name}" / Path(BENCHES[name]).stem for name in names}
    return binaries, sum(cpu for cpu, _ in results)


def fits(folder, corner):
    """Fit the model's parameters at this corner. Returns the file and the CPU seconds."""
    params = folder / "params.txt"
    command = [sys.executable, ROOT / "bench/fits.py", "--out", params]
    if not os.environ.get("SIGNOFF_HEADER"):
        command += ["--corner", corner, "--folder", folder / "fits"]
    (cpu, _), = run_together([(command, ROOT, folder / "fits.log", "bench/fits.py")])
    return params, cpu


def fitted_wire_ff(params):
    """The wire load (fF) at which the parameter file was fitted."""
    text = Path(params).read_text(errors="replace")
    found = re.findall(r"(?m)^wire_load\s+(\S+)\s*$", text)
    try:
        farads = float(found[0]) if len(found) == 1 else math.nan
    except ValueError:
        farads = math.nan
    if not (math.isfinite(farads) and farads > 0):
        raise BenchFailed(f"{params} gives no single wire_load in farads")
    return farads * 1e15


def train(folder, params, binary=None, seed=1, bank8=False):
    """Calibrate and train the emphasis codes on the noise-free model with the real logic.

    Returns the codes (rise, fall, td, pcal, ncal, trim), the best eye height (mA) with its
    latency and phase, the evaluation count, the trace file and the CPU seconds. With bank8 the
    logic then switches to 8 Gb/s and the same search trains BANK8, and the result also holds
    rise_8g, fall_8g, td_8g, eye_height_8g_ma, latency_8g_ui, phase_8g_ps (in 125 ps bits),
    evaluations_8g and trace_8g.
    """
    binary = binary or build(folder, ("train",))[0]["train"]
    trace, trace_8g = folder / "training.txt", folder / "training_8g.txt"
    command = [binary, f"+params={params}", "+noise=0", f"+seed={seed}", f"+trace={trace}"]
    if bank8:
        command += ["+bank8", f"+trace_8g={trace_8g}"]
    (cpu, text), = run_together([(command, folder, folder / "train.log", "model_train")])
    if dict(FIGURE.findall(text)).get("bring_up") == "0":
        raise NoTraffic(f"model_train: the lane got no traffic after bring-up; see {folder / 'train.log'}")
    codes = ["rise", "fall", "td", "pcal", "ncal", "trim", "evaluations", "latency_ui"]
    if bank8:
        codes += ["rise_8g", "fall_8g", "td_8g", "evaluations_8g", "latency_8g_ui"]
    heights = ["eye_height_ma", "phase_ps"] + (["eye_height_8g_ma", "phase_8g_ps"] if bank8 else [])
    values = figures(text, codes + heights, "model_train")
    result = {name: int(values[name]) for name in codes} | {name: values[name] for name in heights}
    result |= {"trace": trace, "cpu_s": cpu} | ({"trace_8g": trace_8g} if bank8 else {})
    return result


def train_at_corner(folder, corner, params=None, bank8=False):
    """Fits (unless a parameter file is given), builds model_train and trains, for the lane bench.

    Returns what train() does, plus params, binary, fit_cpu_s (0 with a given file) and build_cpu_s,
    so that model_wave() can run on the same parameters and binary.
    """
    fit_cpu = 0.0
    if params is None:
        params, fit_cpu = fits(folder, corner)
    binaries, build_cpu = build(folder, ("train",))
    trained = train(folder, params, binaries["train"], bank8=bank8)
    return trained | {"params": params, "binary": binaries["train"], "fit_cpu_s": fit_cpu, "build_cpu_s": build_cpu}


def wave_command(folder, params, binary, codes, bits, noise, seed, name, rate=16):
    """The waveform run at the given rate. At 8 Gb/s the logic runs in its half-rate mode and the
    codes go to BANK8, and bits counts the line bits on d, every bit sent twice."""
    for key in ("rise", "fall", "td", "pcal", "ncal"):
        if key not in codes:
            raise BenchFailed(f"model wave: no {key} code given")
    if rate not in (16, 8):
        raise BenchFailed(f"model wave: no rate of {rate} Gb/s")
    wave, sent = folder / f"{name}.wave", folder / f"{name}.sent"
    command = [binary, f"+params={params}", f"+noise={1 if noise else 0}", f"+seed={seed}",
               f"+rise={codes['rise']}", f"+fall={codes['fall']}", f"+td={codes['td']}",
               f"+pcal={codes['pcal']}", f"+ncal={codes['ncal']}", f"+rate={rate}",
               f"+wave_bits={bits}", f"+opt_wave={wave}", f"+sent={sent}"]
    return command, wave, sent


def read_wave(wave, sent):
    from meas import read_wrdata

    fields = sent.read_text().split()
    if len(fields) != 4 or fields[0] != "start_s" or fields[2] != "bits" or set(fields[3]) - {"0", "1"}:
        raise BenchFailed(f"{sent} is not 'start_s T bits 0101...'")
    waves = read_wrdata(wave, ["opt_ma"])
    return {"time": waves["time"], "opt_ma": waves["opt_ma"], "bits": [int(bit) for bit in fields[3]],
            "start": float(fields[1])}


def model_wave(folder, params, codes, bits=WAVE_BITS, noise=False, seed=1, binary=None, name="model", rate=16):
    """Run the model with given codes and the logic's PRBS7 over `bits` bits.

    codes holds rise, fall, td, pcal and ncal. pcal and ncal are loaded through CALOVR, and the
    calibration does not run. Returns time (s), opt_ma (mA), the bits the logic sent, start (s,
    the ckw edge that launched the first of them) and the CPU seconds. At 8 Gb/s the bits are
    those on d, each sent twice.
    """
    binary = binary or build(folder, ("train",))[0]["train"]
    command, wave, sent = wave_command(folder, params, binary, codes, bits, noise, seed, name, rate)
    (cpu, _), = run_together([(command, folder, folder / f"{name}.log", "model_train (waveform)")])
    return read_wave(wave, sent) | {"cpu_s": cpu}


def idle_command(folder, params, binary, codes, seed):
    """Both banks go in: BANK16 from rise, fall and td and BANK8 from rise_8g, fall_8g and td_8g."""
    missing = [key for key in ("rise", "fall", "td") + BANK8_CODES if key not in codes]
    if missing:
        raise BenchFailed(f"model idle: no {', '.join(missing)} code given")
    return [binary, f"+params={params}", f"+seed={seed}",
            f"+rise={codes['rise']}", f"+fall={codes['fall']}", f"+td={codes['td']}",
            f"+rise8={codes['rise_8g']}", f"+fall8={codes['fall_8g']}", f"+td8={codes['td_8g']}"]


def no_traffic(folder, params, binary, seed, report, failure):
    """Idle return of a lane whose training found no traffic, on the bank it holds out of reset.

    The idle bench brings the lane up once more and prints the window's length when it fails
    again, so the idle rows fail with a figure. The rows that need trained codes print nothing.
    """
    print(f"model: {failure}; the idle bench runs on the reset bank", file=sys.stderr)
    (cpu, text), = run_together([(idle_command(folder, params, binary, RESET_BANK, seed), folder,
                                  folder / "idle.log", "model_idle")])
    report["model_cpu_s"] = cpu
    printed = idle_figures(text) | report
    for name, value in printed.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--params", help="parameter file to use in place of running the fits")
    parser.add_argument("--train-only", action="store_true", help="stop after training and print the codes")
    parser.add_argument("--seed", type=int, default=1, help="seed of the model's noise in the idle bench")
    args = parser.parse_args()

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or f"build/modelbench/{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report = {}
    try:
        # fits
        if args.params:
            params = Path(args.params).resolve()
            if not params.is_file():
                raise BenchFailed(f"no parameter file {params}")
        else:
            params, report["fit_cpu_s"] = fits(folder, args.corner)
        report["wire_load_ff"] = fitted_wire_ff(params)

        # training
        binaries, report["build_cpu_s"] = build(folder, ("train",) if args.train_only else tuple(BENCHES))
        try:
            trained = train(folder, params, binaries["train"], bank8=True)
        except NoTraffic as failure:
            if args.train_only:
                raise
            no_traffic(folder, params, binaries["idle"], args.seed, report, failure)
            return
        report["train_cpu_s"] = trained["cpu_s"]
        codes = {key: trained[key] for key in ("rise", "fall", "td", "pcal", "ncal") + BANK8_CODES}
        try:
            from bench.plot_training import plot_training
            plot_training(trained["trace"], folder / "training.png", args.corner)
            plot_training(trained["trace_8g"], folder / "training_8g.png", args.corner, rate=8)
        except (ImportError, ValueError) as problem:
            raise BenchFailed(f"training plot: {problem}") from None

        if not args.train_only:
            # idle return with noise, and the noise-free waveform for the statistical eye
            wave_run, wave, sent = wave_command(folder, params, binaries["train"], codes, WAVE_BITS, False,
                                                args.seed, "stateye")
            idle_run = idle_command(folder, params, binaries["idle"], codes, args.seed)
            (idle_cpu, idle_text), (wave_cpu, _) = run_together([
                (idle_run, folder, folder / "idle.log", "model_idle"),
                (wave_run, folder, folder / "stateye.log", "model_train (waveform)")])
            report["model_cpu_s"] = idle_cpu + wave_cpu
            idle = idle_figures(idle_text)

            from meas.stateye import stateye
            waveform = read_wave(wave, sent)
            statistical = stateye(waveform["time"], waveform["opt_ma"], waveform["bits"], UNIT_INTERVAL,
                                  waveform["start"], NOISE_MA, JITTER_S, ber=1e-12,
                                  max_latency_bits=MAX_LATENCY_BITS)
    except (BenchFailed, ValueError, OSError) as failure:
        for name, value in report.items():
            print(f"{name} = {value:.4g}")
        raise SystemExit(f"model: {failure}") from None

    printed = {}
    if not args.train_only:
        printed |= idle
        printed["eye_width_1e12_ui"] = statistical["width_ui"]
        printed["ber_centre"] = statistical["ber_centre"]
    printed |= codes
    printed |= {"trim": trained["trim"], "model_eye_height_ma": trained["eye_height_ma"],
                "evaluations": trained["evaluations"], "model_eye_height_8g_ma": trained["eye_height_8g_ma"],
                "evaluations_8g": trained["evaluations_8g"]}
    printed |= report
    for name, value in printed.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
