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

# Trimmed to the nearest code, this offset leaves 0.45 of a trim step, close to the most the trim
# leaves. At tt that parts pcal's two input orders, and ncal's stay on one code.
OFFSET_STEPS = 2.45

# Targets between two codes: Rprec puts pcal's balance a fraction of a code above the code below
# the typical balance, and the offset leaves 0.45, -0.4 or 0.25 of a trim step after the trim. Every
# case checks each order and the final code against the rule and the final code within 0.75 code
# of balance. The last flag says whether the final code is also the nearest code. In the three
# cases where it is not, the orders' half codes 50 and 51 (or 51 and 50) around a balance of 25.30
# or 25.40 give 26, the misses the rule leaves for a balance a quarter to a half code above a code.
BETWEEN = {
    "cal_between_low": (0.3, OFFSET_STEPS, False),
    "cal_between_high": (0.7, OFFSET_STEPS, True),
    "cal_between_mid_offset": (0.3, 2.6, False),
    "cal_between_not_nearest": (0.4, 2.25, False),
}

# A lane whose logic holds host words back past the row's 32 word clocks, for the idle bench on the
# model: the idle return must count the first host bit, so this case must fail the row's figure.
# The codes only need an open eye in traffic.
HELD_SETTLE_WORDS = 40
IDLE_LIMIT_WORDS = 32
IDLE_BENCH = "tb/model_idle.sv"
IDLE_COMMON = ["tb/model_harness.sv", "tb/model_common.sv"]
IDLE_CODES = ["+rise=15", "+fall=15", "+td=9", "+rise8=15", "+fall8=15", "+td8=9"]

# Each case is one simulation, since the model reads its plusargs at time 0
CASES = {
    "main": ["reset_release", "apb_reset_values", "bring_up", "cal_orders", "prbs7", "prbs31", "idle_wake",
             "word_taken", "rate_switch"],
    "rprec_open": ["rprec_open"],
    "rprec_short": ["rprec_short"],
    "ckw_missing": ["ckw_missing"],
    "override": ["cal_override", "override_rail", "restart"],
    **{name: [name] for name in BETWEEN},
    "settle_held": ["settle_held"],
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


def tables(values):
    return ([param(values, f"g_pu_{code}") for code in range(64)],
            [param(values, f"g_pd_{code}") for code in range(64)])


def nearest(table, target):
    """The code whose two units come nearest the target conductance."""
    return min(range(64), key=lambda code: abs(2.0 * table[code] - target))


def position(table, target):
    """The target conductance as a fractional code, between the two codes around it."""
    code = max([0] + [code for code in range(63) if 2.0 * table[code] <= target])
    return code + (target - 2.0 * table[code]) / (2.0 * (table[code + 1] - table[code]))


def half_code(table, target):
    """The order's threshold in half codes, 2c + d, as the SAR and its half-code decision find it.

    Half code h stands for the pair of units at codes h // 2 and (h + 1) // 2, the second held at 63.
    """
    pairs = [table[half // 2] + table[min((half + 1) // 2, 63)] for half in range(128)]
    return max([0] + [half for half in range(128) if pairs[half] <= target])


def order_code(half):
    return min((half + 1) // 2, 63)


def final_code(halves):
    return (halves[0] + halves[1] + 3) // 4


def expected_codes(values, offset, r_prec=R_PREC):
    """What the calibration should find: trim, each input order's half code and code, and the codes.

    The trim ends on the nearest code and leaves a residual offset r within half a step either side
    of zero. It moves the threshold to vref - r in order 0 and vref + r in order 1. Each order's SAR and half-code decision give the threshold in
    half codes, and the final code is (h0 + h1 + 3) // 4.
    """
    vdd = param(values, "vdd")
    g_pu, g_pd = tables(values)
    step = param(values, "cmp_trim_lsb")

    # The largest trim code that still reads high with both inputs on vref, then one code up when
    # the half element still reads high there
    trim = max((code for code in range(64) if offset - (code - 32) * step > 0), default=0)
    if offset - (trim + 0.5 - 32) * step > 0:
        trim = min(trim + 1, 63)
    residual = offset - (trim - 32) * step
    low, high = vdd / 2 - residual, vdd / 2 + residual

    # Replica A: rcal = vdd R G / (1 + R G) against threshold v gives G = v / (R (vdd - v))
    p_targets = [low / (r_prec * high), high / (r_prec * low)]
    p_halves = [half_code(g_pu, target) for target in p_targets]
    pcal = final_code(p_halves)

    # Replica B at the found pcal: rint = vdd Gu / (Gu + Gd) against v gives Gd = Gu (vdd - v) / v
    up = 2.0 * g_pu[pcal]
    n_targets = [up * high / low, up * low / high]
    n_halves = [half_code(g_pd, target) for target in n_targets]
    ncal = final_code(n_halves)

    # Distance of every order's threshold from the nearest half-code pair, to show how firm each
    # decision is
    shifted = [position(g_pu, target) for target in p_targets] + [position(g_pd, target) for target in n_targets]
    margin = min(abs(2.0 * place - round(2.0 * place)) / 2.0 for place in shifted)

    return {
        "trim": trim, "residual_steps": residual / step,
        "p_halves": p_halves, "p_orders": [order_code(half) for half in p_halves], "pcal": pcal,
        "pcal_balance": position(g_pu, 1.0 / r_prec), "pcal_nearest": nearest(g_pu, 1.0 / r_prec),
        "n_halves": n_halves, "n_orders": [order_code(half) for half in n_halves], "ncal": ncal,
        "ncal_balance": position(g_pd, up), "ncal_nearest": nearest(g_pd, up), "margin": margin,
    }


def between_rprec(values, fraction):
    """Rprec that puts pcal's balance the fraction of a code above the code below the typical one."""
    g_pu, _ = tables(values)
    code = math.floor(position(g_pu, 1.0 / R_PREC))
    return 1.0 / (2.0 * (g_pu[code] + fraction * (g_pu[code + 1] - g_pu[code])))


def code_arguments(codes, trim=None):
    trim = codes["trim"] if trim is None else trim
    return [f"+exp_pcal={codes['pcal']}", f"+exp_ncal={codes['ncal']}", f"+exp_trim={trim}",
            f"+exp_p0={codes['p_orders'][0]}", f"+exp_p1={codes['p_orders'][1]}",
            f"+exp_n0={codes['n_orders'][0]}", f"+exp_n1={codes['n_orders'][1]}"]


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
    command = ["verilator", "--binary", "--timing", "--assert", "-j", "2", "-Wno-fatal", "--top-module", TOP,
               "-Mdir", str(folder / "obj"), "-o", TOP] + sources
    began = time.time()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise SystemExit("logic: the Verilator build failed")
    return time.time() - began


def held_settle(folder, params):
    """Idle bench on a copy of the logic with SETTLE_WORDS raised, returning its test lines.

    The test passes when idle_words_16g is over the row's limit. The figure that counts only the
    last wrong bit (clean_words_16g) is printed beside it.
    """
    started = time.time()
    text = held_settle_test(folder, params)
    return "settle_held", 0, text, time.time() - started


def held_settle_test(folder, params):
    folder.mkdir(parents=True, exist_ok=True)
    sources = []
    for source in read_file_list(ROOT / "rtl" / "files.f"):
        text = pathlib.Path(source).read_text()
        if pathlib.Path(source).name == "gilda_ctrl.sv":
            setting = "parameter int SETTLE_WORDS = "
            if text.count(setting) != 1:
                return "test settle_held fail: gilda_ctrl.sv has no single SETTLE_WORDS default\n"
            text = re.sub(r"parameter int SETTLE_WORDS = \d+", setting + str(HELD_SETTLE_WORDS), text)
        copy = folder / pathlib.Path(source).name
        copy.write_text(text)
        sources.append(str(copy))
    sources = (read_file_list(ROOT / "model" / "files.f") + sources
               + [str(ROOT / name) for name in IDLE_COMMON] + [str(ROOT / IDLE_BENCH)])
    top = pathlib.Path(IDLE_BENCH).stem
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module", top,
               "-Mdir", str(folder / "obj"), "-o", top] + sources
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        return f"test settle_held fail: the Verilator build failed, see {folder / 'build.log'}\n"

    name, returncode, output, _ = run_case(folder, "settle_held", [f"+params={params}"] + IDLE_CODES,
                                             binary=folder / "obj" / top)
    found = dict(re.findall(r"^(\w+) = (-?\d+)\s*$", output, re.M))
    if returncode != 0 or "idle_words_16g" not in found or "clean_words_16g" not in found:
        return f"test settle_held fail: the idle bench gave no idle figures, see {folder / 'settle_held.log'}\n"
    words, clean = int(found["idle_words_16g"]), int(found["clean_words_16g"])
    verdict = "pass" if words > IDLE_LIMIT_WORDS else "fail"
    return (f"test settle_held {verdict}: with SETTLE_WORDS = {HELD_SETTLE_WORDS} idle_words_16g = {words} "
            f"against {IDLE_LIMIT_WORDS}, clean_words_16g = {clean}\n")


def run_case(folder, name, arguments, binary=None):
    log = folder / f"{name}.log"
    command = [str(binary or folder / "obj" / TOP), f"+case={name}"] + arguments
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
    step = param(values, "cmp_trim_lsb")
    offset = OFFSET_STEPS * step
    main_codes = expected_codes(values, offset)
    stated_codes = expected_codes(values, param(values, "cmp_offset"))
    print(f"expected_pcal = {main_codes['pcal']}")
    print(f"expected_ncal = {main_codes['ncal']}")
    print(f"expected_trim = {main_codes['trim']}")

    # the sides whose orders the main case's offset parts: bit 0 pcal, bit 1 ncal
    parted = (int(main_codes["p_orders"][1] > main_codes["p_orders"][0])
              | int(main_codes["n_orders"][1] < main_codes["n_orders"][0]) << 1)
    if not parted:
        raise SystemExit(f"logic: the main case's offset leaves pcal orders {main_codes['p_orders']} and ncal "
                         f"orders {main_codes['n_orders']}, so it parts neither")

    common = [f"+params={params}", "+prbs7=prbs7.txt", "+prbs31=prbs31.txt", "+seed=1"]
    arguments = {
        "main": [f"+cmp_offset={offset:.6e}", f"+orders_differ={parted}"] + code_arguments(main_codes),
        "rprec_open": ["+rprec=open"] + code_arguments(stated_codes),
        "rprec_short": ["+rprec=short"] + code_arguments(stated_codes),
        "ckw_missing": ["+ckw_stop=100000"] + code_arguments(stated_codes, trim=32),
        "override": code_arguments(stated_codes),
    }

    # Targets between two codes, each order and the final code from the conductance tables
    for name, (fraction, steps, final_nearest) in BETWEEN.items():
        r_prec = between_rprec(values, fraction)
        codes = expected_codes(values, steps * step, r_prec)
        print(f"{name}: rprec {r_prec:.2f} ohm, {codes['residual_steps']:.2f} trim step left, "
              f"pcal balance {codes['pcal_balance']:.2f} half codes {codes['p_halves']} found {codes['pcal']}, "
              f"ncal balance {codes['ncal_balance']:.2f} half codes {codes['n_halves']} found {codes['ncal']}, "
              f"threshold margin {codes['margin']:.2f} code")
        nearest_found = codes["pcal"] == codes["pcal_nearest"] and codes["ncal"] == codes["ncal_nearest"]
        if nearest_found != final_nearest:
            raise SystemExit(f"logic: {name} is listed as {'' if final_nearest else 'not '}finding the nearest "
                             f"codes, but the rule gives {codes['pcal']} {codes['ncal']} against "
                             f"{codes['pcal_nearest']} {codes['ncal_nearest']}")
        arguments[name] = [f"+cmp_offset={steps * step:.6e}", f"+rprec_ohm={r_prec:.4f}",
                           f"+near_pcal={codes['pcal_nearest']}", f"+near_ncal={codes['ncal_nearest']}",
                           f"+balance_pcal={codes['pcal_balance']:.4f}",
                           f"+balance_ncal={codes['ncal_balance']:.4f}", f"+final_nearest={int(final_nearest)}"
                           ] + code_arguments(codes)
    chosen = [name.strip() for name in args.cases.split(",") if name.strip()]
    for name in chosen:
        if name not in CASES:
            raise SystemExit(f"logic: unknown case {name}")

    build_seconds = build(folder)
    print(f"build_wall_s = {build_seconds:.1f}")

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        held = pool.submit(held_settle, folder / "settle_held", params) if "settle_held" in chosen else None
        runs = list(pool.map(lambda name: run_case(folder, name, common + arguments[name]),
                             [name for name in chosen if name != "settle_held"]))
        if held:
            runs.append(held.result())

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
