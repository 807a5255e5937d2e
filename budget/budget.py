#!/usr/bin/env python3
"""Link and power budget of the lane from the figures of one sign-off run."""
import argparse
import math
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

# Far end and link constants
BIT_RATE = 16e9            # specification, 16 Gb/s NRZ
BIAS_MA = 5.0              # specification and architecture, module bias through the bias inductors
JUNCTION_OHM = 50.0        # specification, VCSEL junction
THRESHOLD_MA = 0.8         # architecture's rate-equation optics (bench/channel.sp), threshold current


class Missing(Exception):
    pass


def read_figures(path):
    """Lines `name = value` of a bench's output."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, sign, value = line.partition("=")
        if sign:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                continue
    return values


def read_params(path):
    """Lines `name value` of a fitted parameter file."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and not line.startswith("#"):
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                continue
    return values


def need(values, name, where):
    if name not in values or not math.isfinite(values[name]):
        raise Missing(f"{name} ({where})")
    return values[name]


def junction_ma(params, state, codes):
    """Steady junction current of a state at the trained codes, from the fitted Thevenin levels."""
    def level(side):
        lev = lambda group, code: need(params, f"lev_{side}_{state}_{group}_{code}", "fitted levels")
        return lev("rise", codes["rise"]) + lev("fall", codes["fall"]) - 0.5 * (lev("rise", 0) + lev("fall", 0))

    loop = (need(params, f"rout_p_{state}", "fitted levels") + need(params, f"rout_n_{state}", "fitted levels")
            + JUNCTION_OHM)
    return (level("p") - level("n")) / loop * 1e3


def corner_budget(figures, params):
    """Budget of one corner. Raises Missing naming every absent figure that it needs."""
    missing = []
    result = {}

    def take(step):
        try:
            step()
        except Missing as gone:
            missing.append(str(gone))

    def optics():
        codes = {name: int(need(figures, name, "lane bench")) for name in ("rise", "fall")}
        swing = junction_ma(params, "high", codes) - junction_ma(params, "low", codes)

        # The coupling capacitors centre the swing on the bias, because the static pattern is code-free.
        one, zero = BIAS_MA + swing / 2, BIAS_MA - swing / 2
        result["swing_ma"] = swing
        result["oma_ma"] = max(one - THRESHOLD_MA, 0.0) - max(zero - THRESHOLD_MA, 0.0)
        result["extinction_db"] = (10 * math.log10((one - THRESHOLD_MA) / (zero - THRESHOLD_MA))
                                   if zero > THRESHOLD_MA else math.inf)
        result["eye_height_ma"] = need(figures, "eye_height_ma", "lane bench")

    def energy():
        result["energy_pj"] = need(figures, "energy_pj_per_bit", "lane bench")
        for part in ("units", "predrv", "clocks"):
            result[f"energy_{part}_pj"] = need(figures, f"energy_{part}_pj_per_bit", "lane bench")

    def supply():
        vdd = need(params, "vdd", "fitted parameters")
        traffic = need(figures, "supply_traffic_ma", "lane bench")
        result["traffic_ma"] = traffic
        result["power_mw"] = traffic * vdd

        # Efficiency as "A Differential Push-Pull Voltage Mode Driver for Vertical-Cavity Surface
        # Emitting Laser" defines it (Section 5.4), with the optical power given as equivalent current.
        # Bias power is taken in the modelled junction alone. The module's bias source and its
        # headroom are outside the specification, so they are not counted.
        total = result["power_mw"] + BIAS_MA ** 2 * JUNCTION_OHM * 1e-3
        result["pce_pct"] = (BIAS_MA - THRESHOLD_MA) / total * 100

    def idle():
        result["idle_static_ma"] = need(params, "idd_off", "fitted parameters") * 1e3

        # ckbuf and div2 keep running in idle, and no bench or fit gives their current there.
        result["idle_ma"] = result["idle_static_ma"] + need(figures, "supply_idle_clocks_ma", "no bench prints it")

    for step in (optics, energy, supply, idle):
        take(step)
    return result, missing


ROWS = [
    ("Junction swing, steady high to steady low", "swing_ma", "mA", 3),
    ("OMA as equivalent VCSEL current", "oma_ma", "mA", 3),
    ("Optical eye height at the eye centre (lane bench)", "eye_height_ma", "mA", 3),
    ("Extinction ratio at the 5 mA bias", "extinction_db", "dB", 2),
    ("Energy per bit, whole lane", "energy_pj", "pJ/b", 3),
    ("Energy per bit, driver units", "energy_units_pj", "pJ/b", 3),
    ("Energy per bit, emphasis path and predriver", "energy_predrv_pj", "pJ/b", 3),
    ("Energy per bit, clocks and serialiser", "energy_clocks_pj", "pJ/b", 4),
    ("Supply current in traffic", "traffic_ma", "mA", 2),
    ("Supply power in traffic", "power_mw", "mW", 2),
    ("Idle current of units and predriver, every enable off", "idle_static_ma", "mA", 4),
    ("Idle supply current, clocks included", "idle_ma", "mA", 4),
    ("Power-conversion efficiency, normalised to the slope efficiency", "pce_pct", "%", 1),
]


def table(corner, result):
    lines = [f"### {corner}", "", "| Figure | Value | Unit |", "|---|---|---|"]
    for label, key, unit, digits in ROWS:
        value = f"{result[key]:.{digits}f}" if key in result else "missing"
        lines.append(f"| {label} | {value} | {unit} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", required=True, help="report.json of a signoff run")
    parser.add_argument("--run", help="how the run is named in the document")
    parser.add_argument("--out", default="doc/budget.md")
    args = parser.parse_args()

    report = Path(args.report)
    if not report.is_file():
        sys.exit(f"budget: no report at {report}")
    run = args.run or str(report)
    lines = [f"Generated by budget/budget.py from the schematic figures of the {run}.", "",
             "# Link and power budget", "",
             f"Bias {BIAS_MA:g} mA, junction {JUNCTION_OHM:g} ohm, threshold {THRESHOLD_MA:g} mA, "
             f"{BIT_RATE / 1e9:g} Gb/s.", ""]
    failed = []
    for corner in CORNERS:
        folder = report.parent / "spec" / "lane" / corner
        try:
            figures = read_figures(folder / "command.log")
            params = read_params(folder / "model" / "params.txt")
        except OSError as error:
            figures, params = {}, {}
            failed.append(f"{corner}: {error}")
        result, missing = corner_budget(figures, params)
        failed += [f"{corner}: {name}" for name in missing]
        lines += table(corner, result) + [""]
    if failed:
        lines += ["## Missing figures", ""] + [f"- {name}" for name in failed] + [""]

    text = "\n".join(lines)
    Path(args.out).write_text(text)
    print(text)
    if failed:
        sys.exit("budget: missing " + ", ".join(failed))


if __name__ == "__main__":
    main()
