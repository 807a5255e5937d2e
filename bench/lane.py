#!/usr/bin/env python3
"""The Gilda lane: codes trained by the logic on the model, PRBS7 on transistors, and the model on the same bits."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import common_mode_bounce, energy_split, eye, prbs7, read_wrdata, ripple, ripple_windows  # noqa: E402
from meas.prbs import lane_bits  # noqa: E402
from meas.timing import crossings, edges_against_clock  # noqa: E402
from bench import kitcells, wire_load  # noqa: E402

UNIT_INTERVAL = 62.5e-12
WORD_PERIOD = 8 * UNIT_INTERVAL
# Settling bits. The supply starts up and the coupling capacitors at their mean charge, so the bits
# before the compared ones only take up the power-on reset and the first data edges.
SETTLE_BITS = 48
MAX_LATENCY_BITS = 24
KIT_CELLS = ["INVx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]
LEVELS = ["lane/lm84.sp", "lane/drv.sp", "lane/lane.sp"]
FAR_END = ["bench/channel.sp", "bench/supply.sp"]
BEHAVIOURAL = ["bench/behav/blocks.sp", "cells/decap.sp"]
ERROR_LINE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"interrupted due to error|no such vector|unable to open|undefined parameter")

# Power-on reset and the divider's phase. The synchronised reset lets div2 go at a known k0 edge, so the
# bench can change d at the falling edges of ck2 and keep 250 ps of set-up and hold at lm21.
RESET_RELEASE = 1.11e-9
FIRST_CK2_RISE = 1.75e-9

# The lane leaves idle with its first bits. Until then the keeper holds the pads and the coupling
# capacitors keep the charge they start with. With the groups on from the start the pads sat in a
# steady low through the reset, which took some 50 mV off that charge and left a drift of 0.1 to
# 0.15 mA over the compared bits. The groups come on 650 ps after the first word is launched, inside
# the first run of seven ones, about when its first edge reaches the unit gates at tt.
WAKE_AFTER_FIRST_WORD = 650e-12

# Wake preload. The sides' current takes some 400 ps after the enables to reach its traffic level (tt),
# and a sink that stepped off with the enables left 6 mA missing for that time: 26 mV of overshoot and
# a ring of 23 mV in the first 64 bits after 4 ns. The sink therefore holds the bondwires at the start
# current for 500 ps after the enables and then fades over 1.5 ns, near one period of the supply's
# resonance, so the start current's error against the traffic excites little ring.
PRELOAD_HOLD = 500e-12
PRELOAD_FADE = 1.5e-9

# Largest time step. With a 2 ps step Newton can fail across a clock edge and no shorter retry converges,
# so ngspice stops with "timestep too small" (first met at ff, later at 9.3 ns at tt). The node it names
# is only the first unconverged one in its order. Every corner runs at 1.5 ps.
LARGEST_STEP = "1.5p"

# Supply currents. The three sense sources of lane/lane.sp split the lane's supply by part, and the
# supply's own source gives the total.
SUPPLY = "i(v.xsupply.vsupply)"
PARTS = {"units": "i(v.xlane.vsense_drv)", "predrv": "i(v.xlane.vsense_pre)", "clocks": "i(v.xlane.vsense_clk)"}
RIPPLE_WINDOW_BITS = 64

# The VCSEL's series resistance in bench/channel.sp, which the pads drive through the coupling capacitors
JUNCTION_OHM = 50.0

# Bondwire start without a parameter file (behavioural lane)
BEHAVIOURAL_START = 6e-3

WAVES = ["v(opt)", "v(vdd_die)", "v(vss_die)", SUPPLY, *PARTS.values()]

# ck2 at lm84 and the d pins, written only when the d edges are placed against ck2
CK2 = "v(xlane.ck2)"
D_PINS = [f"v(d{index})" for index in range(8)]

# Run that finds ck2's rises before the lane run places d against them: the reset, the wake and
# four words of traffic.
CLOCK_RUN_WORDS = 4


def corner_from_limits(name):
    limits = tomllib.loads((ROOT / "signoff/gilda.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return {"name": name, "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
                    **corner.get("params", {})}
    raise SystemExit(f"lane: no corner {name} in signoff/gilda.limits.toml")


def own_header(corner, folder, wire=None):
    try:
        setting = wire_load.setting_file(wire)
    except wire_load.WireError as failure:
        raise SystemExit(f"lane: {failure}") from None
    path = folder / "header.spice"
    path.write_text(f"* {corner['name']}\n"
                    f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm\n"
                    f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n"
                    f".param rscale={corner['rscale']} cscale={corner['cscale']}\n"
                    f'.include "{setting}"\n')
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    return path


# Behavioural lane codes: the best of the behavioural fall-code scan at ss (rise 15, fall 15, td code 12,
# about 27 ps in the behavioural line) and the codes nearest 50 ohm at tt.
BEHAVIOURAL_CODES = {"rise": 15, "fall": 15, "td": 12, "pcal": 25, "ncal": 25}
CODE_NAMES = ("rise", "fall", "td", "pcal", "ncal")
BANK_CODES = ("rise", "fall", "td")


def given_codes(args):
    return {key: getattr(args, key) for key in CODE_NAMES if getattr(args, key) is not None}


def trained_codes(corner_name, folder, bank8=False):
    """Fits at this corner, then zcal and the eye search of the real logic on the model, for BANK16
    and with bank8 for BANK8 in the half-rate mode too."""
    from bench import model

    folder.mkdir(parents=True, exist_ok=True)
    try:
        trained = model.train_at_corner(folder, corner_name, bank8=bank8)
    except model.BenchFailed as failure:
        raise SystemExit(f"lane: training on the model failed: {failure}") from None
    return trained


def model_eye(trained, chosen, stream, compared, rate=16):
    """The model on the same bits with the same codes, measured as the transistor lane is.

    At 8 Gb/s the logic runs in its half-rate mode with the codes in BANK8, and the eye is taken
    on every second bit of d at 125 ps a bit.
    """
    from bench import model

    share = 16 // rate
    try:
        run = model.model_wave(trained["params"].parent, trained["params"], chosen, bits=len(stream),
                               binary=trained["binary"], name="compare", rate=rate)
    except model.BenchFailed as failure:
        raise SystemExit(f"lane: model run failed: {failure}") from None
    line = run["bits"]
    if len(line) < len(stream):
        raise SystemExit(f"lane: the model run sent {len(line)} bits, the lane {len(stream)}")
    if share == 2 and line[0:len(line) - 1:2] != line[1::2]:
        raise SystemExit("lane: the logic's bits on the model are not sent twice at 8 Gb/s")

    # The logic's generator has run since bring-up, so its bits are PRBS7 from another point of the
    # period. Whole periods are compared, which holds the same patterns as the transistor lane.
    bits = line[::share]
    if not any(bits) or any(bits[n + 7] != bits[n] ^ bits[n + 1] for n in range(len(bits) - 7)):
        raise SystemExit("lane: the logic's bits on the model are not PRBS7")
    unit_interval, settle = UNIT_INTERVAL * share, SETTLE_BITS // share
    start = run["start"] + settle * unit_interval
    result = eye(run["time"], run["opt_ma"], bits[settle:settle + compared], unit_interval, start,
                 max_latency_bits=model.MAX_LATENCY_BITS // share)
    return result, run["cpu_s"]


def bits_of(value, width):
    if not 0 <= value < 2 ** width:
        raise SystemExit(f"lane: code {value} does not fit in {width} bits")
    return [(value >> index) & 1 for index in range(width)]


def edge_points(times, levels):
    """Corners of a logic waveform with 10 ps edges centred on the given times, levels 0 or 1."""
    points = []
    for time, level in zip(times, levels):
        if points and points[-1][1] == level:
            continue
        if points:
            points.append((time - 5e-12, points[-1][1]))
        points.append((time + 5e-12, level))
    return points


def smooth_source(name, node, points, vdd):
    """A behavioural source on vss_die that follows the corners without a breakpoint at each.

    Every such source stands for the logic on the die, so it rides on the die's vss.

    A breakpoint cuts the next step to a tenth, and the lane's sources have thousands of corners.
    pwl() holds its end values beyond the points given, so the first and last are repeated
    far outside the run.
    """
    corners = [(-1.0, points[0][1])] + [point for point in points if point[0] > 0] + [(1.0, points[-1][1])]
    pairs = ", ".join(f"{time:.6e},{level * vdd:.4g}" for time, level in corners)
    return f"b{name} {node} vss_die v=pwl(time, {pairs})"


def mean_pad_levels(vdd):
    """Mean Thevenin levels of the two pads over a PRBS7 period, from the architecture's unit counts.

    A rise unit sits at P = 0, N = 1 and a fall unit at P = 1, N = 0 whether or not its code bit is set,
    so without pulses the mean is the same for every code: the main group's 32 units follow the data
    (64 ones in 127 bits), the 15 fall units hold side P high and the 15 rise units side N. Used for
    the behavioural lane, whose rise and fall codes are equal, so the pulses add nothing.
    """
    return vdd * (32 * 64 / 127 + 15) / 62, vdd * (32 * 63 / 127 + 15) / 62


def pulse_shares(delays, step=0.1e-12, rate=16):
    """Shares of time that the rise and the fall pulse are on over a PRBS7 period.

    delays maps rise, rise_short, fall and fall_short to the line's delay of an edge, the short one
    for an edge that ends a one-UI run. Both pulses come from ser and its delayed copies, as in the
    model: rise = ser and not delayed, fall = not ser and delayed. At 8 Gb/s ser carries every bit
    twice, so no run is one UI long.
    """
    period = 127 * 16 // rate
    bits = lane_bits(prbs7(3 * 127), rate)
    edges = [(index * UNIT_INTERVAL, bit) for index, bit in enumerate(bits) if index and bit != bits[index - 1]]
    time = np.arange(period * UNIT_INTERVAL, 2 * period * UNIT_INTERVAL, step)
    ser = np.array(bits)[np.floor(time / UNIT_INTERVAL + 1e-9).astype(int)]
    shares = {}
    for group, level in (("rise", 1), ("fall", 0)):
        delayed = np.full(time.shape, bits[0])
        last = None
        for when, bit in edges:
            short = last is not None and when - last < 1.5 * UNIT_INTERVAL
            last = when
            delay = delays[f"{group}_short"] if short and bit == level else delays[group]
            delayed[time >= when + delay] = bit
        pulse = (ser == 1) & (delayed == 0) if group == "rise" else (ser == 0) & (delayed == 1)
        shares[group] = float(np.mean(pulse))
    return shares


def fitted_values(params):
    from bench.logic import read_params

    values = read_params(params)

    def fitted(name):
        if name not in values or not math.isfinite(values[name]):
            raise SystemExit(f"lane: {params} holds no {name}")
        return values[name]

    return values, fitted


def idle_currents(params):
    """The fitted idle currents, clocks running and every enable off, as the lane prints them."""
    _, fitted = fitted_values(params)
    return {"supply_idle_clocks_ma": fitted("idd_idle_clocks") * 1e3,
            "supply_idle_emphasis_ma": fitted("idd_idle_emphasis") * 1e3}


def check_fitted_wire(params, wire):
    """The fits behind the codes and the start current must have run at the lane's wire load."""
    _, fitted = fitted_values(params)
    if not math.isclose(fitted("wire_load"), wire, rel_tol=1e-6):
        raise SystemExit(f"lane: {params} was fitted at a wire load of {fitted('wire_load') * 1e15:.4g} fF, "
                         f"the lane runs at {wire * 1e15:.4g} fF")


def echoed_wire(log_path, wire):
    """The wire load that the lane deck echoed, in fF, which must be the header's."""
    found = re.findall(r"(?m)^wire_load_ff = (\S+)\s*$", log_path.read_text(errors="replace"))
    try:
        value = float(found[0]) if len(found) == 1 else math.nan
    except ValueError:
        value = math.nan
    if not math.isclose(value, wire * 1e15, rel_tol=1e-4):
        raise SystemExit(f"lane: the deck echoed the wire load {found}, the header sets {wire * 1e15:.4g} fF; "
                         f"see {log_path}")
    return value


def state_levels(fitted, codes, rate=16):
    """Open-circuit level of each side in each state at the codes, and the pulses' shares of time."""
    def level(side, state):
        return (fitted(f"lev_{side}_{state}_rise_{codes['rise']}") + fitted(f"lev_{side}_{state}_fall_{codes['fall']}")
                - 0.5 * (fitted(f"lev_{side}_{state}_rise_0") + fitted(f"lev_{side}_{state}_fall_0")))

    levels = {(side, state): level(side, state) for side in ("p", "n") for state in ("high", "low", "rpulse", "fpulse")}
    shares = pulse_shares({f"{group}{kind}": fitted(f"td_{group}{kind}_{codes['td']}")
                           for group in ("rise", "fall") for kind in ("", "_short")}, rate=rate)
    return levels, shares


def state_weights(shares):
    """Share of a PRBS7 period in each state: 64 highs and 63 lows, the pulses taking their share of each."""
    return {"high": 64 / 127 - shares["rise"], "rpulse": shares["rise"],
            "low": 63 / 127 - shares["fall"], "fpulse": shares["fall"]}


def mean_levels(levels, weights):
    return {side: sum(weight * levels[side, state] for state, weight in weights.items()) for side in ("p", "n")}


def fitted_pad_means(params, codes, rate=16):
    """Mean open-circuit levels of the two pads in PRBS7 traffic, from this corner's fitted levels.

    The same sum as the model's: 64 highs and 63 lows in 127 bits, and each pulse level for its share
    of the period. Unequal rise and fall codes move the mean by tens of millivolts, and 200 pF started
    off that charge drifts for some 15 ns.
    """
    _, fitted = fitted_values(params)
    levels, shares = state_levels(fitted, codes, rate)
    means = mean_levels(levels, state_weights(shares))
    return means["p"], means["n"]


def traffic_current(params, codes, vdd, rate=16):
    """The lane's mean supply current in PRBS7 traffic, as far as the fits give it, in amperes.

    Returns the total and its parts: the units' static current (pads open), the charge of the
    predriver, its dummy and the sides above it, the load current that the pads drive through the
    coupling capacitors into the VCSEL, and the clock buffers with mux41 when the file holds them. The
    delay line and the edge gates are left out (the charge fit feeds them apart), and so are the
    divider and lm84.
    """
    values, fitted = fitted_values(params)
    levels, shares = state_levels(fitted, codes, rate)
    weights = state_weights(shares)
    means = mean_levels(levels, weights)

    # Each side is a divider between the rails, so it takes the share level/vdd of its pad current
    # from vdd. The loop current flows out of one pad and into the other.
    load = 0.0
    for state, weight in weights.items():
        swing = levels["p", state] - levels["n", state]
        loop = (fitted(f"rout_p_{state}") + fitted(f"rout_n_{state}") + JUNCTION_OHM)
        current = (swing - (means["p"] - means["n"])) / loop
        load += weight * current * swing / vdd

    # 64 transitions in every PRBS7 period, which spans 254 UI at 8 Gb/s
    period = 127 * 16 // rate
    parts = {"static": fitted("idd_all"),
             "charge": (64 * fitted("q_ui_trans") + (period - 64) * fitted("q_ui_notrans")) / period / UNIT_INTERVAL,
             "load": load}
    if "idd_serialiser" in values:
        parts["serialiser"] = fitted("idd_serialiser")
    return sum(parts.values()), parts


def deck(args, corner, header, netlist, chosen, stream, wave_file, compared, pad_means, start_current,
         d_shift=0.0, stop=None, waves=WAVES):
    vdd = corner["vdd"]
    first_fall = FIRST_CK2_RISE + WORD_PERIOD / 2
    words = math.ceil(len(stream) / 8)
    if stop is None:
        stop = first_fall + (SETTLE_BITS + compared + MAX_LATENCY_BITS + 2) * UNIT_INTERVAL

    lines = [f"* Gilda lane at {corner['name']}", f".include {header}"]
    lines += [f".include {path}" for path in netlist]
    lines += [f".include {ROOT / path}" for path in LEVELS + FAR_END]
    lines += [".csparam wire_load_ff={cw*1e15}"]

    # The logic that drives d, por and the register outputs, and the phase buffers, sit on the die,
    # so their levels ride on vss_die. Board-referenced sources turned the die's common-mode bounce
    # (288 mV at ss) into glitches on the leg enables and the delay-line code. Their own supply keeps
    # their current off the lane's bondwires.
    lines += ["", "* supplies", f"xsupply vdd_die vss_die supply istart={start_current:.6g}",
              "vlogic logic vss_die {vdd}"]

    lines += ["", "* clocks through kit buffers, each period written out as one pulse of the phase"]
    for index, phase in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = index * UNIT_INTERVAL
        lines.append(f"b{phase} {phase}_ideal vss_die v={{vdd}}*u(time-{delay:.4e})*pwl(time-{delay:.4e}"
                     f"-250p*floor((time-{delay:.4e})/250p), 0,0, 10p,1, 125p,1, 135p,0, 250p,0)")
        lines.append(f"x{phase} vss_die logic {phase}_ideal {phase} BUFx4_ASAP7_75t_R")

    lines += ["", "* data through kit inverters, so each source carries the complement"]
    for lane_bit in range(8):
        levels = [1] + [1 - stream[8 * word + lane_bit] if 8 * word + lane_bit < len(stream) else 1
                        for word in range(words)]
        times = [0.0] + [first_fall + d_shift + word * WORD_PERIOD for word in range(words)]
        lines.append(smooth_source(f"d{lane_bit}", f"d{lane_bit}_ideal", edge_points(times, levels), vdd))
        lines.append(f"xd{lane_bit} vss_die logic d{lane_bit}_ideal d{lane_bit} INVx2_ASAP7_75t_R")
    lines.append(smooth_source("por", "por_ideal", edge_points([0.0, RESET_RELEASE], [0, 1]), vdd))
    lines.append("xpor vss_die logic por_ideal por INVx2_ASAP7_75t_R")

    lines += ["", "* register outputs"]
    wake = first_fall + WAKE_AFTER_FIRST_WORD
    for group in ("main", "rise", "fall"):
        lines.append(smooth_source(f"on_{group}", f"on_{group}", edge_points([0.0, wake], [0, 1]), vdd))
    static = {"en": 1, "on_dummy": 1}
    static |= {f"td{index}": bit for index, bit in enumerate(bits_of(chosen["td"], 5))}
    static |= {f"rise{index}": bit for index, bit in enumerate(bits_of(chosen["rise"], 4))}
    static |= {f"fall{index}": bit for index, bit in enumerate(bits_of(chosen["fall"], 4))}
    static |= {f"pcal{index}": bit for index, bit in enumerate(bits_of(chosen["pcal"], 6))}
    static |= {f"ncal{index}": bit for index, bit in enumerate(bits_of(chosen["ncal"], 6))}
    lines += [f"v{name} {name} vss_die {{vdd*{bit}}}" for name, bit in static.items()]

    ports = ("d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 por en on_main on_rise on_fall on_dummy "
             "td0 td1 td2 td3 td4 "
             "rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 pcal0 pcal1 pcal2 pcal3 pcal4 pcal5 "
             "ncal0 ncal1 ncal2 ncal3 ncal4 ncal5 padp padn ckw vdd_die vss_die")
    sizes = "".join(f" {name}={value}" for name, value in lane_sizes(args).items())
    lines += ["", "* the lane", f"xlane {ports} lane cw={{cw}}{sizes}", "cckw ckw vss_die 2f"]

    # The bondwires start at the traffic current, and until the groups are on this sink draws what the
    # lane's blocks do not, so the bondwires see no step at the wake. A start at 6 mA with the groups'
    # 8 mA step at the wake rang through the first compared bits.
    faded = wake + PRELOAD_HOLD + PRELOAD_FADE
    if faded > first_fall + SETTLE_BITS * UNIT_INTERVAL:
        raise SystemExit("lane: the wake preload runs into the compared bits")
    blocks = "-".join(PARTS.values())
    lines += ["", "* wake preload", f"bpreload vdd_die vss_die i=pwl(time, -1,1, {wake + PRELOAD_HOLD:.6e},1, "
              f"{faded:.6e},0, 1,0)*({start_current:.6g}-{blocks})"]

    mean_p, mean_n = pad_means
    lines += ["", "* far end, coupling capacitors at their mean charge", "xchannel padp padn opt vss_die channel"]
    lines.append(f".ic v(xchannel.wirep)={mean_p:.4f} v(xchannel.anode)=0.25 "
                 f"v(xchannel.wiren)={mean_n:.4f} v(xchannel.cathode)=0")

    # The lane's nodes start from zero (uic) on a supply that is already up: its latches and dynamic nodes
    # make a DC operating point unreliable, and the reset and the settling bits bring it to its running state.
    # Newton tolerances loosened from the defaults: device evaluation is 87 % of the run, and on the
    # lanes of 091562b these took a quarter of the iterations off and moved the eye by under 0.1 %.
    lines += ["", ".options klu reltol=5e-3 vntol=1e-4 abstol=1e-9",
              f".tran 0.5p {stop:.6e} 0 {args.step} uic", ".control", "set wr_singlescale",
              "set wr_vecnames", "echo wire_load_ff = $&wire_load_ff", "run",
              f"wrdata {wave_file} {' '.join(waves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", first_fall


def lane_sizes(args):
    """Dummy size and decap split for the lane's subckt, when given; the lane's own defaults otherwise."""
    sizes = {}
    if args.dummy is not None:
        sizes["dummy"] = f"{args.dummy:g}"
    if args.decap is not None:
        fields = args.decap.split(",")
        if len(fields) != 3:
            raise SystemExit(f"lane: --decap takes CDIRECT,CDAMPED,RDAMP, got {args.decap}")
        sizes |= dict(zip(("cdirect", "cdamped", "rdamp"), fields))
    return sizes


def simulate(deck_path, folder, log_path):
    # CPU time of the ngspice process alone, from its own rusage. ngspice's "Total analysis time" is
    # wall-clock time and grows with the machine's load.
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=os.environ | ({"SPICE_USERINIT_DIR": str(folder)} if (folder / ".spiceinit").exists() else {}))
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    found = ERROR_LINE.search(text)
    if process.returncode or found:
        raise SystemExit(f"lane: ngspice failed ({found[0].strip() if found else f'exit {process.returncode}'}); see {log_path}")
    return usage.ru_utime + usage.ru_stime


def plot_eye(path, time, signal, start, latency, phase, threshold, corner, compared, rate=16):
    unit_interval = UNIT_INTERVAL * 16 / rate
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    first = start + latency * unit_interval + phase - unit_interval
    last = first + compared * unit_interval
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for index in range(compared):
        window = np.linspace(first + index * unit_interval, first + (index + 2) * unit_interval, 161)
        if window[-1] > last + unit_interval:
            break
        axes.plot((window - window[0]) * 1e12, np.interp(window, time, signal), color="tab:blue", lw=0.4, alpha=0.5)
    axes.axhline(threshold, color="tab:red", lw=0.8)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("equivalent VCSEL current (mA)")
    axes.set_title(f"Optical eye, {rate} Gb/s PRBS7, corner {corner}")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def pin_edges(waves, vdd):
    """ck2's rises and every d pin's edges at the lane's pins, at half the supply above the die's vss."""
    ground = waves["v(vss_die)"]
    rises = crossings(waves["time"], waves[CK2] - ground, vdd / 2, 1)
    edges = np.sort(np.concatenate([crossings(waves["time"], waves[pin] - ground, vdd / 2) for pin in D_PINS]))
    return rises, edges


def placement(args):
    if args.d_after_rise is not None and args.d_before_rise is not None:
        raise SystemExit("lane: give --d-after-rise or --d-before-rise, not both")
    for value in (args.d_after_rise, args.d_before_rise):
        if value is not None and not 0 <= value < WORD_PERIOD * 1e12:
            raise SystemExit(f"lane: a d edge offset must lie within one ck2 period, got {value} ps")
    return args.d_after_rise is not None or args.d_before_rise is not None


def d_shift_for(args, waves, vdd, first_fall):
    """How far to move every d edge so that the earliest sits --d-after-rise after ck2's rise, or the
    latest --d-before-rise before the next rise, from a run with the edges at ck2's falls."""
    rises, edges = pin_edges(waves, vdd)
    timing = edges_against_clock(edges, rises, first_fall, waves["time"][-1] - WORD_PERIOD / 2)
    if args.d_after_rise is not None:
        return args.d_after_rise * 1e-12 - timing["after"].min(), rises
    return timing["before"].min() - args.d_before_rise * 1e-12, rises


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="run the behavioural stand-ins of bench/behav")
    parser.add_argument("--params", help="parameter file of this corner: run the transistor lane outside signoff "
                                         "with the given codes, no fits, no training and no model")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rise", type=int)
    parser.add_argument("--fall", type=int)
    parser.add_argument("--td", type=int)
    parser.add_argument("--pcal", type=int)
    parser.add_argument("--ncal", type=int)
    parser.add_argument("--dummy", type=float, help="size of the balancing dummy (default: the lane's own)")
    parser.add_argument("--decap", help="decap split CDIRECT,CDAMPED,RDAMP, for example 30p,20p,14")
    parser.add_argument("--wire", help="wire setting of bench/wire/ outside signoff (default: signoff/gilda.toml's)")
    parser.add_argument("--step", help="largest time step (default 1.5p)")
    parser.add_argument("--plot", help="write the eye as a PNG here")
    parser.add_argument("--periods", type=int, default=3, help="PRBS7 periods compared after the settling bits")
    parser.add_argument("--rate", type=int, choices=(16, 8), default=16,
                        help="line rate in Gb/s; at 8 every bit goes twice, as the logic's half-rate mode sends it")
    parser.add_argument("--d-after-rise", type=float,
                        help="put the earliest d edge at the lane's pins this many ps after ck2's rise")
    parser.add_argument("--d-before-rise", type=float,
                        help="put the latest d edge at the lane's pins this many ps before ck2's next rise")
    args = parser.parse_args()
    placed = placement(args)
    if args.periods < 1:
        raise SystemExit("lane: --periods must be at least 1")

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or "build/lane").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if args.params:
        if os.environ.get("SIGNOFF_HEADER") or args.behavioural:
            raise SystemExit("lane: --params runs the transistor lane outside signoff only")
        missing = [key for key in CODE_NAMES if getattr(args, key) is None]
        if missing:
            raise SystemExit(f"lane: --params needs every code; missing {', '.join(missing)}")
        from bench.fits import own_setup

        corner = corner_from_limits(args.corner)
        header, netlist = own_setup(corner, folder, args.wire)
    elif os.environ.get("SIGNOFF_HEADER") and not args.behavioural:
        if args.wire:
            raise SystemExit("lane: under signoff the wire setting is the configuration's (-D wire=...)")
        corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                  "temp": float(os.environ["SIGNOFF_TEMP"])}
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), [Path(os.environ["SIGNOFF_NETLIST"])]
    elif args.behavioural:
        corner = corner_from_limits(args.corner)
        kit = folder / "kitcells.spice"
        kit.write_text(kitcells.cells(KIT_CELLS))
        header, netlist = own_header(corner, folder, args.wire), [ROOT / path for path in BEHAVIOURAL] + [kit]
    else:
        raise SystemExit("lane: the transistor lane runs under signoff (signoff sim signoff/gilda.toml lane), "
                         "or outside it with --params and every code")

    wire = wire_load.required(header, "lane")
    args.step = args.step or LARGEST_STEP
    report = {}
    trained = None
    params = None
    if args.behavioural:
        chosen = BEHAVIOURAL_CODES | given_codes(args)
    elif args.params:
        params = Path(args.params).resolve()
        chosen = given_codes(args)
    else:
        # Codes given on the command line (design sweeps) replace trained ones; signoff gives none.
        # At 8 Gb/s both banks are trained and the lane runs on BANK8.
        half = args.rate == 8
        trained = trained_codes(corner["name"], folder / "model", bank8=half)
        params = trained["params"]
        suffix = "_8g" if half else ""
        chosen = {key: trained[key + suffix] for key in BANK_CODES} | {key: trained[key] for key in ("pcal", "ncal")}
        chosen |= given_codes(args)
        report = {"model_train_eye_ma": trained["eye_height_ma"], "fit_cpu_s": trained["fit_cpu_s"],
                  "train_cpu_s": trained["build_cpu_s"] + trained["cpu_s"]}
        if half:
            report |= {"model_train_eye_8g_ma": trained["eye_height_8g_ma"],
                       **{key: trained[key] for key in BANK_CODES}}
    # Bits at the line rate. Settling, latency and ripple windows keep their length in time.
    share = 16 // args.rate
    unit_interval = UNIT_INTERVAL * share
    settle, latency = SETTLE_BITS // share, MAX_LATENCY_BITS // share
    compared = args.periods * 127
    sent = prbs7(settle + compared + latency + 8 // share)
    stream = lane_bits(sent, args.rate)
    wave_file = folder / "lane.wave"
    if params is not None:
        check_fitted_wire(params, wire)
        pad_means = fitted_pad_means(params, chosen, args.rate)
        start_current, start_parts = traffic_current(params, chosen, corner["vdd"], args.rate)
    else:
        pad_means = mean_pad_levels(corner["vdd"])
        start_current, start_parts = BEHAVIOURAL_START, {}
    setup = (args, corner, header, netlist, chosen, stream)
    idle = idle_currents(params) if params is not None else {}

    # ck2's rises from a short run with d at ck2's falls, then every d edge moved against them
    d_shift, waves_written, placed_figures = 0.0, WAVES, {}
    if placed:
        clock_file = folder / "clock.wave"
        first_fall = FIRST_CK2_RISE + WORD_PERIOD / 2
        text, _ = deck(*setup, clock_file.name, compared * share, pad_means, start_current,
                       stop=first_fall + CLOCK_RUN_WORDS * WORD_PERIOD, waves=WAVES + [CK2] + D_PINS)
        (folder / "clock.sp").write_text(text)
        clock_file.unlink(missing_ok=True)
        placed_figures["clock_cpu_s"] = simulate(folder / "clock.sp", folder, folder / "clock.log")
        clock_waves = read_wrdata(clock_file, WAVES + [CK2] + D_PINS)
        try:
            d_shift, rises = d_shift_for(args, clock_waves, corner["vdd"], first_fall)
        except ValueError as failure:
            raise SystemExit(f"lane: ck2 or d edges not found in the clock run: {failure}") from None
        phase = (rises - FIRST_CK2_RISE) % WORD_PERIOD
        phase = np.where(phase > WORD_PERIOD / 2, phase - WORD_PERIOD, phase)
        placed_figures |= {"ck2_rise_delay_ps": float(np.median(phase)) * 1e12, "d_shift_ps": d_shift * 1e12}
        waves_written = WAVES + [CK2] + D_PINS

    text, first_fall = deck(*setup, wave_file.name, compared * share, pad_means, start_current,
                            d_shift=d_shift, waves=waves_written)
    deck_path = folder / "lane.sp"
    deck_path.write_text(text)
    wave_file.unlink(missing_ok=True)
    cpu = simulate(deck_path, folder, folder / "lane.log")
    wire_ff = echoed_wire(folder / "lane.log", wire)

    waves = read_wrdata(wave_file, waves_written)
    time = waves["time"]
    start = first_fall + SETTLE_BITS * UNIT_INTERVAL
    result = eye(time, waves["v(opt)"], sent[settle:settle + compared], unit_interval, start,
                 max_latency_bits=latency)
    window = start + result["latency_bits"] * unit_interval
    stop = window + compared * unit_interval
    vdd_die, vss_die = waves["v(vdd_die)"], waves["v(vss_die)"]
    supply_ripple = ripple(time, vdd_die, vss_die, window, stop)
    windows = ripple_windows(time, vdd_die, vss_die, window, compared, unit_interval, RIPPLE_WINDOW_BITS // share)
    bounce = common_mode_bounce(time, vdd_die, vss_die, window, stop)

    # Every part at the corner's vdd, as the total is taken
    voltage = np.full(time.shape, corner["vdd"])
    split = energy_split(time, voltage, -waves[SUPPLY], {name: waves[vector] for name, vector in PARTS.items()},
                         window, compared, unit_interval)
    traffic = split["total"] / (corner["vdd"] * unit_interval)

    # Where the d edges of the compared bits sat against ck2 in the lane run itself
    if placed:
        rises, edges = pin_edges(waves, corner["vdd"])
        try:
            timing = edges_against_clock(edges, rises, start, start + compared * unit_interval)
        except ValueError as failure:
            raise SystemExit(f"lane: d edges against ck2: {failure}") from None
        placed_figures |= {"d_after_rise_min_ps": timing["after"].min() * 1e12,
                           "d_before_rise_min_ps": timing["before"].min() * 1e12,
                           "d_edges": timing["count"]}

    plot = args.plot or (folder / "eye.png")
    plot_eye(plot, time, waves["v(opt)"], start, result["latency_bits"], result["phase"], result["threshold"],
             corner["name"], compared, args.rate)

    figures = {
        "prbs7_errors": result["errors"],
        "prbs7_bits": result["bits"],
        "eye_height_ma": result["height"],
        "eye_width_ui": result["width_ui"],
        "ripple_mv": supply_ripple * 1e3,
        "ripple_first_mv": windows[0] * 1e3,
        "ripple_last_mv": windows[-1] * 1e3,
        "cm_bounce_mv": bounce * 1e3,
        "energy_pj_per_bit": split["total"] * 1e12,
        **{f"energy_{name}_pj_per_bit": value * 1e12 for name, value in split["parts"].items()},
        "energy_parts_error_pct": split["error_pct"],
        "supply_start_ma": start_current * 1e3,
        **{f"supply_start_{name}_ma": value * 1e3 for name, value in start_parts.items()},
        "supply_traffic_ma": traffic * 1e3,
        **idle,
        "latency_bits": result["latency_bits"],
        "threshold_ma": result["threshold"],
        "cpu_s": cpu,
        "wire_load_ff": wire_ff,
    }
    # At 8 Gb/s the lane's codes are BANK8's, and the trained BANK16 codes follow in the report
    if args.rate == 16:
        figures |= chosen
    else:
        figures |= {f"{key}_8g": chosen[key] for key in BANK_CODES} | {key: chosen[key] for key in ("pcal", "ncal")}
        figures["rate_gbps"] = args.rate
    figures |= placed_figures
    if trained is not None:
        modelled, model_cpu = model_eye(trained, chosen, stream, compared, args.rate)
        figures |= {"model_eye_height_ma": modelled["height"], "model_eye_width_ui": modelled["width_ui"],
                    "model_eye_error_pct": abs(modelled["height"] - result["height"]) / result["height"] * 100}
        figures |= report | {"model_cpu_s": model_cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
