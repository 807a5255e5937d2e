#!/usr/bin/env python3
"""Impedance calibration on transistors over the mismatch run, at one corner.

Each sample draws every transistor's threshold offset from its seed and runs gilda_zcal's algorithm on
the transistor replicas, vref and comparator, one ngspice decision at a time. The recorded decisions are
then played into gilda_zcal itself in Icarus, which must reach the same codes. Both driver sides are
measured at the found codes, and the comparator's offset left after the trim.
"""

import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import fits, mismatch  # noqa: E402
from meas.zout import NOMINAL_OHM, error_pct, sweep_impedance  # noqa: E402

TEMPLATES = ROOT / "bench/zcal"
LOGIC = ["bench/zcal/replay.sv", "rtl/gilda_zcal.sv", "rtl/gilda_sync.sv"]
LEVELS = ["lane/drv.sp"]
CELLS = ["replica", "unit", "cmp", "vref", "keeper"]

SAMPLES = 30
RPREC = 1550.0
# the comparator's input pair, and the extra sample at ss with a 2-sigma offset between them
INPUT_PAIR = ("xcmp.nina", "xcmp.ninb")
PAIR_SIGMA = mismatch.SIGMA * math.sqrt(2.0)
EXTRA_SAMPLE_CORNERS = ("ss",)

# gilda_zcal's own constants
SPREAD_MAX = 4
RESET_CODES = {"pcal": 32, "ncal": 32, "trim": 32}

# one decision: the clock rises once the inputs have settled, and the output is read 1 ns later
DECISION_DELAY = 0.1e-9
DECISION_READ = 1.1e-9
# A decision whose transient stops is run again at the next smaller largest step.
DECISION_STEPS = ("5p", "2p", "1p")

# the search for the offset left after the trim, about the inputs' own difference
OFFSET_RANGE = 12e-3
OFFSET_STEPS = 8

# load sweep about the operating point, where the side carries vdd/4 across its 50 ohm
SWEEP_HALF = 2e-3

RUN_MINUTES = 10
PLACEHOLDER = re.compile(r"@(\w+)@")


class BenchFailed(Exception):
    pass


def filled(template, values):
    text = (TEMPLATES / template).read_text()
    missing = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise BenchFailed(f"bench/zcal/{template}: no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match[1]]), text)


def simulate(folder, name, text, minutes=RUN_MINUTES):
    """Runs one deck with one ngspice thread and returns its log and CPU time."""
    deck = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = str(folder.parent)
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        timed_out = threading.Event()
        timer = threading.Timer(minutes * 60, lambda: (timed_out.set(), process.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if timed_out.is_set():
        raise BenchFailed(f"the {name} run passed its {minutes} minutes; see {log_path}")
    text = log_path.read_text(errors="replace").replace("\r", "\n")
    found = fits.ERROR_LINE.search(text)
    if process.returncode or found:
        reason = found[0].strip() if found else f"exit {process.returncode}"
        raise BenchFailed(f"the {name} run failed ({reason}); see {log_path}")
    return text, usage.ru_utime + usage.ru_stime


class Session:
    """One interactive ngspice holding one deck, driven a command at a time through its pipe."""

    MARK = "zcal_command_done"

    def __init__(self, folder, name, text):
        self.name = name
        self.log = open(folder / f"{name}.log", "w")
        (folder / f"{name}.sp").write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parent))
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        bufsize=1, env=environment)
        self.command(f"source {name}.sp")

    def command(self, line):
        self.process.stdin.write(f"{line}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                raise BenchFailed(f"ngspice of the {self.name} deck ended during {line!r}")
            self.log.write(text)
            if text.strip() == self.MARK:
                break
            lines.append(text.rstrip())
        found = fits.ERROR_LINE.search("\n".join(lines))
        if found:
            raise BenchFailed(f"the {self.name} deck failed at {line!r} ({found[0].strip()})")
        return lines

    def value(self, expression):
        for line in self.command(f"print {expression}"):
            words = line.split("=")
            if len(words) == 2 and words[0].strip() == expression.lower():
                number = float(words[1])
                if math.isfinite(number):
                    return number
        raise BenchFailed(f"the {self.name} deck printed no value of {expression}")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        self.log.close()


class Circuits:
    """The sample's replicas and comparator, with the controls that gilda_zcal drives."""

    def __init__(self, context, folder, copies, names, vdd):
        setup = f".include {context['header']}"
        self.vdd = vdd
        self.rerun = 0
        self.replica = Session(folder, "replica", filled("replica.sp", {
            "setup": setup + "\n" + copies, "vref": names["xvref"], "replica": names["xreplica"],
            "rprec": RPREC}))
        self.comparator = Session(folder, "decide", filled("decide.sp", {
            "setup": setup + "\n" + copies, "vref": names["xvref"], "replica": names["xreplica"],
            "cmp": names["xcmp"], "rprec": RPREC, "clock_delay": DECISION_DELAY}))

    def bits(self, session, prefix, code, width):
        for bit in range(width):
            session.command(f"alter v{prefix}{bit} {self.vdd * ((code >> bit) & 1):.6g}")

    def select(self, session, zero, sel, pcode, pcode_up, ncode, ncode_up):
        self.bits(session, "pa", pcode, 6)
        self.bits(session, "pb", pcode_up, 6)
        self.bits(session, "na", ncode, 6)
        self.bits(session, "nb", ncode_up, 6)
        session.command(f"alter vzero {self.vdd * zero:.6g}")
        session.command(f"alter vsel {self.vdd * sel:.6g}")

    def decide(self, zero, sel, swap, pcode, pcode_up, ncode, ncode_up, trim):
        self.select(self.comparator, zero, sel, pcode, pcode_up, ncode, ncode_up)
        return self.compare(swap, trim)

    def compare(self, swap, trim, shift=0.0):
        self.bits(self.comparator, "t", trim, 6)
        self.comparator.command(f"alter vswap {self.vdd * swap:.6g}")
        self.comparator.command(f"alter vshift {shift:.9g}")
        for step in DECISION_STEPS:
            try:
                self.comparator.command(f"tran {step} {DECISION_READ + DECISION_DELAY:.6g} 0 {step}")
                break
            except BenchFailed:
                if step == DECISION_STEPS[-1]:
                    raise
                self.rerun += 1
        out = self.comparator.value("v(out)[length(v(out)) - 1]")
        return int(out > self.vdd / 2)

    def code_step(self, sel, pcal, ncal):
        """The replica node's move for one code up on both units, at the found codes."""
        levels = []
        for up in (0, 1):
            pcode, ncode = (pcal, min(ncal + up, 63)) if sel else (min(pcal + up, 63), ncal)
            self.bits(self.replica, "pa", pcode, 6)
            self.bits(self.replica, "pb", pcode, 6)
            self.bits(self.replica, "na", ncode, 6)
            self.bits(self.replica, "nb", ncode, 6)
            self.replica.command("alter vzero 0")
            self.replica.command(f"alter vsel {self.vdd * sel:.6g}")
            self.replica.command("op")
            levels.append(self.replica.value("v(node)"))
        return abs(levels[1] - levels[0])

    def offset_left(self, trim, zero, sel, pcode, ncode):
        """The comparator's input offset at the found trim, as one of the calibration's phases selects
        its input, by bisection on inn about the inputs' own difference.

        Out goes high where v(node) - v(inn) + offset > 0, so the offset is the shift of inn that
        balances it less the node's own distance from vref.
        """
        self.select(self.comparator, zero, sel, pcode, pcode, ncode, ncode)
        self.comparator.command("alter vshift 0")
        self.comparator.command("op")
        apart = self.comparator.value("v(node)") - self.comparator.value("v(vref)")
        low, high = apart - OFFSET_RANGE, apart + OFFSET_RANGE
        if not self.compare(0, trim, low) or self.compare(0, trim, high):
            raise BenchFailed(f"the offset left after the trim is outside +-{OFFSET_RANGE * 1e3:.0f} mV")
        for _ in range(OFFSET_STEPS):
            between = (low + high) / 2
            if self.compare(0, trim, between):
                low = between
            else:
                high = between
        return (low + high) / 2 - apart

    def close(self):
        self.replica.close()
        self.comparator.close()


def gilda_zcal(decide):
    """gilda_zcal's algorithm, decision for decision: trim, then pcal and ncal in both input orders.

    decide(zero, sel, swap, pcode, pcode_up, ncode, ncode_up, trim) returns the comparator's output.
    Returns the codes, the failure flag and the decisions with their controls.
    """
    record = []
    codes = dict(RESET_CODES)

    def ask(zero, sel, swap, pcode, pcode_up, ncode, ncode_up, trim):
        out = decide(zero, sel, swap, pcode, pcode_up, ncode, ncode_up, trim)
        record.append((zero, sel, swap, pcode, pcode_up, ncode, ncode_up, trim, out))
        return out

    def order(sel, swap, trim):
        work = 0
        for bit in range(5, -1, -1):
            trial = work | (1 << bit)
            pcode, ncode = (codes["pcal"], trial) if sel else (trial, codes["ncal"])
            above = ask(0, sel, swap, pcode, pcode, ncode, ncode, trim) ^ swap
            if above == bool(sel):
                work = trial
        upper = min(work + 1, 63)
        if sel:
            above = ask(0, 1, swap, codes["pcal"], codes["pcal"], work, upper, trim) ^ swap
            keep = above
        else:
            above = ask(0, 0, swap, work, upper, codes["ncal"], codes["ncal"], trim) ^ swap
            keep = not above
        return (upper if keep else work), 2 * work + int(keep)

    def bad(first, second):
        return first in (0, 63) or second in (0, 63) or abs(first - second) > SPREAD_MAX

    orders = {}
    for attempt in range(2):
        work = 0
        for bit in range(5, -1, -1):
            trial = work | (1 << bit)
            if ask(1, 0, 0, codes["pcal"], codes["pcal"], codes["ncal"], codes["ncal"], trial):
                work = trial
        codes["trim"] = work

        (p0, h0), (p1, h1) = order(0, 0, work), order(0, 1, work)
        orders["pcal"] = (p0, p1)
        if bad(p0, p1):
            continue
        codes["pcal"] = (h0 + h1 + 3) >> 2

        (n0, g0), (n1, g1) = order(1, 0, work), order(1, 1, work)
        orders["ncal"] = (n0, n1)
        if bad(n0, n1):
            continue
        codes["ncal"] = (g0 + g1 + 3) >> 2
        return codes, False, attempt, orders, record
    return codes, True, 1, orders, record


def replayed(context, folder, record, codes, failed):
    """Plays the recorded decisions into gilda_zcal in Icarus, which must ask the same and end the same."""
    lines = [" ".join(str(int(value)) for value in step) for step in record]
    (folder / "decisions.txt").write_text("\n".join(lines) + "\n")
    expected = f"{codes['pcal']} {codes['ncal']} {codes['trim']} {int(failed)}"
    run = subprocess.run(["vvp", "-n", str(context["image"]), f"+decisions={folder / 'decisions.txt'}",
                          f"+count={len(record)}", f"+expected={expected}"],
                         cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "replay.log").write_text(run.stdout + run.stderr)
    result = re.search(r"^replay mismatches = (\d+)$", run.stdout, re.M)
    if run.returncode or not result:
        raise BenchFailed(f"the replay in Icarus did not finish; see {folder / 'replay.log'}")
    return int(result[1])


def calibrate(context, index, seed):
    folder = context["folder"] / f"sample_{index:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = context["corner"]["vdd"]
    overrides = {}
    if index >= SAMPLES:
        overrides = {INPUT_PAIR[0]: PAIR_SIGMA, INPUT_PAIR[1]: -PAIR_SIGMA}
    setup = f".include {context['header']}"

    # calibration, a decision at a time
    copies, names, _ = mismatch.flattened(
        context["cells"], {"xvref": "vref", "xreplica": "replica", "xcmp": "cmp"}, seed, overrides)
    circuits = Circuits(context, folder, copies, names, vdd)
    try:
        codes, failed, retried, orders, record = gilda_zcal(circuits.decide)
        code_volts = min(circuits.code_step(0, codes["pcal"], codes["ncal"]),
                         circuits.code_step(1, codes["pcal"], codes["ncal"]))
        # offset left in the trim's own phase and in both replicas' phases at the found codes
        residuals = {phase: circuits.offset_left(codes["trim"], zero, sel, codes["pcal"], codes["ncal"])
                     for phase, zero, sel in (("trim", 1, 0), ("pcal", 0, 0), ("ncal", 0, 1))}
        residual = max(residuals.values(), key=abs)
        reruns = circuits.rerun
    finally:
        circuits.close()
    mismatches = replayed(context, folder, record, codes, failed)
    if mismatches:
        raise BenchFailed(f"sample {index}: gilda_zcal in Icarus disagrees with the bench's algorithm "
                          f"at {mismatches} points; see {folder / 'replay.log'}")
    pcal, ncal, trim = codes["pcal"], codes["ncal"], codes["trim"]
    order_text = " ".join(str(code) for pair in orders.values() for code in pair)
    spread = max(abs(first - second) for first, second in orders.values())

    # sides and replica step at the found codes
    side_copies, side_names, _ = mismatch.flattened(
        context["cells"], {"xsidep": "drv", "xsiden": "drv"}, seed)
    current = vdd / 4 / NOMINAL_OHM
    simulate(folder, "impedance", filled("impedance.sp", {
        "setup": setup + "\n" + side_copies, "pcal": pcal, "ncal": ncal, "sidep": side_names["xsidep"],
        "siden": side_names["xsiden"], "vdd": vdd, "folder": folder,
        "high_from": current - SWEEP_HALF, "high_to": current + SWEEP_HALF,
        "low_from": -current - SWEEP_HALF, "low_to": -current + SWEEP_HALF}))
    impedance = {}
    for side in ("p", "n"):
        for state, middle in (("high", current), ("low", -current)):
            try:
                impedance[f"{side}_{state}"] = sweep_impedance(
                    folder / f"zout_{side}_{state}.txt", "i-sweep", f"v(pad{side})",
                    at=(middle - SWEEP_HALF, middle + SWEEP_HALF), tolerance=1e-9)
            except ValueError as problem:
                raise BenchFailed(f"sample {index}: {problem}") from None

    if code_volts <= 0:
        raise BenchFailed(f"sample {index}: the replica moved {code_volts} V for one code")

    errors = {key: error_pct(value) for key, value in impedance.items()}
    return {"sample": index, "seed": seed, "done": int(not failed), "retried": retried, "pcal": pcal,
            "ncal": ncal, "trim": trim, "orders": order_text, "order_spread_codes": spread,
            "decisions": len(record), "reruns": reruns,
            **{f"zout_{key}_ohm": value for key, value in impedance.items()},
            "worst_error_pct": max(errors.values(), key=abs),
            **{f"offset_left_{phase}_mv": value * 1e3 for phase, value in residuals.items()},
            "offset_left_mv": residual * 1e3, "code_mv": code_volts * 1e3,
            "offset_left_codes": residual / code_volts}


def setup(args):
    if os.environ.get("SIGNOFF_HEADER"):
        corner, header, netlist = fits.signoff_setup()
        folder = Path(args.folder or os.environ["SIGNOFF_DIR"]).resolve()
    else:
        corner = fits.corner_from_limits(args.corner or "tt")
        folder = Path(args.folder or ROOT / "build/zcal" / corner["name"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = fits.own_setup(corner, folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise SystemExit("zcal: PDK_ROOT is not set")
        spiceinit.write_text("set num_threads=1\nset ng_nomodcheck\n"
                             f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    texts = [Path(path).read_text(errors="replace") for path in netlist]
    texts += [(ROOT / path).read_text() for path in LEVELS]
    return {"corner": corner, "header": header, "folder": folder, "cells": mismatch.library(texts)}


def compiled(folder):
    image = folder / "replay.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "zcal_replay", "-o", str(image)]
                           + [str(ROOT / path) for path in LOGIC],
                           cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise SystemExit(f"zcal: iverilog failed; see {folder / 'iverilog.log'}")
    return image


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, or build/zcal/CORNER)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples, from seed 0 up")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("ZCAL_WORKERS", "3")),
                        help="ngspice runs at once, one thread each")
    args = parser.parse_args()

    context = setup(args)
    context["image"] = compiled(context["folder"])
    indices = list(range(args.samples))
    if context["corner"]["name"] in EXTRA_SAMPLE_CORNERS and args.samples == SAMPLES:
        indices.append(SAMPLES)

    stop = threading.Event()

    def run(index):
        if stop.is_set():
            raise BenchFailed(f"sample {index} was not started after an earlier failure")
        try:
            return calibrate(context, index, seed=index)
        except (BenchFailed, mismatch.MismatchError):
            stop.set()
            raise

    try:
        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
            results = list(pool.map(run, indices))
    except (BenchFailed, mismatch.MismatchError) as failure:
        raise SystemExit(f"zcal: {failure}") from None

    table = context["folder"] / "samples.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(results[0]))
        writer.writeheader()
        writer.writerows(results)

    print("sample pcal ncal trim orders zout_p_high zout_p_low zout_n_high zout_n_low offset_codes")
    for row in results:
        print(f"{row['sample']:6d} {row['pcal']:4d} {row['ncal']:4d} {row['trim']:4d} {row['orders']:>11} "
              f"{row['zout_p_high_ohm']:.2f} {row['zout_p_low_ohm']:.2f} {row['zout_n_high_ohm']:.2f} "
              f"{row['zout_n_low_ohm']:.2f} {row['offset_left_codes']:+.2f}")
    worst = max(results, key=lambda row: abs(row["worst_error_pct"]))
    worst_offset = max(results, key=lambda row: abs(row["offset_left_codes"]))
    print(f"zout_error_pct = {abs(worst['worst_error_pct']):.3f}")
    print(f"zout_worst_sample = {worst['sample']}")
    print(f"samples = {sum(row['done'] for row in results)}")
    print(f"calibration_failures = {sum(1 - row['done'] for row in results)}")
    print(f"order_spread_codes = {max(row['order_spread_codes'] for row in results)}")
    print(f"offset_left_codes = {abs(worst_offset['offset_left_codes']):.3f}")
    print(f"offset_left_mv = {abs(worst_offset['offset_left_mv']):.3f}")
    print(f"decisions_rerun = {sum(row['reruns'] for row in results)}")
    print(f"pcal_min = {min(row['pcal'] for row in results)}")
    print(f"pcal_max = {max(row['pcal'] for row in results)}")
    print(f"ncal_min = {min(row['ncal'] for row in results)}")
    print(f"ncal_max = {max(row['ncal'] for row in results)}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
