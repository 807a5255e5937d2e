#!/usr/bin/env python3
"""Impedance calibration on transistors over the mismatch run, at one corner.

Each sample draws every transistor's threshold offset from its seed and runs gilda_zcal's algorithm on
the transistor replicas, vref and comparator, one ngspice decision at a time. The recorded decisions are
then played into gilda_zcal itself in Icarus, which must reach the same codes. Both driver sides are
measured at the found codes and one code either side, with every unit driving the same way and in the
lane's steady states, and the comparator's offset left after the trim.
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

from bench import fits, mismatch, wire_load  # noqa: E402
from meas.zout import NOMINAL_OHM, best_codes, paired_sweep_impedances, worst_error_pct  # noqa: E402

TEMPLATES = ROOT / "bench/zcal"
LOGIC = ["bench/zcal/replay.sv", "rtl/gilda_zcal.sv", "rtl/gilda_sync.sv"]
LEVELS = ["lane/drv.sp"]
CELLS = ["replica", "unit", "cmp", "vref", "keeper", "predrv"]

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
# The transient stops as soon as both comparator outputs and the latch's output sit within a tenth of
# vdd of their rails, because nothing moves from there until the clock falls. Every step up to that
# point is the one a run to the read time takes, so the decision is the same. At tt the transient then
# takes about two thirds of the Newton iterations. At ss, where decisions settle near 1 ns, it saves less.
SETTLED = 0.1
# A decision whose transient stops is run again at the next smaller largest step.
DECISION_STEPS = ("5p", "2p", "1p")

# The search for the offset left after the trim, about the inputs' own difference. It is taken in
# the trim's own phase only: with the replicas' phases as well (commit 8417efd) the three agreed
# within 0.38 mV at ss and 0.66 mV at ff, and they cost 20 of a sample's 64 decisions. The offset
# left lies within one trim step (under 2.7 mV), so +-4 mV brackets it.
OFFSET_RANGE = 4e-3
OFFSET_STEPS = 6

# load sweep about the operating point, where the side carries vdd/4 across its 50 ohm
SWEEP_HALF = 2e-3

# The lane's emphasis codes (rise, fall) as the lane bench trained them on the model at each corner in
# the CI run of f20ecf5, read back from its registers. Benches share no results, so they are stated
# here, and a crossed corner takes its process corner's. The steady states do not depend on them: a
# rise unit holds side P low and side N high whether or not its bit is set, and a fall unit the
# opposite, so 47 units drive the state and 15 the other way.
TRAINED_EMPHASIS = {"tt": (11, 15), "ss": (11, 15), "ff": (11, 15)}
JUNCTION_OHM = 50.0
LOOP_OPEN_OHM = 1e12
# the sides' states (P, N) in the lane's steady high (1) and steady low (0)
LEVEL_STATES = {1: ("high", "low"), 0: ("low", "high")}

# Behind the predriver, KLU takes a sixth of the time that sparse with gmin stepping takes, and source
# stepping alone failed on some points at ss. A point that fails runs again on the second deck. The
# predriver deck costs about as much as the rest of a sample, so it runs on the first sample only.
TRAFFIC_OPTIONS = (".options rshunt=1e10 klu", ".options rshunt=1e10 noopiter")
PREDRIVER_TOLERANCE_PCT = 0.1

# Judgements of the best codes: the lane's own steady states alone, every unit driving alike alone, and
# the worse of the two at each code (a minimax, which the calibration's balance point sits nearest).
FIGURES = ("bench", "traffic")
JUDGEMENTS = {"lane_states": ("traffic",), "all_units": ("bench",), "worst_of_both": ("bench", "traffic")}

PLACEHOLDER = re.compile(r"@(\w+)@")


class BenchFailed(Exception):
    pass


def filled(template, values):
    text = (TEMPLATES / template).read_text()
    missing = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise BenchFailed(f"bench/zcal/{template}: no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match[1]]), text)


class Session:
    """One interactive ngspice holding one deck, driven a command at a time through its pipe."""

    MARK = "zcal_command_done"

    def __init__(self, folder, name, text):
        self.name = name
        self.values = {}
        self.log = open(folder / f"{name}.log", "w")
        (folder / f"{name}.sp").write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parent))
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        bufsize=1, env=environment)
        self.command(f"source {name}.sp")

    def alter(self, name, text):
        """Sets a source to the value text, skipping the command when it already holds it."""
        if self.values.get(name) != text:
            self.command(f"alter {name} {text}")
            self.values[name] = text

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


def not_converged(lines):
    """ngspice ends a transient that lost convergence and one that met a stop condition alike, with
    "simulation interrupted"; only the second names the condition it met."""
    text = "\n".join(lines)
    return "simulation interrupted" in text and "condition met" not in text


class Circuits:
    """The sample's replicas and comparator, with the controls that gilda_zcal drives."""

    def __init__(self, context, folder, copies, names, vdd):
        setup = f".include {context['header']}"
        self.vdd = vdd
        self.rerun = 0
        self.skip_newton = False
        self.replica = Session(folder, "replica", filled("replica.sp", {
            "setup": setup + "\n" + copies, "vref": names["xvref"], "replica": names["xreplica"],
            "rprec": RPREC}))
        self.comparator = Session(folder, "decide", filled("decide.sp", {
            "setup": setup + "\n" + copies, "vref": names["xvref"], "replica": names["xreplica"],
            "cmp": names["xcmp"], "rprec": RPREC, "clock_delay": DECISION_DELAY}))
        low, high = SETTLED * vdd, (1 - SETTLED) * vdd
        self.comparator.command(f"stop when v(xcmp.oa) < {low:.6g} when v(xcmp.ob) > {high:.6g} "
                                f"when v(out) > {high:.6g}")
        self.comparator.command(f"stop when v(xcmp.ob) < {low:.6g} when v(xcmp.oa) > {high:.6g} "
                                f"when v(out) < {low:.6g}")

    def bits(self, session, prefix, code, width):
        for bit in range(width):
            session.alter(f"v{prefix}{bit}", f"{self.vdd * ((code >> bit) & 1):.6g}")

    def select(self, session, zero, sel, pcode, pcode_up, ncode, ncode_up):
        self.bits(session, "pa", pcode, 6)
        self.bits(session, "pb", pcode_up, 6)
        self.bits(session, "na", ncode, 6)
        self.bits(session, "nb", ncode_up, 6)
        session.alter("vzero", f"{self.vdd * zero:.6g}")
        session.alter("vsel", f"{self.vdd * sel:.6g}")

    def decide(self, zero, sel, swap, pcode, pcode_up, ncode, ncode_up, trim, trim_half):
        self.select(self.comparator, zero, sel, pcode, pcode_up, ncode, ncode_up)
        return self.compare(swap, trim, trim_half=trim_half)

    def compare(self, swap, trim, shift=0.0, trim_half=0):
        self.bits(self.comparator, "t", trim, 6)
        self.comparator.alter("vth", f"{self.vdd * trim_half:.6g}")
        self.comparator.alter("vswap", f"{self.vdd * swap:.6g}")
        self.comparator.alter("vshift", f"{shift:.9g}")
        end = DECISION_READ + DECISION_DELAY
        for step in DECISION_STEPS:
            try:
                lines = self.comparator.command(f"tran {step} {end:.6g} 0 {step}")
                if not_converged(lines):
                    raise BenchFailed(f"a decision's transient did not converge at a {step} step")
                break
            except BenchFailed:
                if step != DECISION_STEPS[-1]:
                    self.rerun += 1
                    continue
                if self.skip_newton:
                    raise

                # Every step failed (seen at ff with doubled wire, where the plain Newton start leaves
                # gmin stepping nowhere to go). optran 1 1 1 skips that start, so gmin stepping finds
                # the point. It stays set for the rest of the sample, which would otherwise stop here.
                self.comparator.command("optran 1 1 1 1p 2n 100p")
                self.skip_newton = True
                step = DECISION_STEPS[0]
                lines = self.comparator.command(f"tran {step} {end:.6g} 0 {step}")
                if not_converged(lines):
                    raise BenchFailed("a decision's transient did not converge without the plain Newton start either")
        out = self.comparator.value("v(out)[length(v(out)) - 1]")
        if self.comparator.value("time[length(time) - 1]") < end * (1 - 1e-6):
            self.settled(out)
        return int(out > self.vdd / 2)

    def settled(self, out):
        """A transient that ended before the read time must have stopped on a settled decision."""
        low, high = SETTLED * self.vdd, (1 - SETTLED) * self.vdd
        outputs = [self.comparator.value(f"v(xcmp.{name})[length(v(xcmp.{name})) - 1]") for name in ("oa", "ob")]
        if not (max(outputs) > high and min(outputs) < low and (out > high or out < low)
                and (out > high) == (outputs[0] < low)):
            raise BenchFailed(f"a decision's transient ended early and unsettled (oa {outputs[0]:.4g} V, "
                              f"ob {outputs[1]:.4g} V, out {out:.4g} V)")

    def code_step(self, sel, pcal, ncal):
        """The replica node's move for one code up on both units, at the found codes."""
        levels = []
        for up in (0, 1):
            pcode, ncode = (pcal, min(ncal + up, 63)) if sel else (min(pcal + up, 63), ncal)
            self.bits(self.replica, "pa", pcode, 6)
            self.bits(self.replica, "pb", pcode, 6)
            self.bits(self.replica, "na", ncode, 6)
            self.bits(self.replica, "nb", ncode, 6)
            self.replica.alter("vzero", "0")
            self.replica.alter("vsel", f"{self.vdd * sel:.6g}")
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
        self.comparator.alter("vshift", "0")
        self.comparator.command("op")
        apart = self.comparator.value("v(node)") - self.comparator.value("v(vref)")
        bounds = (apart - OFFSET_RANGE, apart + OFFSET_RANGE)
        low, high = bounds
        for _ in range(OFFSET_STEPS):
            between = (low + high) / 2
            if self.compare(0, trim, between):
                low = between
            else:
                high = between

        # Decisions on both sides of the offset bracket it, so a bound's own decision is taken only
        # when every decision fell on one side.
        below = low == bounds[0] and not self.compare(0, trim, low)
        above = high == bounds[1] and self.compare(0, trim, high)
        if below or above:
            raise BenchFailed(f"the offset left after the trim is outside +-{OFFSET_RANGE * 1e3:.0f} mV")
        return (low + high) / 2 - apart

    def close(self):
        self.replica.close()
        self.comparator.close()


def gilda_zcal(decide):
    """gilda_zcal's algorithm, decision for decision: trim, then pcal and ncal in both input orders.

    decide(zero, sel, swap, pcode, pcode_up, ncode, ncode_up, trim, trim_half) returns the comparator's
    output.
    Returns the codes, the failure flag and the decisions with their controls.
    """
    record = []
    codes = dict(RESET_CODES)

    def ask(zero, sel, swap, pcode, pcode_up, ncode, ncode_up, trim, trim_half=0):
        out = decide(zero, sel, swap, pcode, pcode_up, ncode, ncode_up, trim, trim_half)
        record.append((zero, sel, swap, pcode, pcode_up, ncode, ncode_up, trim, trim_half, out))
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

        # nearest code: one more decision with the half element on, at work + 1/2
        if ask(1, 0, 0, codes["pcal"], codes["pcal"], codes["ncal"], codes["ncal"], work, 1):
            work = min(work + 1, 63)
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

    # calibration, a decision at a time
    copies, names, _ = mismatch.flattened(
        context["cells"], {"xvref": "vref", "xreplica": "replica", "xcmp": "cmp"}, seed, overrides)
    circuits = Circuits(context, folder, copies, names, vdd)
    try:
        codes, failed, retried, orders, record = gilda_zcal(circuits.decide)
        code_volts = min(circuits.code_step(0, codes["pcal"], codes["ncal"]),
                         circuits.code_step(1, codes["pcal"], codes["ncal"]))
        # offset left in the trim's own phase
        residuals = {"trim": circuits.offset_left(codes["trim"], 1, 0, codes["pcal"], codes["ncal"])}
        residual = max(residuals.values(), key=abs)
        reruns = circuits.rerun
        skip_newton = int(circuits.skip_newton)
    finally:
        circuits.close()
    mismatches = replayed(context, folder, record, codes, failed)
    if mismatches:
        raise BenchFailed(f"sample {index}: gilda_zcal in Icarus disagrees with the bench's algorithm "
                          f"at {mismatches} points; see {folder / 'replay.log'}")
    pcal, ncal, trim = codes["pcal"], codes["ncal"], codes["trim"]
    order_text = " ".join(str(code) for pair in orders.values() for code in pair)
    spread = max(abs(first - second) for first, second in orders.values())

    if code_volts <= 0:
        raise BenchFailed(f"sample {index}: the replica moved {code_volts} V for one code")

    # sides at the found codes and one code either side
    sides = Sides(context, folder, seed, predriver=index == 0)
    try:
        found = sides.measured(pcal, ncal)
        predriver_pct = sides.predriver_check(pcal, ncal, found) if index == 0 else math.nan
        if abs(predriver_pct) > PREDRIVER_TOLERANCE_PCT:
            raise BenchFailed(f"sample {index}: behind the predriver the lane's states differ by "
                              f"{predriver_pct:+.3f} % from the gate levels")
        neighbours = {}
        for name, code in (("pcal", pcal), ("ncal", ncal)):
            for step in (-1, 1):
                if 0 <= code + step <= 63:
                    codes_here = {"pcal": pcal, "ncal": ncal, name: code + step}
                    state = "high" if name == "pcal" else "low"
                    neighbours[name, code + step] = sides.measured(
                        codes_here["pcal"], codes_here["ncal"], (state,), found["current"])
        traffic_reruns = sides.reruns
    except ValueError as problem:
        raise BenchFailed(f"sample {index}: {problem}") from None
    finally:
        sides.close()

    bench_error = worst_error_pct(found["bench"])
    traffic_error = worst_error_pct(found["traffic"])
    sweep = {}
    for name, code, state in (("pcal", pcal, "high"), ("ncal", ncal, "low")):
        for figure in FIGURES:
            sweep[name, figure] = {}
            for other in (code - 1, code, code + 1):
                result = found if other == code else neighbours.get((name, other))
                if result:
                    sweep[name, figure][other] = worst_error_pct(
                        [value for key, value in result[figure].items() if key.endswith(state)])
    try:
        judged = best_columns(sweep, pcal, ncal)
    except ValueError as problem:
        raise BenchFailed(f"sample {index}: {problem}") from None
    signed = {f"{figure}_{name}_errors_pct": " ".join(
                  f"{sweep[name, figure][other]:+.3f}" if other in sweep[name, figure] else "nan"
                  for other in (code - 1, code, code + 1))
              for name, code in (("pcal", pcal), ("ncal", ncal)) for figure in FIGURES}

    return {"sample": index, "seed": seed, "done": int(not failed), "retried": retried, "pcal": pcal,
            "ncal": ncal, "trim": trim, "orders": order_text, "order_spread_codes": spread,
            "decisions": len(record), "reruns": reruns, "without_newton_start": skip_newton,
            "traffic_reruns": traffic_reruns, "predriver_check_pct": predriver_pct,
            **{f"zout_{key}_ohm": value for key, value in found["bench"].items()},
            **{f"traffic_{key}_ohm": value for key, value in found["traffic"].items()},
            "traffic_ma": found["current"] * 1e3, "bench_error_pct": bench_error, "traffic_error_pct": traffic_error,
            "worst_error_pct": max(bench_error, traffic_error, key=abs),
            **judged, **signed,
            **{f"offset_left_{phase}_mv": value * 1e3 for phase, value in residuals.items()},
            "offset_left_mv": residual * 1e3, "code_mv": code_volts * 1e3,
            "offset_left_codes": residual / code_volts}


def best_columns(sweep, pcal, ncal):
    """The best pcal and ncal under every judgement, and whether the found codes are the best.

    sweep holds, for each of pcal and ncal and each figure, the signed error (the side furthest from
    50 ohm in the code's own state) at the found code and at the neighbours that were measured.
    """
    columns = {}
    for judgement, figures in JUDGEMENTS.items():
        on_best = True
        for name, code in (("pcal", pcal), ("ncal", ncal)):
            measured = [sweep[name, figure] for figure in figures]
            if any(code not in errors for errors in measured) or any(set(errors) != set(measured[0])
                                                                     for errors in measured):
                raise ValueError(f"{name} {code}: the figures {', '.join(figures)} were not measured "
                                 f"at the same codes, the found code among them")
            best = best_codes({other: max(abs(errors[other]) for errors in measured) for other in measured[0]})
            columns[f"best_{name}_{judgement}"] = " ".join(map(str, best))
            on_best = on_best and code in best
        columns[f"on_best_{judgement}"] = int(on_best)
    return columns


def best_code_counts(rows):
    """Samples on their best codes under each judgement, and how often a found code lies above or
    below its best."""
    counts = {f"best_{judgement}_samples": sum(row[f"on_best_{judgement}"] for row in rows)
              for judgement in JUDGEMENTS}
    for judgement in JUDGEMENTS:
        for name in ("pcal", "ncal"):
            best = [(row[name], [int(code) for code in row[f"best_{name}_{judgement}"].split()]) for row in rows]
            counts[f"{name}_above_best_{judgement}"] = sum(all(code > other for other in codes)
                                                           for code, codes in best)
            counts[f"{name}_below_best_{judgement}"] = sum(all(code < other for other in codes)
                                                           for code, codes in best)
    return counts


def sweep_from_row(row):
    """The sweep of one sample as samples.csv keeps it (errors at the code below, the found code and the
    code above, nan where a neighbour lies beyond the code range)."""
    sweep = {}
    for name in ("pcal", "ncal"):
        code = int(row[name])
        for figure in FIGURES:
            text = row.get(f"{figure}_{name}_errors_pct")
            values = (text or "").split()
            if len(values) != 3:
                raise ValueError(f"sample {row.get('sample')}: {figure}_{name}_errors_pct is {text!r}, "
                                 f"not three numbers")
            sweep[name, figure] = {}
            for other, value in zip((code - 1, code, code + 1), values):
                if value == "nan" and not 0 <= other <= 63:
                    continue
                try:
                    number = float(value)
                except ValueError:
                    number = math.nan
                if not math.isfinite(number):
                    raise ValueError(f"sample {row.get('sample')}: {figure}_{name}_errors_pct holds "
                                     f"{value!r} at code {other}")
                sweep[name, figure][other] = number
    return sweep


def recount(table):
    """The best-code figures of a samples.csv, recounted from its sweeps."""
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{table} holds no samples")
    judged = []
    for row in rows:
        try:
            pcal, ncal = int(row["pcal"]), int(row["ncal"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{table}: sample {row.get('sample')} has no found codes") from None
        judged.append({"pcal": pcal, "ncal": ncal, **best_columns(sweep_from_row(row), pcal, ncal)})
    return best_code_counts(judged), len(judged)


def set_bits(session, prefix, code, width, vdd, invert=False):
    for bit in range(width):
        level = ((code >> bit) & 1) ^ int(invert)
        session.command(f"alter v{prefix}{bit} {vdd * level:.6g}")


def emphasis_codes(corner_name):
    process = corner_name.split("_")[0]
    if process not in TRAINED_EMPHASIS:
        raise BenchFailed(f"no trained emphasis codes for corner {corner_name}")
    return TRAINED_EMPHASIS[process]


class Sides:
    """Both driver sides of a sample at DC, in the bench's state and in the lane's own.

    The bench's state has every unit of a side driving the same way with vdd/4 across the side. The
    lane's has each group's unit gates at the predriver's steady levels, and the pad current that the
    junction's loop carries in traffic. The predriver deck checks those levels at the trained codes.
    """

    def __init__(self, context, folder, seed, predriver=False):
        self.vdd = context["corner"]["vdd"]
        self.folder = folder
        copies, names, _ = mismatch.flattened(
            context["cells"], {"xsidep": "drv", "xsiden": "drv", "xpredrv": "predrv"}, seed)
        setup = f".include {context['header']}\n" + copies
        sides = {"setup": setup, "sidep": names["xsidep"], "siden": names["xsiden"]}
        self.sessions = []
        self.reruns = 0
        self.predrivers = []
        try:
            self.bench = self.opened("impedance", filled("impedance.sp", sides))
            self.lane = self.opened("lane_state", filled("lane_state.sp", sides))
            if predriver:
                emphasis = emphasis_codes(context["corner"]["name"])
                for number, options in enumerate(TRAFFIC_OPTIONS):
                    session = self.opened(f"traffic_{number}", filled("traffic.sp", {
                        **sides, "options": options, "predrv": names["xpredrv"]}))
                    set_bits(session, "rise", emphasis[0], 4, self.vdd)
                    set_bits(session, "fall", emphasis[1], 4, self.vdd)
                    self.predrivers.append(session)
        except BenchFailed:
            self.close()
            raise

    def opened(self, name, text):
        session = Session(self.folder, name, text)
        self.sessions.append(session)
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        return session

    def slopes(self, session, middles, name):
        """Both sides' impedances from one nested sweep of their loads about middles (amperes out of
        each pad, side P's load stepped inside side N's).

        Every DC analysis starts from a fresh operating point, which costs far more than the points that
        follow, so both sides share one. Each load still passes its middle point: a 4 mA jump straight to
        the far end converged 0.006 ohm away from the value that both paths reach with reltol 1e-4.
        """
        at = {}
        for side, middle in middles.items():
            low = round(middle - SWEEP_HALF, 9)
            at[side] = (low, low + 2 * SWEEP_HALF)
        path = self.folder / f"{name}.txt"

        # A sweep can drop its last point to rounding, so each runs half a step past it.
        session.command(" ".join(["dc"] + [f"iload{side} {at[side][0]:.9g} {at[side][1] + SWEEP_HALF / 2:.9g} "
                                           f"{SWEEP_HALF:.9g}" for side in ("p", "n")]))
        session.command(f"wrdata {path} v(padp) v(padn)")
        impedances = paired_sweep_impedances(path, "i-sweep", ("v(padp)", "v(padn)"), at["p"], at["n"],
                                             points=3, tolerance=1e-9)
        return dict(zip(("p", "n"), impedances))

    def measured(self, pcal, ncal, states=("high", "low"), current=None):
        """Each side's impedance in each state, in the bench's state and in the lane's own.

        The lane's pad current is found at these codes unless it is given.
        """
        tag = f"{pcal}_{ncal}"
        result = {"bench": {}}

        # every unit driving the same way, vdd/4 across the side
        set_bits(self.bench, "pu", pcal, 6, self.vdd, invert=True)
        set_bits(self.bench, "pd", ncal, 6, self.vdd)
        quarter = self.vdd / 4 / NOMINAL_OHM
        for state in states:
            self.bench.command(f"alter vgate {0 if state == 'high' else self.vdd:.6g}")
            sign = 1 if state == "high" else -1
            found = self.slopes(self.bench, {"p": sign * quarter, "n": sign * quarter}, f"zout_{state}_{tag}")
            for side, impedance in found.items():
                result["bench"][f"{side}_{state}"] = impedance

        result["current"], result["traffic"] = self.lane_impedance(
            self.lane, False, pcal, ncal, states, f"traffic_{tag}", current)
        return result

    def predriver_check(self, pcal, ncal, found):
        """The largest difference in percent between the lane's states behind the predriver and found's."""
        for session in self.predrivers:
            try:
                current, impedance = self.lane_impedance(session, True, pcal, ncal, ("high", "low"),
                                                         f"predriver_{pcal}_{ncal}")
                break
            except BenchFailed:
                if session is self.predrivers[-1]:
                    raise
                self.reruns += 1
        differences = [100 * (current / found["current"] - 1)]
        differences += [100 * (impedance[key] / value - 1) for key, value in found["traffic"].items()]
        return max(differences, key=abs)

    def lane_impedance(self, session, predriver, pcal, ncal, states, tag, traffic=None):
        """Each side's impedance in the lane's steady states, and the pad current in them."""
        result = {}
        if predriver:
            set_bits(session, "pcal", pcal, 6, self.vdd)
            set_bits(session, "ncal", ncal, 6, self.vdd)
        else:
            set_bits(session, "pu", pcal, 6, self.vdd, invert=True)
            set_bits(session, "pd", ncal, 6, self.vdd)
        if traffic is None:
            session.command(f"alter rjunction {JUNCTION_OHM:.6g}")
            loop = {}
            for level in (1, 0):
                self.hold(session, predriver, *LEVEL_STATES[level])
                session.command("op")
                loop[level] = (session.value("v(padp)") - session.value("v(padn)")) / JUNCTION_OHM
            if not loop[1] > 0 > loop[0]:
                raise BenchFailed(f"the lane's loop current is {loop[1]:.4g} A in steady high and "
                                  f"{loop[0]:.4g} A in steady low")

            # The module capacitors hold the pattern's mean, which lies midway between the two steady
            # states for a balanced pattern, so each state carries half the difference of the two.
            traffic = (loop[1] - loop[0]) / 2
        session.command(f"alter rjunction {LOOP_OPEN_OHM:.6g}")

        # With the loop open the sides share only the supplies, so on the unit gates both sides are held
        # in the same state and swept together. Behind the predriver side N follows side P's complement.
        if predriver:
            holds = [LEVEL_STATES[level] for level in (1, 0)
                     if any(state in states for state in LEVEL_STATES[level])]
        else:
            holds = [(state, state) for state in states]
        for held in holds:
            self.hold(session, predriver, *held)
            middles = {side: (1 if state == "high" else -1) * traffic for side, state in zip("pn", held)}
            found = self.slopes(session, middles, f"{tag}_p_{held[0]}_n_{held[1]}")
            for side, state in zip("pn", held):
                if state in states:
                    result[f"{side}_{state}"] = found[side]
        return traffic, result

    def hold(self, session, predriver, p_state, n_state):
        """Holds side P and side N in the given steady states.

        Behind the predriver side P follows m and side N its complement, so the states must differ.
        On the unit gates each side's main group has its own gate.
        """
        if predriver:
            if p_state == n_state:
                raise BenchFailed("behind the predriver both sides cannot hold the same state")
            level = int(p_state == "high")
            controls = {"m": level, "mb": 1 - level, "md": level, "mdb": 1 - level}
        else:
            controls = {"gpm": int(p_state != "high"), "gnm": int(n_state != "high")}
        for name, value in controls.items():
            session.command(f"alter v{name} {self.vdd * value:.6g}")

    def close(self):
        for session in self.sessions:
            session.close()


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
    parser.add_argument("--workers", type=int, default=int(os.environ.get("ZCAL_WORKERS", "4")),
                        help="ngspice runs at once, one thread each")
    parser.add_argument("--recount", metavar="CSV",
                        help="print the best-code figures of an earlier run's samples.csv and simulate nothing")
    args = parser.parse_args()

    if args.recount:
        try:
            counts, samples = recount(args.recount)
        except (OSError, ValueError) as problem:
            raise SystemExit(f"zcal: {problem}") from None
        for name, value in counts.items():
            print(f"{name} = {value}")
        print(f"samples = {samples}")
        return

    context = setup(args)
    wire = wire_load.required(context["header"], "zcal")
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

    print("sample pcal ncal trim orders zout_p_high zout_p_low zout_n_high zout_n_low "
          "traffic_p_high traffic_p_low traffic_n_high traffic_n_low best_pcal best_ncal "
          "(lane states, all units, worst of both) offset_codes")
    for row in results:
        best = {name: "/".join(row[f"best_{name}_{judgement}"].replace(" ", ",") for judgement in JUDGEMENTS)
                for name in ("pcal", "ncal")}
        print(f"{row['sample']:6d} {row['pcal']:4d} {row['ncal']:4d} {row['trim']:4d} {row['orders']:>11} "
              f"{row['zout_p_high_ohm']:.2f} {row['zout_p_low_ohm']:.2f} {row['zout_n_high_ohm']:.2f} "
              f"{row['zout_n_low_ohm']:.2f} {row['traffic_p_high_ohm']:.2f} {row['traffic_p_low_ohm']:.2f} "
              f"{row['traffic_n_high_ohm']:.2f} {row['traffic_n_low_ohm']:.2f} {best['pcal']:>8} "
              f"{best['ncal']:>8} {row['offset_left_codes']:+.2f}")
    worst = max(results, key=lambda row: abs(row["worst_error_pct"]))
    worst_bench = max(results, key=lambda row: abs(row["bench_error_pct"]))
    worst_traffic = max(results, key=lambda row: abs(row["traffic_error_pct"]))
    worst_offset = max(results, key=lambda row: abs(row["offset_left_codes"]))
    print(f"zout_error_pct = {abs(worst['worst_error_pct']):.3f}")
    print(f"zout_bench_error_pct = {abs(worst_bench['bench_error_pct']):.3f}")
    print(f"zout_traffic_error_pct = {abs(worst_traffic['traffic_error_pct']):.3f}")
    print(f"traffic_current_ma = {sum(row['traffic_ma'] for row in results) / len(results):.3f}")
    for name, value in best_code_counts(results).items():
        print(f"{name} = {value}")
    print(f"zout_worst_sample = {worst['sample']}")
    print(f"samples = {sum(row['done'] for row in results)}")
    print(f"calibration_failures = {sum(1 - row['done'] for row in results)}")
    print(f"order_spread_codes = {max(row['order_spread_codes'] for row in results)}")
    print(f"offset_left_codes = {abs(worst_offset['offset_left_codes']):.3f}")
    print(f"offset_left_mv = {abs(worst_offset['offset_left_mv']):.3f}")
    print(f"decisions_rerun = {sum(row['reruns'] for row in results)}")
    print(f"samples_without_newton_start = {sum(row['without_newton_start'] for row in results)}")
    print(f"traffic_points_rerun = {sum(row['traffic_reruns'] for row in results)}")
    print(f"predriver_check_pct = {results[0]['predriver_check_pct']:+.4f}")
    print(f"pcal_min = {min(row['pcal'] for row in results)}")
    print(f"pcal_max = {max(row['pcal'] for row in results)}")
    print(f"ncal_min = {min(row['ncal'] for row in results)}")
    print(f"ncal_max = {max(row['ncal'] for row in results)}")
    print(wire_load.figure(wire))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
