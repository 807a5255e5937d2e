#!/usr/bin/env python3
"""Fits the real-number model's parameters at one corner from short ngspice runs of the lane's blocks."""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import kitcells, wire_load  # noqa: E402
from meas import prbs7, read_wrdata  # noqa: E402

TEMPLATES = ROOT / "bench/fits"
LANE = ROOT / "lane/lane.sp"
LEVELS = ["lane/drv.sp", "lane/lm84.sp"]
KIT_CELLS = ["INVx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]

UNIT_INTERVAL = 62.5e-12
UNITS_PER_SIDE = 62
SIDE_OHM = 50.0
CAL_CODES = range(64)
EMPHASIS_CODES = range(16)
TD_CODES = range(32)
DECAP = {"cdirect": "decap_cdirect", "cdamped": "decap_cdamped", "rdamp": "decap_rdamp"}
STATES = ("high", "low", "rpulse", "fpulse")
STAGES = ("off", "dummy", "main", "rise", "all")
SIDES = ("p", "n")
EMPHASIS_SIZES = (1, 2, 4, 8)

# The behavioural lane did best with a pulse of about 27 ps. The charge fit runs at the td code nearest
# it, because the charge of a transition depends on the pulse.
CHARGE_TD_TARGET = 27e-12

# The comparator's thresholds are bisections on v(inp) - v(inn): code 32 in the centre window, codes 0
# and 63 at a distance from it in the end window. The windows are where the thresholds lie at 0.15 fF of
# wire; where a threshold lies beyond an edge, the run widens that window by its own width on that side,
# up to CMP_WIDENINGS times, and bisects the new part with the same steps, so the resolution stays
# width / 2**steps (39 uV at the centre, 0.35 mV at the ends). The run reports each threshold's
# widenings and whether it was bracketed.
CMP_CENTRE_WINDOW = (-10e-3, 10e-3)
CMP_CENTRE_STEPS = 9
CMP_END_WINDOW = (40e-3, 130e-3)
CMP_END_STEPS = 8
CMP_WIDENINGS = 4
CMP_CODES = ("32", "0", "63")

RUN_MINUTES = 20
PARALLEL_RUNS = 2

# Largest time step of the transient fits. At ff (-5 C) a 2 ps step ends in "timestep too small" at ser
# about 50 ps after a ser edge, as the lane does; 1.5 ps runs through and moves no fitted edge by more than 3 %.
LARGEST_STEP = {"ff": "1.5p"}

ERROR_LINE = re.compile(r"(?im)^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|timestep too small|"
                        r"interrupted due to error|no such vector|no such variable|unable to open|"
                        r"undefined parameter|too (few|many) parameters for subcircuit|is not a valid .* line|"
                        r"no such command|unknown subckt|could not find")
ECHOED = re.compile(r"(?m)^(\w+) = (\S+)\s*$")
PLACEHOLDER = re.compile(r"@(\w+)@")


class FitFailed(Exception):
    pass


# corner, header and netlist

def corner_from_limits(name):
    limits = tomllib.loads((ROOT / "signoff/gilda.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            params = {key: float(value) for key, value in corner.get("params", {}).items()}
            return {"name": name, "process": corner["process"], "vdd": float(corner["vdd"]),
                    "temp": float(corner["temp"]), **params}
    raise SystemExit(f"fits: no corner {name} in signoff/gilda.limits.toml")


def own_setup(corner, folder, wire=None):
    """Header and cell netlist outside signoff, written as bench/lane.py writes its own.

    The cells are copied into one file at the start, as signoff does, so that every run of the fits
    sees the same circuit while the cells are being edited. The header includes the wire setting
    of bench/wire/ as signoff's does, the configuration's default unless one is named.
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("fits: PDK_ROOT is not set")
    try:
        setting = wire_load.setting_file(wire)
    except wire_load.WireError as failure:
        raise SystemExit(f"fits: {failure}") from None
    header = folder / "header.spice"
    header.write_text(f"* {corner['name']}\n"
                      f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm\n"
                      f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n"
                      f".param rscale={corner['rscale']} cscale={corner['cscale']}\n"
                      f'.include "{setting}"\n')
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    cells = folder / "cells.spice"
    cells.write_text("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))
                     + "\n" + kitcells.cells(KIT_CELLS))
    return header, [cells]


def signoff_setup():
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "temp": float(os.environ["SIGNOFF_TEMP"])}
    for name in ("rscale", "cscale"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            raise SystemExit(f"fits: SIGNOFF_{name.upper()} is not set")
        corner[name] = float(value)
    return corner, Path(os.environ["SIGNOFF_HEADER"]), [Path(os.environ["SIGNOFF_NETLIST"])]


# subcircuits and the lane's instances

def joined_lines(text):
    lines = []
    for line in text.split("\n"):
        line = line.split("$")[0].rstrip() if "$" in line else line.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_headers(text):
    """The words after the name on each .subckt line, by subcircuit name, continuation lines joined."""
    headers = {}
    for line in joined_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            headers[words[1].lower()] = words[2:]
    return headers


def subckt_ports(paths):
    ports = {}
    for path in paths:
        for name, words in subckt_headers(Path(path).read_text(errors="replace")).items():
            ports[name] = [word.lower() for word in words if "=" not in word]
    return ports


def subckt_body(text, name):
    """The device and instance lines of one subcircuit, split into words, continuation lines joined."""
    body, inside = [], False
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            body.append(words)
    return body


def lane_instances(text):
    """The instances in the lane subcircuit: name, subcircuit, nodes and parameters."""
    instances = []
    for words in subckt_body(text, "lane"):
        if words[0][0] in "xX":
            params = [word for word in words[1:] if "=" in word]
            rest = [word.lower() for word in words[1:] if "=" not in word]
            instances.append({"name": words[0].lower(), "subckt": rest[-1], "nodes": rest[:-1], "params": params})
    return instances


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


def spice_number(text):
    found = NUMBER.fullmatch(text.lower())
    if not found:
        raise FitFailed(f"{text!r} is not a number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def lane_defaults(text):
    """The parameter defaults on the lane's .subckt line, as written there."""
    words = subckt_headers(text).get("lane")
    if words is None:
        raise FitFailed("lane/lane.sp has no .subckt lane line")
    defaults = {}
    for word in words:
        if "=" not in word:
            continue
        name, _, value = word.partition("=")
        if not name or not value:
            raise FitFailed(f"the lane's subckt line has a garbled default {word!r}")
        spice_number(value)
        defaults[name.lower()] = value
    return defaults


def stated_decap(defaults):
    """The decap split as the lane states it, in farad and ohm, unscaled."""
    missing = [name for name in DECAP if name not in defaults]
    if missing:
        raise FitFailed(f"the lane's subckt line has no default for {', '.join(missing)}")
    return {DECAP[name]: spice_number(defaults[name]) for name in DECAP}


def pick(instances, ports, subckt, count=1):
    """The lane's instances of one subcircuit, each with its ports mapped to the lane's nets."""
    found = [instance for instance in instances if instance["subckt"] == subckt]
    if len(found) != count:
        raise FitFailed(f"lane/lane.sp has {len(found)} instances of {subckt}, the fits expect {count}")
    if subckt not in ports:
        raise FitFailed(f"no netlist defines {subckt}")
    for instance in found:
        if len(instance["nodes"]) != len(ports[subckt]):
            raise FitFailed(f"lane/lane.sp instance {instance['name']} has {len(instance['nodes'])} nodes, "
                            f"{subckt} has {len(ports[subckt])} ports")
        instance["nets"] = dict(zip(ports[subckt], instance["nodes"]))
    return found


def rendered(instance, supply="vdd", renamed=None):
    """The instance line with the lane's nets, except its supply and those the fit renames by port."""
    net(instance, "vdd")
    renamed = {"vdd": supply, **(renamed or {})}
    nodes = [renamed.get(port, net) for port, net in instance["nets"].items()]
    text = " ".join([instance["name"], *nodes, instance["subckt"], *instance["params"]])
    lines, line = [], ""
    for word in text.split():
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += (" " if line else "") + word
    return "\n".join(lines + [line])


def net(instance, port):
    if port not in instance["nets"]:
        raise FitFailed(f"{instance['subckt']} has no port {port}")
    return instance["nets"][port]


# decks and runs

def filled(template, values):
    text = (TEMPLATES / template).read_text()
    missing = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise FitFailed(f"bench/fits/{template}: no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match[1]]), text)


def setup_lines(context, levels=True):
    lines = [f".include {context['header']}", *(f".include {path}" for path in context["netlist"])]
    if levels:
        lines.append(f".include {context['levels']}")

    # The lane's own default for cw would override the header's wire setting, so it is left out.
    defaults = " ".join(f"{name}={value}" for name, value in context["defaults"].items() if name != "cw")
    if defaults:
        lines.append(f".param {defaults}")
    return "\n".join(lines)


RUNS = threading.BoundedSemaphore(PARALLEL_RUNS)
RUNNING = set()
STOPPING = threading.Event()


def simulate(folder, name, text):
    """Runs one deck and returns its log and ngspice's own CPU time."""
    deck = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ)
    if (folder / ".spiceinit").exists():
        environment["SPICE_USERINIT_DIR"] = str(folder)
    with RUNS, open(log_path, "w") as log:
        if STOPPING.is_set():
            raise FitFailed(f"the {name} run was not started after an earlier failure")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        RUNNING.add(process)
        timed_out = threading.Event()
        timer = threading.Timer(RUN_MINUTES * 60, lambda: (timed_out.set(), process.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
            RUNNING.discard(process)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if timed_out.is_set():
        raise FitFailed(f"the {name} run passed its {RUN_MINUTES} minutes; see {log_path}")
    text = log_path.read_text(errors="replace")
    found = ERROR_LINE.search(text)
    if process.returncode or found:
        reason = found[0].strip() if found else f"exit {process.returncode}"
        raise FitFailed(f"the {name} run failed ({reason}); see {log_path}")
    return text, cpu


def stop_runs():
    STOPPING.set()
    for process in list(RUNNING):
        process.kill()


def echoed(text, names, run):
    values = {}
    for name, value in ECHOED.findall(text):
        values[name] = value
    result = {}
    for name in names:
        if name not in values:
            raise FitFailed(f"the {run} run printed no {name}")
        try:
            number = float(values[name])
        except ValueError:
            raise FitFailed(f"the {run} run printed {name} = {values[name]}") from None
        if not math.isfinite(number):
            raise FitFailed(f"the {run} run printed {name} = {values[name]}")
        result[name] = number
    return result


# comparator

def fit_comparator(context):
    text = filled("cmp.sp", {"setup": setup_lines(context, levels=False),
                             "centre_low": CMP_CENTRE_WINDOW[0], "centre_high": CMP_CENTRE_WINDOW[1],
                             "centre_steps": CMP_CENTRE_STEPS, "end_near": CMP_END_WINDOW[0],
                             "end_far": CMP_END_WINDOW[1], "end_steps": CMP_END_STEPS,
                             "widenings": CMP_WIDENINGS})
    log, cpu = simulate(context["folder"], "cmp", text)
    return comparator_values(log), comparator_widenings(log), cpu


def comparator_search(log):
    """Each threshold's search from the comparator run: threshold, widenings, bracketed and last window.

    A threshold that is not bracketed after CMP_WIDENINGS widenings, a count outside 0 to CMP_WIDENINGS,
    or an end threshold on the wrong side of code 32's stops the fit.
    """
    names = [f"cmp_{what}_{code}" for code in CMP_CODES
             for what in ("threshold", "widenings", "bracketed", "window_low", "window_high")]
    found = echoed(log, names, "cmp")
    search = {}
    for code in CMP_CODES:
        threshold, widenings = found[f"cmp_threshold_{code}"], found[f"cmp_widenings_{code}"]
        bracketed, low, high = (found[f"cmp_{what}_{code}"] for what in ("bracketed", "window_low", "window_high"))
        if widenings != int(widenings) or not 0 <= widenings <= CMP_WIDENINGS:
            raise FitFailed(f"cmp: the code-{code} search reports {widenings:g} widenings, "
                            f"outside 0 to {CMP_WIDENINGS}")
        if bracketed not in (0, 1):
            raise FitFailed(f"cmp: the code-{code} search reports bracketed = {bracketed:g}")
        if not bracketed:
            raise FitFailed(f"cmp: the code-{code} threshold is not bracketed after {int(widenings)} widenings "
                            f"of its window (last window {low * 1e3:.4g} to {high * 1e3:.4g} mV)")
        if not low <= threshold <= high:
            raise FitFailed(f"cmp: the code-{code} threshold {threshold * 1e3:.4g} mV lies outside its last "
                            f"window ({low * 1e3:.4g} to {high * 1e3:.4g} mV)")
        search[code] = {"threshold": threshold, "widenings": int(widenings), "window": (low, high)}
    centre = search["32"]["threshold"]
    for code, sign, side in (("0", -1, "below"), ("63", 1, "above")):
        distance = sign * (search[code]["threshold"] - centre)
        if distance <= 0:
            raise FitFailed(f"cmp: the code-{code} threshold lies {abs(distance) * 1e3:.4g} mV "
                            f"{'above' if side == 'below' else 'below'} code 32's, not {side} it")
    return search


def comparator_values(log):
    """cmp_offset at trim 32 and cmp_trim_lsb, the mean step from code 0 to 63, from the comparator run.

    The model's comparator goes high when v(inp) - v(inn) + offset - (trim - 32) * lsb > 0, so the offset
    is the code-32 threshold with its sign turned and the step is the spread of the end thresholds over 63.
    """
    search = comparator_search(log)
    centre, low, high = (search[code]["threshold"] for code in ("32", "0", "63"))
    return {"cmp_offset": -centre, "cmp_trim_lsb": (high - low) / 63}


def comparator_widenings(log):
    """The widenings of the three searches together: 0 where every threshold lay in its first window."""
    return sum(entry["widenings"] for entry in comparator_search(log).values())


# unit conductance

def fit_unit(context):
    text = filled("unit.sp", {"setup": setup_lines(context, levels=False),
                              "codes": " ".join(map(str, CAL_CODES))})
    log, cpu = simulate(context["folder"], "unit", text)
    names = [f"g_{leg}_{code}" for leg in ("pu", "pd") for code in CAL_CODES]
    values = echoed(log, names, "unit")
    for name, value in values.items():
        if value <= 0:
            raise FitFailed(f"the unit run gave {name} = {value}")
    values["fit_pcal"] = nearest_code([values[f"g_pu_{code}"] for code in CAL_CODES])
    values["fit_ncal"] = nearest_code([values[f"g_pd_{code}"] for code in CAL_CODES])
    return values, cpu


def nearest_code(conductances):
    side = [1 / (UNITS_PER_SIDE * g) for g in conductances]
    return int(np.argmin([abs(ohm - SIDE_OHM) for ohm in side]))


# the lane's driver

LANE_PORTS = (["on_main", "on_rise", "on_fall", "vss"] + [f"rise{index}" for index in range(4)]
              + [f"fall{index}" for index in range(4)] + [f"pcal{index}" for index in range(6)]
              + [f"ncal{index}" for index in range(6)])
DUMMY_PORTS = (["on_dummy", "vss"] + [f"rise{index}" for index in range(4)] + [f"fall{index}" for index in range(4)])


def driver(context):
    """The lane's predriver and its two sides, P first, with the nets the decks drive and probe."""
    instances, ports = context["instances"], context["ports"]
    predrv, = pick(instances, ports, "predrv")
    for port in LANE_PORTS:
        if net(predrv, port) != port:
            raise FitFailed(f"the lane ties predrv port {port} to {net(predrv, port)}, not to its own port")
    sides = {net(predrv, "gpm"): "p", net(predrv, "gnm"): "n"}
    drvs = sorted(pick(instances, ports, "drv", 2), key=lambda instance: sides.get(net(instance, "gm")) != "p")
    if [sides.get(net(instance, "gm")) for instance in drvs] != ["p", "n"]:
        raise FitFailed("the lane's drv instances are not driven by gpm and gnm")
    nets = {port: net(predrv, port) for port in ("m", "mb", "md", "mdb")}
    nets["tog"] = net(dummy(context), "tog")
    nets |= {"padp": net(drvs[0], "pad"), "padn": net(drvs[1], "pad")}
    gates = {}
    for side in SIDES:
        gates[f"g{side}m"] = net(predrv, f"g{side}m")
        for group in ("r", "f"):
            for index in range(4):
                gates[f"g{side}{group}{index}"] = net(predrv, f"g{side}{group}{index}")
    return [predrv, *drvs], nets, gates


def dummy(context):
    """The balancing dummy beside the predriver. Only the charge fit runs it, since tog is still in the others."""
    found, = pick(context["instances"], context["ports"], "balance")
    for port in DUMMY_PORTS:
        if net(found, port) != port:
            raise FitFailed(f"the lane ties balance port {port} to {net(found, port)}, not to its own port")
    return found


# Emphasis levels move smoothly with the code, so each state and group is run at a few codes and
# interpolated between them; the checks are run too and must sit on the interpolation.
LEVEL_ANCHORS = (0, 5, 10, 15)
# Solver options of the driven states, and of the rout and wake points. With groups off the wake
# points leave many legs' mid nodes between two off devices. Fixed source steps fail there (stage 2
# at ff, more with the base-leg fault), and the transient fallback ends with microamps of charging
# current, of either sign, in idd. At ss_cold the rout points' fallback stopped with a time step too
# small. Dynamic gmin steps on the default sparse solver converged at every such point tried, where
# KLU with them still failed at ss on the faulted leg, at about three times the cost.
LEVEL_OPTIONS = ("klu noopiter gminsteps=0 srcsteps=20", "noopiter gminsteps=1 srcsteps=20")
# Stage 1 only adds the dummy, which is not in the level decks, so it takes stage 0's figures.
WAKE_RUNS = (0, 2, 3, 4)
LEVEL_CHECKS = (8,)
LEVEL_CHECK_LIMIT = 2e-3


def interpolated(measured, anchors, codes):
    """A table over codes, linear in the code between the anchors and measured where measured, and the
    largest error of the interpolation at the measured codes that are not anchors."""
    anchors = sorted(anchors)
    missing = [code for code in anchors if code not in measured]
    if missing:
        raise FitFailed(f"no measurement at anchor codes {missing}")
    line = np.interp(list(codes), anchors, [measured[code] for code in anchors])
    table = {code: float(measured.get(code, value)) for code, value in zip(codes, line)}
    error = max((abs(float(np.interp(code, anchors, [measured[anchor] for anchor in anchors])) - value)
                 for code, value in measured.items() if code not in anchors), default=0.0)
    return table, error


# A disabled emphasis unit holds its group's steady level, so a group's code moves the pads only in
# the state just after its own edge: the rise code in state 2, the fall code in state 3. Every other
# state and group is run at code 0 and, as a check that it does not move, at the top code.
VARYING_LEVELS = {(2, "rise"), (3, "fall")}


def level_codes(state, group, codes):
    """The codes at which one state and group is run."""
    return codes if (state, group) in VARYING_LEVELS else [0, max(EMPHASIS_CODES)]


def level_control(codes, pads):
    """The control lines of the two level decks: an op at every state and code, then the rout and
    wake points."""
    # Where source stepping fails on a driven state, ngspice's transient fallback at its default
    # 100 ns steps can run for many minutes (ff, ncal 0, steady low), so the driven states fall back
    # to a 200 ps supply ramp and 1 ns at 2 ps. That leaves the supply current far from its DC
    # value, which only the second deck reads.
    lines = ["optran 0 0 1 2p 1n 200p"]

    def point(state, stage, rise, fall):
        lines.extend([f"alterparam state = {state}", f"alterparam stage = {stage}", f"alterparam rise = {rise}",
                      f"alterparam fall = {fall}", "reset"])

    def levels(tag, current=False):
        lines.append("op")
        for side in SIDES:
            lines.extend([f"let level = v({pads[side]})", f'echo "lev_{side}_{tag} = $&level"'])
        if current:
            lines.extend(["let current = -i(vdd)", f'echo "idd_{tag} = $&current"'])

    def resistance(tag):
        lines.extend(["ac lin 1 1 1", f"let resistance = real(v({pads['p']}))", f'echo "rout_p_{tag} = $&resistance"',
                  f"let resistance = imag(v({pads['n']}))", f'echo "rout_n_{tag} = $&resistance"'])

    # emphasis codes
    for state in range(4):
        point(state, 4, 0, 0)
        levels(f"s{state}_0")
        for group in ("rise", "fall"):
            for code in level_codes(state, group, codes):
                if code:
                    point(state, 4, *((code, 0) if group == "rise" else (0, code)))
                    levels(f"s{state}_{group}_{code}")

    driven = "\n".join(lines)

    # rout at full emphasis, and the wake stages in a steady high
    lines = []
    for state in (1, 2, 3):
        point(state, 4, 15, 15)
        resistance(f"s{state}")
    for stage in WAKE_RUNS:
        point(0, stage, 15, 15)
        levels(f"e{stage}", current=True)
        resistance(f"e{stage}")
    return driven, "\n".join(lines)


def fit_levels(context, pcal, ncal):
    instances, nets, _ = driver(context)
    codes = sorted(set(LEVEL_ANCHORS) | set(LEVEL_CHECKS))
    pads = {"p": nets["padp"], "n": nets["padn"]}
    log, cpu = "", 0.0
    for name, points, options in zip(("levels", "rout"), level_control(codes, pads), LEVEL_OPTIONS):
        text = filled("levels.sp", {"setup": setup_lines(context),
                                    "instances": "\n".join(rendered(instance) for instance in instances),
                                    "pcal": pcal, "ncal": ncal, "options": options, "points": points, **nets})
        part, seconds = simulate(context["folder"], name, text)
        log, cpu = log + part, cpu + seconds
    names = [f"lev_{side}_s{state}_0" for side in SIDES for state in range(4)]
    names += [f"lev_{side}_s{state}_{group}_{code}" for side in SIDES for state in range(4)
              for group in ("rise", "fall") for code in level_codes(state, group, codes) if code]
    names += [f"rout_{side}_s{state}" for side in SIDES for state in (1, 2, 3)]
    names += [f"{kind}_{side}_e{stage}" for kind in ("lev", "rout") for side in SIDES for stage in WAKE_RUNS]
    names += [f"idd_e{stage}" for stage in WAKE_RUNS]
    printed = echoed(log, names, "levels")
    for name in [name for name in printed if name.endswith("_e0")]:
        printed[name[:-1] + "1"] = printed[name]

    values, worst = {}, 0.0
    for side in SIDES:
        for state, state_name in enumerate(STATES):
            for group in ("rise", "fall"):
                measured = {code: printed[f"lev_{side}_s{state}_{group}_{code}" if code else f"lev_{side}_s{state}_0"]
                            for code in level_codes(state, group, codes)}
                if (state, group) in VARYING_LEVELS:
                    table, error = interpolated(measured, LEVEL_ANCHORS, EMPHASIS_CODES)
                else:
                    table = {code: measured[0] for code in EMPHASIS_CODES}
                    error = abs(measured[max(EMPHASIS_CODES)] - measured[0])
                worst = max(worst, error)
                for code, level in table.items():
                    values[f"lev_{side}_{state_name}_{group}_{code}"] = level
    if worst > LEVEL_CHECK_LIMIT:
        raise FitFailed(f"levels: the checks sit {worst * 1e3:.2f} mV off the interpolation or off code 0, "
                        f"over {LEVEL_CHECK_LIMIT * 1e3:.0f} mV")
    for side in SIDES:
        values[f"rout_{side}_high"] = printed[f"rout_{side}_e4"]
        for state in (1, 2, 3):
            values[f"rout_{side}_{STATES[state]}"] = printed[f"rout_{side}_s{state}"]
    for side in SIDES:
        for stage, stage_name in enumerate(STAGES):
            values[f"lev_{side}_{stage_name}"] = printed[f"lev_{side}_e{stage}"]
            values[f"rout_{side}_{stage_name}"] = printed[f"rout_{side}_e{stage}"]
    for stage, stage_name in enumerate(STAGES):
        values[f"idd_{stage_name}"] = printed[f"idd_e{stage}"]
    for name, value in values.items():
        if name.startswith(("rout", "idd")) and value <= 0:
            raise FitFailed(f"the levels run gave {name} = {value}")
    values["keep_level"] = 0.5 * (values["lev_p_off"] + values["lev_n_off"])
    values["keep_res"] = 0.5 * (values["rout_p_off"] + values["rout_n_off"])
    return values, worst, cpu


# waveforms

def crossings(time, signal, level):
    """Times where the signal crosses level, linearly interpolated, and their directions (+1 rising)."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


# serialiser

# One whole clock period of each data pattern, before and after the switch at 625 ps
SERIALISER_PERIODS = ((375e-12, 625e-12, (0, 2)), (1000e-12, 1250e-12, (1, 3)))


def fit_serialiser(context):
    instances, ports = context["instances"], context["ports"]
    ckbuf, = pick(instances, ports, "ckbuf")
    mux, = pick(instances, ports, "mux41")
    loads = pick(instances, ports, "dline") + pick(instances, ports, "edge")
    body = [rendered(instance, "vclk") for instance in (ckbuf, mux)] + [rendered(instance) for instance in loads]
    nets = {port: net(ckbuf, port) for port in ("ck0", "ck90", "ck180", "ck270")}
    nets |= {port: net(mux, port) for port in ("q0", "q1", "q2", "q3", "ser", "serb")}
    text = filled("serialiser.sp", {"setup": setup_lines(context),
                                    "instances": "\n".join(body), "step": context["step"], **nets})
    _, cpu = simulate(context["folder"], "serialiser", text)
    names = [f"v({nets[name]})" for name in ("ck0", "ck90", "ck180", "ck270", "ser")]
    waves = read_wrdata(context["folder"] / "serialiser.txt", names + ["i(vclk)"])
    vdd = context["corner"]["vdd"]
    phases = [crossings(waves["time"], waves[name], vdd / 2) for name in names[:4]]
    ser_times, ser_directions = crossings(waves["time"], waves[names[4]], vdd / 2)

    # Pattern 1010 before the switch and 0101 after it: a rising ser edge follows k0 or k180 before it
    # and k90 or k270 after it. Each ser edge is paired with the latest such phase edge, and the edges
    # launched in one whole clock period of each pattern are kept.
    delays = {1: [], -1: []}
    for start, stop, rising_slots in SERIALISER_PERIODS:
        for when, direction in zip(ser_times, ser_directions):
            if not start <= when < stop + 100e-12:
                continue
            slots = rising_slots if direction > 0 else tuple(slot for slot in range(4) if slot not in rising_slots)
            launches = [t for slot in slots for t, d in zip(*phases[slot]) if d > 0 and t < when]
            if launches and start <= max(launches) < stop:
                delays[direction].append(when - max(launches))
    if len(delays[1]) != 4 or len(delays[-1]) != 4:
        raise FitFailed(f"serialiser: found {len(delays[1])} rising and {len(delays[-1])} falling ser edges, "
                        "expected 4 of each")
    rise, fall = np.mean(delays[1]), np.mean(delays[-1])

    # clock path current over the same whole periods
    time, supply = waves["time"], -waves["i(vclk)"]
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (supply[1:] + supply[:-1]) * np.diff(time))])
    charge = sum(np.interp(stop, time, cumulative) - np.interp(start, time, cumulative)
                 for start, stop, _ in SERIALISER_PERIODS)
    if SERIALISER_PERIODS[-1][1] > time[-1]:
        raise FitFailed("serialiser: the run ends inside a clock period")
    current = charge / sum(stop - start for start, stop, _ in SERIALISER_PERIODS)
    if not math.isfinite(current) or current <= 0:
        raise FitFailed(f"serialiser: the clock path drew {current} A")
    return {"ser_delay": 0.5 * (rise + fall), "ser_dcd": fall - rise, "idd_serialiser": float(current)}, cpu


# idle

# por falls at 0.3 ns, and ck2 keeps its 500 ps period from 0.6 ns at tt. The mean is taken over four
# whole ck2 periods from 1.5 ns, and the two halves of the window must agree, or the run had not settled.
IDLE_RELEASE = 300e-12
IDLE_WINDOW = (1.5e-9, 3.5e-9)
IDLE_PERIOD = 500e-12
IDLE_SETTLE_LIMIT = 0.02


def mean_current(time, current, start, stop):
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return (np.interp(stop, time, cumulative) - np.interp(start, time, cumulative)) / (stop - start)


def fit_idle(context):
    """Mean supply current in idle of the lane's clock group (ckbuf, div2, and lm84 and mux41 gated by en)
    and of the static delay line, edge gates and dummy, with the clocks running and every enable off."""
    instances, ports = context["instances"], context["ports"]
    clocks = [pick(instances, ports, name)[0] for name in ("ckbuf", "div2", "lm84", "mux41")]
    emphasis = [pick(instances, ports, name)[0] for name in ("dline", "edge")] + [dummy(context)]
    body = [rendered(instance, "vclk") for instance in clocks]
    body += [rendered(instance, "vemphasis") for instance in emphasis]
    ckbuf, div2, lm84 = clocks[:3]
    nets = {port: net(ckbuf, port) for port in ("ck0", "ck90", "ck180", "ck270")}
    nets |= {port: net(div2, port) for port in ("por", "ck2", "ckw")}
    nets |= {f"d{index}": net(lm84, f"d{index}") for index in range(8)}
    text = filled("idle.sp", {"setup": setup_lines(context), "instances": "\n".join(body),
                              "release": f"{IDLE_RELEASE:.4e}", "release_end": f"{IDLE_RELEASE + 10e-12:.4e}",
                              "stop": f"{IDLE_WINDOW[1] + 20e-12:.4e}", "step": context["step"], **nets})
    _, cpu = simulate(context["folder"], "idle", text)
    ck2 = f"v({nets['ck2']})"
    waves = read_wrdata(context["folder"] / "idle.txt", [ck2, "i(vclk)", "i(vemphasis)"])
    time = waves["time"]
    if IDLE_WINDOW[1] > time[-1]:
        raise FitFailed("idle: the run ends inside the window")

    # div2 must be running at its own rate through the window
    edges, _ = crossings(time, waves[ck2], context["corner"]["vdd"] / 2)
    inside = edges[(edges >= IDLE_WINDOW[0]) & (edges < IDLE_WINDOW[1])]
    periods = round((IDLE_WINDOW[1] - IDLE_WINDOW[0]) / IDLE_PERIOD)
    if len(inside) != 2 * periods:
        raise FitFailed(f"idle: ck2 crosses mid-supply {len(inside)} times in the window, expected {2 * periods}")

    # The static part still drifts by a few tenths of a microampere after the uic start, so the
    # settling check is taken on the sum of both supplies.
    values, halves = {}, np.zeros(2)
    middle = 0.5 * (IDLE_WINDOW[0] + IDLE_WINDOW[1])
    for name, source in (("idd_idle_clocks", "i(vclk)"), ("idd_idle_emphasis", "i(vemphasis)")):
        current = -waves[source]
        mean = mean_current(time, current, *IDLE_WINDOW)
        if not math.isfinite(mean) or mean <= 0:
            raise FitFailed(f"idle: {name} is {mean} A")
        values[name] = float(mean)
        halves += (mean_current(time, current, IDLE_WINDOW[0], middle),
                   mean_current(time, current, middle, IDLE_WINDOW[1]))
    if abs(halves[1] - halves[0]) > IDLE_SETTLE_LIMIT * sum(values.values()):
        raise FitFailed(f"idle: the current moves from {halves[0] * 1e6:.4g} to {halves[1] * 1e6:.4g} uA between the "
                        "window's halves, so the run has not settled")
    return values, cpu


# pulse width, edges and skew at the unit gates

def timing_nets(context):
    instances, nets, gates = driver(context)
    dline, = pick(context["instances"], context["ports"], "dline")
    edge, = pick(context["instances"], context["ports"], "edge")
    for index in range(5):
        if net(dline, f"td{index}") != f"td{index}":
            raise FitFailed(f"the lane ties dline port td{index} to {net(dline, f'td{index}')}")
    if (net(edge, "ser"), net(edge, "serb")) != (net(dline, "ser"), net(dline, "serb")):
        raise FitFailed("edge and dline do not share ser and serb in the lane")
    for port in ("m", "mb", "md", "mdb"):
        if net(edge, port) != nets[port]:
            raise FitFailed(f"edge port {port} does not drive predrv port {port} in the lane")
    nets |= {"ser": net(dline, "ser"), "serb": net(dline, "serb")}
    return [dline, edge, *instances], nets, gates


def gate_edges(time, signal, vdd, count, window, name):
    times, directions = crossings(time, signal, vdd / 2)
    inside = (times >= window[0]) & (times <= window[1])
    times, directions = times[inside], directions[inside]
    if len(times) != count:
        raise FitFailed(f"{name} crosses mid-supply {len(times)} times in {window[0] * 1e12:.0f} to "
                        f"{window[1] * 1e12:.0f} ps, expected {count}")
    return times, directions


def transition_time(time, signal, at, vdd, rising):
    """20-80 % time of the edge whose mid-supply crossing is at."""
    low, high = 0.2 * vdd, 0.8 * vdd
    start_level, end_level = (low, high) if rising else (high, low)
    starts, _ = crossings(time, signal, start_level)
    ends, _ = crossings(time, signal, end_level)
    before, after = starts[starts <= at], ends[ends >= at]
    if not len(before) or not len(after):
        raise FitFailed("a main gate edge does not span 20 to 80 % of the supply")
    return after[0] - before[-1]


# t_d is close to linear in the code, with small steps where the binary weights meet, so it is run at code
# 0, the one-hot codes, 15 and 31 and interpolated between them in the code. The other codes run are
# checks and must sit on the interpolation. The one-hot sum over code 0 misses the line's growth with
# the load by about 7 ps at code 31 (tt), so it is only printed.
TD_ANCHORS = (0, 1, 2, 4, 8, 15, 16, 31)
TD_CHECK_LIMIT = 2e-12

# A pulse that follows a one-UI run is shorter, because the delayed copy of a one-UI pulse leaves the
# line and the md taper narrowed. These codes get a one-UI high and a one-UI low, each followed by a long
# run so that no later edge cuts its pulse. Codes in between are interpolated. At ss the pulse after a
# one-UI run vanishes between codes 16 and 24, so the codes stay 4 apart.
SHORT_TD_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
TD_CHECKS = (7,)

# Each edge that is measured is followed by a quiet spell that grows with the code and outlasts the
# widest pulse seen at ss by more than 40 ps. Before each code change the line is idle, and the next edge
# waits for the change. The long pulses run first, each code a rise and a fall after long runs, because
# at ss a long fall 170 ps after a one-UI low came out 2.5 ps wider (code 31). With one-fin code complements in the line, the 16-weight
# switch cost code 16 a 0.45 ps shorter pulse after 80 ps at tt, so the wait grows with the weight.
TIMING_FIRST_EDGE = 20e-12
TIMING_MARGIN = 10e-12

# The run ends this long after the last quiet spell, so the last fall pulse also clears the path delay.
TIMING_TAIL = 100e-12

# At tt a 2 ps step stopped the one-UI runs with a time step too small at the ser inverter.
TIMING_STEP = "1.5p"


def timing_spacing(code):
    return 60e-12 + 3.6e-12 * code


def timing_settle(old_code, new_code):
    return 40e-12 + 12e-12 * (old_code ^ new_code)


def pwl_text(initial, changes, vdd):
    """PWL points of a logic source: its initial level, then a 10 ps edge centred on each change."""
    points, level = [(0.0, initial)], initial
    for when, new in changes:
        if new != level:
            points += [(when - 5e-12, level), (when + 5e-12, new)]
            level = new
    return " ".join(f"{when:.4e} {value * vdd:.4g}" for when, value in points)


def timing_order(codes):
    """The codes in the order of least total settling, starting from code 0."""
    codes = sorted(set(codes))
    if 0 not in codes:
        raise FitFailed("the timing run starts at td code 0")
    count = len(codes)
    best = {(1 << codes.index(0), codes.index(0)): (0.0, [0])}
    for mask in range(1, 1 << count):
        for last in range(count):
            if (mask, last) not in best:
                continue
            cost, order = best[mask, last]
            for following in range(count):
                if mask >> following & 1:
                    continue
                key = (mask | 1 << following, following)
                step = cost + timing_settle(codes[last], codes[following])
                if key not in best or step < best[key][0]:
                    best[key] = (step, order + [codes[following]])
    full = (1 << count) - 1
    return min((value for (mask, _), value in best.items() if mask == full), key=lambda value: value[0])[1]


def timing_schedule(long_codes, short_codes):
    """ser edges and td code changes for the timing run, and the role of each ser edge.

    Each long code gets a rise and a fall after long runs, from a low ser. Each short code then gets,
    from the level the code before left, a one-UI run, a long run, a long run of the other level and a
    second one-UI run; the edges that end the one-UI runs give the short pulses and the others are not
    used. Returns the ser changes, their roles, the code changes and the stop time.
    """
    sequence = [(code, False) for code in long_codes] + [(code, True) for code in short_codes]
    changes, roles, code_changes, when, level = [], [], [], TIMING_FIRST_EDGE, 0
    for index, (code, short) in enumerate(sequence):
        spacing = timing_spacing(code)
        if short:
            spacing = max(spacing, 2 * UNIT_INTERVAL)
            gaps = [UNIT_INTERVAL, spacing, spacing, UNIT_INTERVAL, spacing]
            names = [None, "short_fall", None, None, "short_rise"]
            if level:
                names = [None, "short_rise", None, None, "short_fall"]
        else:
            gaps = [spacing, spacing]
            names = ["long_rise", "long_fall"] if not level else ["long_fall", "long_rise"]
        for gap, name in zip(gaps, names):
            level = 1 - level
            changes.append((when, level))
            roles.append((name, code))
            when += gap
        if index + 1 < len(sequence):
            code_changes.append((when, sequence[index + 1][0]))
            when += timing_settle(code, sequence[index + 1][0])
    return changes, roles, code_changes, when + TIMING_TAIL


# The long timing run carries each side's units as their data gates alone (predrv_gateload, the fins of
# the unit's data devices times each instance's k), so it evaluates about half the devices. The pulse
# widths at the unit gates then come out within 0.1 ps of a run with both sides (tt), but the gate edges
# come out 1.3 to 1.5 ps slower, because the stand-in's drains swing from rail to rail while a unit's
# data devices hang on their legs. So a short run with both sides and the pads at one code gives the
# gate edges, the rise lag and the side skew, and its widths must sit on the long run's.
EDGE_CODE = 16
LOAD_CHECK_LIMIT = 1e-12
UNIT = ROOT / "cells/unit.sp"
DRV = ROOT / "lane/drv.sp"
GATE_LOAD = {"pmos_rvt": "np", "nmos_rvt": "nn"}
FINS = re.compile(r"\{k\*(\d+)\}|\{k\}")


def cell_body(path, name):
    """The lines of one subcircuit of a file; a file without it is a failure."""
    body = subckt_body(Path(path).read_text(), name)
    if not body:
        raise FitFailed(f"{Path(path).name} defines no subcircuit {name}")
    return body


def unit_gate_fins(path=None):
    """Fins per k of the unit's data devices, the ones gated by port in, by device model."""
    fins = {model: 0 for model in GATE_LOAD}
    for words in cell_body(path or UNIT, "unit"):
        if words[0][0] not in "nNmM" or len(words) < 6 or words[2].lower() != "in":
            continue
        model = words[5].lower()
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if model not in GATE_LOAD or params.get("l") != "20n":
            raise FitFailed(f"unit device {words[0]} on in is {model} l={params.get('l')}, "
                            "which predrv_gateload does not carry")
        found = FINS.fullmatch(params.get("nfin", ""))
        if not found:
            raise FitFailed(f"unit device {words[0]} has nfin={params.get('nfin')}, expected {{k*N}}")
        fins[model] += int(found[1] or 1)
    if not all(fins.values()):
        raise FitFailed("the unit has no pmos or no nmos data device on in")
    return fins


def drv_units(path=None):
    """(gate port, k) of each unit instance in a driver side."""
    units = []
    for words in cell_body(path or DRV, "drv"):
        if words[0][0] not in "xX":
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if nodes[-1] != "unit":
            continue
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        try:
            units.append((nodes[0], int(params["k"])))
        except (KeyError, ValueError):
            raise FitFailed(f"drv unit {words[0]} has no whole k") from None
    if not units:
        raise FitFailed("drv has no unit instances")
    return units


def gate_loads(drvs):
    """Lines that load each side's unit gates with the data gates of its units alone."""
    fins, units = unit_gate_fins(), drv_units()
    lines = []
    for side, instance in zip(SIDES, drvs):
        for port, k in units:
            sizes = " ".join(f"{GATE_LOAD[model]}={count * k}" for model, count in fins.items())
            lines.append(f"xload{side}_{port} {net(instance, port)} vdd vss predrv_gateload {sizes} cw={{cw}}")
    return "\n".join(lines)


def gate_run(context, name, pcal, ncal, ser_changes, td_codes, code_changes, stop, step, sides=True):
    """One transient of ser edges and td codes through the lane's path; the unit gates' waveforms.
    Without sides the unit gates carry their data gates alone."""
    instances, nets, gates = timing_nets(context)
    if sides:
        load = f"* pads into the loop's 50 ohm a side\nRpadp {nets['padp']} mid 50\nRpadn {nets['padn']} mid 50"
    else:
        load = "* the units' data gates alone\n" + gate_loads([item for item in instances if item["subckt"] == "drv"])
        instances = [item for item in instances if item["subckt"] != "drv"]
    vdd = context["corner"]["vdd"]
    sources = {"ser_points": pwl_text(1, [(when, 1 - level) for when, level in ser_changes], vdd),
               "serb_points": pwl_text(0, ser_changes, vdd)}
    for bit in range(5):
        sources[f"td{bit}_points"] = pwl_text((td_codes[0] >> bit) & 1,
                                              [(when, (code >> bit) & 1) for when, code in code_changes], vdd)
    probes = " ".join(f"v({gate})" for gate in gates.values())
    text = filled("timing.sp", {"setup": setup_lines(context),
                                "instances": "\n".join(rendered(instance) for instance in instances),
                                "load": load, "pcal": pcal, "ncal": ncal, "probes": probes, "stop": f"{stop:.4e}",
                                "step": step, "wave": f"{name}.txt", **sources, **nets})
    _, cpu = simulate(context["folder"], name, text)
    waves = read_wrdata(context["folder"] / f"{name}.txt", [f"v({gate})" for gate in gates.values()])
    return waves, gates, cpu


def one_hot_error(table, codes):
    """Largest error of the sum of one-hot increments over code 0 at the given codes."""
    errors = []
    for code in codes:
        total = table[0] + sum(table[1 << bit] - table[0] for bit in range(5) if code >> bit & 1)
        errors.append(abs(total - table[code]))
    return max(errors, default=0.0)


def pulse_widths(waves, gates, vdd, changes, roles, code_changes):
    """Pulse widths at the unit gates of one timing run, weighted over the four groups, by kind, group
    and code, with the main gates' edges and delays and the pulses' skews."""
    time = waves["time"]
    weights = np.array(EMPHASIS_SIZES, dtype=float) / sum(EMPHASIS_SIZES)
    widths = {(kind, group, code): [] for kind in ("long", "short") for group in ("rise", "fall")
              for _, code in roles}
    skews, rises, falls, spread, main_delays = [], [], [], 0.0, {}
    for side in SIDES:
        main_name = gates[f"g{side}m"]
        main, directions = gate_edges(time, waves[f"v({main_name})"], vdd, len(changes), (0, time[-1]), main_name)
        delay = main[0] - changes[0][0]
        for index, ((when, _), (role, code), at, direction) in enumerate(zip(changes, roles, main, directions)):
            if role is None:
                continue
            # A pulse must end before the next edge, and before the code moves on as seen through the path.
            end = main[index + 1] if index + 1 < len(main) else time[-1]
            end = min([end] + [moved + delay for moved, _ in code_changes if moved > when])
            kind, group = role.split("_")
            pulse = group[0]
            if kind == "long":
                (rises if direction > 0 else falls).append(
                    transition_time(time, waves[f"v({main_name})"], at, vdd, direction > 0))
                main_delays.setdefault((side, direction > 0), []).append(at - when)
            side_widths = []
            for size in range(4):
                name = gates[f"g{side}{pulse}{size}"]
                if kind == "long":
                    edges, _ = gate_edges(time, waves[f"v({name})"], vdd, 2, (at - 20e-12, end),
                                          f"{name} at td code {code}")
                    if edges[1] > end - TIMING_MARGIN:
                        raise FitFailed(f"the {group} pulse on {name} at td code {code} runs too late")
                    skews.append((weights[size], edges[0] - at))
                    side_widths.append(edges[1] - edges[0])
                else:
                    # At ss a long code can leave a pulse too short to reach mid-supply: width 0.
                    found, _ = crossings(time, waves[f"v({name})"], vdd / 2)
                    found = found[(found >= at - 5e-12) & (found <= end - TIMING_MARGIN)]
                    if len(found) not in (0, 2):
                        raise FitFailed(f"{name} after a one-UI run at td code {code} crosses mid-supply "
                                        f"{len(found)} times, expected 0 or 2")
                    side_widths.append(found[1] - found[0] if len(found) else 0.0)
            if kind == "long":
                spread = max(spread, max(side_widths) - min(side_widths))
            widths[kind, group, code].append(float(np.dot(weights, side_widths)))
    return widths, skews, rises, falls, spread, main_delays


def fit_timing(context, pcal, ncal):
    """Long and short pulse widths and skews from one run of the lane's path into the unit gates, and the
    gate edges from a short run with both sides."""
    vdd = context["corner"]["vdd"]
    # The long codes run backwards so that they end at code 0, where the short ones start.
    long_codes = timing_order(set(TD_ANCHORS) | set(TD_CHECKS))[::-1]
    short_codes = timing_order(SHORT_TD_CODES)
    changes, roles, code_changes, stop = timing_schedule(long_codes, short_codes)
    waves, gates, cpu = gate_run(context, "timing", pcal, ncal, changes, long_codes + short_codes, code_changes,
                                 stop, TIMING_STEP, sides=False)
    widths, skews, _, _, spread, _ = pulse_widths(waves, gates, vdd, changes, roles, code_changes)

    edge_changes, edge_roles, _, edge_stop = timing_schedule([EDGE_CODE], [])
    waves, gates, edge_cpu = gate_run(context, "edges", pcal, ncal, edge_changes, [EDGE_CODE], [], edge_stop,
                                      TIMING_STEP)
    cpu += edge_cpu
    edge_widths, _, rises, falls, edge_spread, main_delays = pulse_widths(waves, gates, vdd, edge_changes,
                                                                          edge_roles, [])
    spread = max(spread, edge_spread)
    load_error = max(abs(np.mean(edge_widths["long", group, EDGE_CODE]) - np.mean(widths["long", group, EDGE_CODE]))
                     for group in ("rise", "fall"))
    if load_error > LOAD_CHECK_LIMIT:
        raise FitFailed(f"timing: with both sides the pulses at td code {EDGE_CODE} sit {load_error * 1e12:.2f} ps "
                        f"off the gate-load run, over {LOAD_CHECK_LIMIT * 1e12:.0f} ps")

    values, checks = {}, {}
    long_codes = sorted(long_codes)
    for group in ("rise", "fall"):
        measured = {}
        for code in long_codes:
            found = widths["long", group, code]
            if len(found) != 2:
                raise FitFailed(f"timing: {len(found)} long {group} pulses at td code {code}, expected 2")
            measured[code] = float(np.mean(found))
            spread = max(spread, abs(found[0] - found[1]))
        table, checks[group] = interpolated(measured, TD_ANCHORS, TD_CODES)
        checks[f"{group}_sum"] = one_hot_error(measured, [code for code in long_codes if bin(code).count("1") > 1])
        values |= {f"td_{group}_{code}": width for code, width in table.items()}

        # The line's delay of that edge, as the model's delayed copy needs it: where the long pulse of the
        # run before outlasts the UI, the short pulse starts late by the difference.
        short = {}
        for code in SHORT_TD_CODES:
            found = widths["short", group, code]
            if len(found) != 2:
                raise FitFailed(f"timing: {len(found)} short {group} pulses at td code {code}, expected 2")
            short[code] = float(np.mean(found)) + max(0.0, table[code] - UNIT_INTERVAL)
        short_table, _ = interpolated(short, SHORT_TD_CODES, TD_CODES)
        values |= {f"td_{group}_short_{code}": delay for code, delay in short_table.items()}
    worst = max(checks["rise"], checks["fall"])
    if worst > TD_CHECK_LIMIT:
        raise FitFailed(f"timing: the check codes sit {worst * 1e12:.2f} ps off the interpolation, over "
                        f"{TD_CHECK_LIMIT * 1e12:.0f} ps")

    values["gate_tr"] = float(np.mean(rises))
    values["gate_tf"] = float(np.mean(falls))
    values["pulse_skew"] = float(sum(weight * skew for weight, skew in skews) / sum(weight for weight, _ in skews))

    # A main gate that rises crosses mid-supply later than one that falls, and side N runs a little
    # apart from side P. Both move the pads' edges against each other and cost eye at the pads.
    delay = {key: float(np.mean(found)) for key, found in main_delays.items()}
    values["gate_rise_lag"] = float(np.mean([delay[side, True] - delay[side, False] for side in SIDES]))
    values["side_skew"] = float(0.5 * (delay["n", True] + delay["n", False] - delay["p", True] - delay["p", False]))
    errors = {"check": worst, "sum": max(checks["rise_sum"], checks["fall_sum"]), "load": load_error}
    return values, spread, errors, cpu


# charge per UI

CHARGE_START = 40
CHARGE_LEAD = 2
CHARGE_BITS = 16
CHARGE_FIRST_EDGE = 50e-12

# With the balancing dummy built of gates, trapezoidal integration at 2 ps stopped on a time step too
# small at the ser source at tt; gear at 1.5 ps runs through at every corner.
CHARGE_STEP = "1.5p"


def fit_charge(context, pcal, ncal, td_code):
    """Mean supply charge of a UI with and of one without a data transition, static current included."""
    instances, nets, _ = timing_nets(context)
    instances = instances + [dummy(context)]
    bits = prbs7(127)[CHARGE_START:CHARGE_START + CHARGE_LEAD + CHARGE_BITS]
    toggle = [0]
    for index in range(1, len(bits)):
        toggle.append(toggle[-1] ^ (bits[index] == bits[index - 1]))
    vdd = context["corner"]["vdd"]
    edges = [CHARGE_FIRST_EDGE + index * UNIT_INTERVAL for index in range(len(bits))]
    stop = CHARGE_FIRST_EDGE + (len(bits) + 1) * UNIT_INTERVAL
    body = [rendered(instance, "vtiming" if instance["subckt"] in ("dline", "edge") else "vdd")
            for instance in instances]

    # The kit inverters invert, so the ideal sources carry the complements.
    sources = {"ser_points": pwl_text(1 - bits[0], [(when, 1 - bit) for when, bit in zip(edges, bits)], vdd),
               "serb_points": pwl_text(bits[0], list(zip(edges, bits)), vdd),
               "tog_points": pwl_text(1, [(when, 1 - level) for when, level in zip(edges, toggle)], vdd)}
    text = filled("charge.sp", {"setup": setup_lines(context),
                                "instances": "\n".join(body), "pcal": pcal, "ncal": ncal, "td": td_code,
                                "stop": f"{stop:.4e}", "step": CHARGE_STEP, **sources, **nets})
    _, cpu = simulate(context["folder"], "charge", text)
    waves = read_wrdata(context["folder"] / "charge.txt", [f"v({nets['m']})", "i(vdd)"])
    time, supply = waves["time"], -waves["i(vdd)"]

    # Each UI's window opens 10 ps before its data edge reaches the predriver.
    first = next(index for index in range(1, len(bits)) if bits[index] != bits[index - 1])
    boundary = CHARGE_FIRST_EDGE + first * UNIT_INTERVAL
    arrivals, _ = crossings(time, waves[f"v({nets['m']})"], vdd / 2)
    arrivals = arrivals[arrivals > boundary]
    if not len(arrivals):
        raise FitFailed("charge: m never moved")
    offset = arrivals[0] - boundary - 10e-12
    charge = {True: [], False: []}
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (supply[1:] + supply[:-1]) * np.diff(time))])
    for index in range(CHARGE_LEAD, len(bits)):
        start = CHARGE_FIRST_EDGE + index * UNIT_INTERVAL + offset
        stop_window = start + UNIT_INTERVAL
        if stop_window > time[-1]:
            raise FitFailed("charge: the run ends inside a UI window")
        quantity = np.interp(stop_window, time, cumulative) - np.interp(start, time, cumulative)
        charge[bits[index] != bits[index - 1]].append(quantity)
    if not charge[True] or not charge[False]:
        raise FitFailed("charge: the pattern needs UIs with and without a transition")
    means = (float(np.mean(charge[True])), float(np.mean(charge[False])))
    return means, (len(charge[True]), len(charge[False])), cpu


# the parameter file

def written(corner, values, notes):
    lines = [f"# generated by bench/fits.py at {corner['name']}; do not edit by hand"]
    lines += [f"# {note}" for note in notes]
    for name, value in values.items():
        lines.append(f"{name} {value}" if isinstance(value, int) else f"{name} {value:.6g}")
    return "\n".join(lines) + "\n"


def nearest_td(timing, target):
    mean = {code: 0.5 * (timing[f"td_rise_{code}"] + timing[f"td_fall_{code}"]) for code in TD_CODES}
    return min(TD_CODES, key=lambda code: abs(mean[code] - target))


def run_fits(context):
    cpu = {}
    # FITS_WORKERS keeps the side runs within a core budget, and the unit and charge fits run beside them
    workers = int(os.environ.get("FITS_WORKERS", "3"))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        try:
            serial = pool.submit(fit_serialiser, context)
            comparator = pool.submit(fit_comparator, context)
            unit, cpu["unit"] = fit_unit(context)
            pcal, ncal = unit["fit_pcal"], unit["fit_ncal"]
            levels = pool.submit(fit_levels, context, pcal, ncal)
            timing = pool.submit(fit_timing, context, pcal, ncal)
            idle = pool.submit(fit_idle, context)
            timing_values, spread, td_errors, cpu["timing"] = timing.result()
            td_code = nearest_td(timing_values, CHARGE_TD_TARGET)
            (with_transition, without), counts, cpu["charge"] = fit_charge(context, pcal, ncal, td_code)
            level_values, level_error, cpu["levels"] = levels.result()
            serial_values, cpu["serialiser"] = serial.result()
            comparator_fit, comparator_widened, cpu["comparator"] = comparator.result()
            idle_values, cpu["idle"] = idle.result()
        except BaseException:
            stop_runs()
            raise

    corner = context["corner"]
    values = {name: corner[name] for name in ("vdd", "temp", "rscale", "cscale")}
    values["wire_load"] = context["wire"]
    values |= unit
    values |= {name: value for name, value in level_values.items() if not name.startswith("keep")}
    values |= timing_values | serial_values
    static = level_values["idd_all"] * UNIT_INTERVAL
    values |= {"q_ui_trans": with_transition - static, "q_ui_notrans": without - static}
    values |= {"keep_level": level_values["keep_level"], "keep_res": level_values["keep_res"]}
    values |= comparator_fit
    values |= idle_values
    values |= stated_decap(context["defaults"])
    measured_td = sorted(set(TD_ANCHORS) | set(TD_CHECKS))
    measured_levels = sorted(set(LEVEL_ANCHORS) | set(LEVEL_CHECKS))
    notes = [f"levels, t_d, edges and charge at pcal {pcal}, ncal {ncal}, every enable on; rout and the wake "
             "stages at rise 15, fall 15 in a steady high; idd with the pads open",
             f"lev_*_rpulse_rise_* and lev_*_fpulse_fall_* measured at codes {' '.join(map(str, measured_levels))}, "
             f"linear in the code between {' '.join(map(str, LEVEL_ANCHORS))}; the other levels are the code-0 "
             f"level, since a disabled unit holds its group's steady level, and code 15 sits within "
             f"{level_error * 1e3:.3f} mV of it, as the checks of the line do",
             "td_* is the width at the unit gates, the mean of both sides of the four groups weighted by their "
             f"units; groups and sides differ by at most {spread * 1e12:.1f} ps",
             f"td_rise_* and td_fall_* measured at codes {' '.join(map(str, measured_td))}, linear in the code "
             f"between {' '.join(map(str, TD_ANCHORS))}; the others sit within {td_errors['check'] * 1e12:.2f} ps "
             f"of that line, and within {td_errors['sum'] * 1e12:.2f} ps of the one-hot sum",
             "td_* comes from a run with each side's units as their data gates alone; gate_tr, gate_tf, "
             f"gate_rise_lag and side_skew from a run at td code {EDGE_CODE} with both sides and the pads, whose "
             f"pulses sit within {td_errors['load'] * 1e12:.2f} ps of the first run's",
             "td_*_short is the line's delay of an edge that ends a one-UI run, measured at codes "
             f"{' '.join(map(str, sorted(SHORT_TD_CODES)))} and interpolated between them",
             f"q_ui_* is the charge above idd_all * UI, at td code {td_code}, rise 15, fall 15, pads open, over "
             f"{counts[0]} UIs with and {counts[1]} without a transition",
             "ser_delay runs from the lane's phase pins to ser; ser_dcd is a high bit's width less one UI",
             "idd_serialiser is the mean current of ckbuf and mux41 over whole clock periods of 1010 and 0101 data",
             "cmp_offset is the nominal comparator's offset at trim 32, swap low; cmp_trim_lsb the mean trim "
             "step from code 0 to 63",
             "idd_idle_clocks is the mean current of ckbuf, div2, and lm84 and mux41 with en low, over four ck2 "
             "periods with every enable off; idd_idle_emphasis that of the delay line, edge gates and dummy there",
             "decap_* is stated, not fitted: the lane's defaults for the decap split, unscaled",
             "wire_load is the wire setting's cw (farads, before cscale) that every run of the fits included"]
    checks = {"td_check_error_ps": td_errors["check"] * 1e12, "td_one_hot_sum_error_ps": td_errors["sum"] * 1e12,
              "td_load_error_ps": td_errors["load"] * 1e12,
              "level_check_error_mv": level_error * 1e3, "cmp_widenings": comparator_widened}
    return values, notes, cpu, checks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR/fits, or build/fits/CORNER)")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--wire", help="wire setting of bench/wire/ outside signoff (default: signoff/gilda.toml's)")
    args = parser.parse_args()

    if os.environ.get("SIGNOFF_HEADER"):
        corner, header, netlist = signoff_setup()
        if args.corner and args.corner != corner["name"]:
            raise SystemExit(f"fits: --corner {args.corner} under signoff at {corner['name']}")
        if args.wire:
            raise SystemExit("fits: under signoff the wire setting is the configuration's (-D wire=...)")
        folder = Path(args.folder or Path(os.environ["SIGNOFF_DIR"]) / "fits").resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        corner = corner_from_limits(args.corner or "tt")
        folder = Path(args.folder or ROOT / "build/fits" / corner["name"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = own_setup(corner, folder, args.wire)
    context = {"folder": folder, "header": header, "netlist": netlist, "corner": corner,
               "wire": wire_load.required(header, "fits"), "step": LARGEST_STEP.get(corner["name"], "2p")}

    # The levels above the cells are copied at the start too, so every run sees the same driver.
    context["levels"] = folder / "lane_levels.spice"
    context["levels"].write_text("\n".join((ROOT / path).read_text() for path in LEVELS))
    try:
        context["instances"] = lane_instances(LANE.read_text())
        context["ports"] = subckt_ports(netlist + [context["levels"]])
        context["defaults"] = lane_defaults(LANE.read_text())
        stated_decap(context["defaults"])
        values, notes, cpu, checks = run_fits(context)
    except FitFailed as failure:
        raise SystemExit(f"fits: {failure}") from None

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(written(corner, values, notes))
    for name, error in checks.items():
        print(f"fit_{name} = {error:.3g}")
    for name, seconds in cpu.items():
        print(f"fit_{name}_cpu_s = {seconds:.4g}")
    print(f"fit_cpu_s = {sum(cpu.values()):.4g}")


if __name__ == "__main__":
    main()
