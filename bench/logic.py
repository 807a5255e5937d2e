#!/usr/bin/env python3
"""Logic bench: gilda_logic around the real-number model in Verilator, self-checking."""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.prbs import prbs7, prbs31  # noqa: E402

PARAMS = "model/params_tt.txt"
BENCH = "tb/logic_gilda.sv"
HARNESS = "tb/model_harness.sv"
TOP = "logic_gilda"
R_PREC = 1550.0

# Trimmed, this offset leaves 0.9 of a trim step, which parts the two input orders of every SAR
OFFSET_STEPS = 2.9

# Each case is one simulation, since the model reads its plusargs at time 0
CASES = {
    "main": ["apb_reset_values", "bring_up", "cal_orders", "prbs7", "prbs31", "idle_wake",
             "word_taken", "rate_switch"],
    "rprec_open": ["rprec_open"],
    "rprec_short": ["rprec_short"],
    "ckw_missing": ["ckw_missing"],
    "override": ["cal_override", "override_rail", "restart"],
}


def read_params(path):
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise SystemExit(f"logic: {path} line {number} is not 'name value'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise SystemExit(f"logic: {path} line {number} holds no number") from None
    return values


def param(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise SystemExit(f"logic: the parameters hold no {name}")
    return values[name]


def expected_codes(values, offset):
    """Codes nearest balance on each replica, and the trim the comparator should find."""
    vdd = param(values, "vdd")
    g_pu = [param(values, f"g_pu_{code}") for code in range(64)]
    g_pd = [param(values, f"g_pd_{code}") for code in range(64)]
    step = param(values, "cmp_trim_lsb")

    def rcal(code):
        return vdd * R_PREC / (R_PREC + 1.0 / (2.0 * g_pu[code]))

    pcal = min(range(64), key=lambda code: abs(rcal(code) - vdd / 2))

    def rint(code):
        up = 1.0 / (2.0 * g_pu[pcal])
        down = 1.0 / (2.0 * g_pd[code])
        return vdd * down / (up + down)

    ncal = min(range(64), key=lambda code: abs(rint(code) - vdd / 2))

    # The largest trim code that still reads high with both inputs on vref
    trim = max((code for code in range(32) if offset - (code - 16) * step > 0), default=0)
    return pcal, ncal, trim


def read_file_list(path):
    names = []
    for line in path.read_text().splitlines():
        line = line.split("//")[0].strip()
        if line:
            names.append(str(ROOT / line))
    return names


def build(folder):
    sources = (read_file_list(ROOT / "model" / "files.f") + read_file_list(ROOT / "rtl" / "files.f")
               + [str(ROOT / HARNESS), str(ROOT / BENCH)])
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--top-module", TOP,
               "-Mdir", str(folder / "obj"), "-o", TOP] + sources
    began = time.time()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise SystemExit("logic: the Verilator build failed")
    return time.time() - began


def run_case(folder, name, arguments):
    log = folder / f"{name}.log"
    command = [str(folder / "obj" / TOP), f"+case={name}"] + arguments
    started = time.time()
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1500)
    except subprocess.TimeoutExpired:
        log.write_text(" ".join(command) + "\ntimed out\n")
        return name, None, "", time.time() - started
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return name, result.returncode, result.stdout + result.stderr, time.time() - started


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--params", default=str(ROOT / PARAMS), help="model parameter file")
    parser.add_argument("--jobs", type=int, default=2, help="cases run side by side")
    parser.add_argument("--cases", default=",".join(CASES), help="comma-separated cases to run")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = pathlib.Path(args.params).resolve()
    if not params.is_file():
        raise SystemExit(f"logic: no parameter file {params}")
    values = read_params(params)

    # Reference bits and expected codes
    (folder / "prbs7.txt").write_text("\n".join(str(bit) for bit in prbs7(254)) + "\n")
    (folder / "prbs31.txt").write_text("\n".join(str(bit) for bit in prbs31(4096)) + "\n")
    offset = OFFSET_STEPS * param(values, "cmp_trim_lsb")
    exp_pcal, exp_ncal, exp_trim = expected_codes(values, offset)
    print(f"expected_pcal = {exp_pcal}")
    print(f"expected_ncal = {exp_ncal}")
    print(f"expected_trim = {exp_trim}")

    common = [f"+params={params}", "+prbs7=prbs7.txt", "+prbs31=prbs31.txt",
              f"+exp_pcal={exp_pcal}", f"+exp_ncal={exp_ncal}", "+seed=1"]
    arguments = {
        "main": [f"+cmp_offset={offset:.6e}", f"+exp_trim={exp_trim}", "+orders_differ=1"],
        "rprec_open": ["+rprec=open", f"+exp_trim={expected_codes(values, param(values, 'cmp_offset'))[2]}"],
        "rprec_short": ["+rprec=short", f"+exp_trim={expected_codes(values, param(values, 'cmp_offset'))[2]}"],
        "ckw_missing": ["+ckw_stop=100000", "+exp_trim=16"],
        "override": [f"+exp_trim={expected_codes(values, param(values, 'cmp_offset'))[2]}"],
    }
    chosen = [name.strip() for name in args.cases.split(",") if name.strip()]
    for name in chosen:
        if name not in CASES:
            raise SystemExit(f"logic: unknown case {name}")

    build_seconds = build(folder)
    print(f"build_wall_s = {build_seconds:.1f}")

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        runs = list(pool.map(lambda name: run_case(folder, name, common + arguments[name]), chosen))

    # Every expected test must report, or the bench could not run
    failures = 0
    tests = 0
    broken = []
    for name, returncode, output, seconds in runs:
        results = dict(re.findall(r"^test (\w+) (pass|fail)\b", output, re.M))
        for line in output.splitlines():
            if line.startswith("test ") or line.startswith("  ") or line.startswith("case "):
                print(line)
        print(f"{name}_wall_s = {seconds:.1f}")
        if returncode != 0:
            broken.append(f"{name} exited with {returncode}" if returncode is not None else f"{name} timed out")
        for test in CASES[name]:
            if test not in results:
                broken.append(f"{name}: test {test} did not report")
                continue
            tests += 1
            failures += results[test] == "fail"

    print(f"failures = {failures}")
    print(f"tests = {tests}")
    # CPU time of the Verilator build and the test runs, for the bench's time-out
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    if broken:
        for line in broken:
            sys.stderr.write(f"logic: {line}\n")
        raise SystemExit(1)


if __name__ == "__main__":
    main()
