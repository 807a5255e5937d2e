#!/usr/bin/env python3
"""Link and power budget of the lane from the figures of one sign-off run."""
import argparse
import math
import sys
import textwrap
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

# Far end and link constants
BIT_RATE = 16e9            # specification, 16 Gb/s NRZ
BIAS_MA = 5.0              # specification and architecture, module bias through the bias inductors
JUNCTION_OHM = 50.0        # specification, VCSEL junction
THRESHOLD_MA = 0.8         # architecture's rate-equation optics (bench/channel.sp), threshold current

# Bias supply that the bias current is charged at. The specification leaves the module's bias source
# out, and a real VCSEL drops far more than the modelled junction's 0.25 V at 5 mA, so we take the
# 2.75 V of the thesis's own measurement, which keeps our figure comparable with its Table 5.1.
BIAS_SUPPLY_V = 2.75
THESIS_BIAS_SUPPLY_V = 2.75

# the thesis's Table 5.1
THESIS_OPTICAL_MW = 1.36
THESIS_SLOPE_MW_PER_MA = 0.3
THESIS_TOTAL_MW = 24.2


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


# Power-conversion efficiency as "A Differential Push-Pull Voltage Mode Driver for Vertical-Cavity Surface
# Emitting Laser" counts it (Section 5.4): optical power over the total power drawn, in which the bias
# current is drawn from its own supply (eq. 5.5). Dividing the optical power by the slope efficiency
# takes the laser's own efficiency out, so it is given here as equivalent current.
def total_power_mw(supply_mw, bias_ma, bias_supply_v):
    return supply_mw + bias_ma * bias_supply_v


def slope_normalised_pce_pct(optical_ma, total_mw):
    return optical_ma / total_mw * 100


def corner_budget(figures, params, bias_supply_v=BIAS_SUPPLY_V):
    """Budget of one corner. Returns it and the list of every absent figure that it needs."""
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

        # mean optical power above threshold
        optical = BIAS_MA - THRESHOLD_MA
        result["bias_mw"] = BIAS_MA * bias_supply_v
        result["total_mw"] = total_power_mw(result["power_mw"], BIAS_MA, bias_supply_v)
        result["pce_pct"] = slope_normalised_pce_pct(optical, result["total_mw"])
        thesis = total_power_mw(result["power_mw"], BIAS_MA, THESIS_BIAS_SUPPLY_V)
        result["pce_thesis_supply_pct"] = slope_normalised_pce_pct(optical, thesis)

        # The junction-only figure charges the bias at its drop across the modelled 50 ohm alone, so
        # it leaves out the bias source and overstates the efficiency. It is kept for comparison.
        junction = result["power_mw"] + BIAS_MA ** 2 * JUNCTION_OHM * 1e-3
        result["pce_junction_only_pct"] = slope_normalised_pce_pct(optical, junction)

    def idle_static():
        result["idle_static_ma"] = need(params, "idd_off", "fitted parameters") * 1e3

    def idle_clocks():
        result["idle_clocks_ma"] = need(figures, "supply_idle_clocks_ma", "lane bench")

    def idle_emphasis():
        result["idle_emphasis_ma"] = need(figures, "supply_idle_emphasis_ma", "lane bench")

    def idle():
        parts = ("idle_static_ma", "idle_clocks_ma", "idle_emphasis_ma")
        if all(part in result for part in parts):
            result["idle_ma"] = sum(result[part] for part in parts)

    for step in (optics, energy, supply, idle_static, idle_clocks, idle_emphasis, idle):
        take(step)
    return result, missing


def rows(bias_supply_v):
    return [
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
        (f"Bias power at the {bias_supply_v:g} V bias supply", "bias_mw", "mW", 2),
        ("Total power, lane and bias", "total_mw", "mW", 2),
        (f"Power-conversion efficiency at the {bias_supply_v:g} V bias supply, slope-normalised", "pce_pct", "%", 1),
        (f"The same at the thesis's {THESIS_BIAS_SUPPLY_V:g} V bias supply", "pce_thesis_supply_pct", "%", 1),
        ("The same, junction-only (bias at its 0.25 V across the junction)", "pce_junction_only_pct", "%", 1),
        ("Idle current of units and predriver, every enable off", "idle_static_ma", "mA", 4),
        ("Idle current of clocks, lm84 and mux41, en low", "idle_clocks_ma", "mA", 4),
        ("Idle current of delay line, edge gates and dummy", "idle_emphasis_ma", "mA", 4),
        ("Idle supply current, whole lane", "idle_ma", "mA", 4),
    ]


def table(corner, result, bias_supply_v=BIAS_SUPPLY_V):
    lines = [f"### {corner}", "", "| Figure | Value | Unit |", "|---|---|---|"]
    for label, key, unit, digits in rows(bias_supply_v):
        value = f"{result[key]:.{digits}f}" if key in result else "missing"
        lines.append(f"| {label} | {value} | {unit} |")
    return lines


def introduction(bias_supply_v):
    thesis = slope_normalised_pce_pct(THESIS_OPTICAL_MW / THESIS_SLOPE_MW_PER_MA, THESIS_TOTAL_MW)
    if bias_supply_v == THESIS_BIAS_SUPPLY_V:
        supply = (f"We charge the bias at the thesis's own {bias_supply_v:g} V, because the specification states no "
                  "bias supply and a real VCSEL drops far more than the modelled junction.")
    else:
        supply = (f"We charge the bias at {bias_supply_v:g} V, as given for this table, and show the figure at the "
                  f"thesis's own {THESIS_BIAS_SUPPLY_V:g} V beside it.")
    paragraphs = [
        "The budget takes each corner's lane bench figures and fitted parameters from one sign-off run. The VCSEL "
        f"is biased at {BIAS_MA:g} mA through the module's bias inductors, with a {JUNCTION_OHM:g} ohm junction and "
        f"a {THRESHOLD_MA:g} mA threshold, and the lane sends {BIT_RATE / 1e9:g} Gb/s.",

        "The power-conversion efficiency is counted as in \"A Differential Push-Pull Voltage Mode Driver for "
        "Vertical-Cavity Surface Emitting Laser\" (Section 5.4, eq. 5.5). It is the mean optical power over the "
        "total power, which is the lane's supply power in traffic plus the bias current times the bias-supply "
        "voltage. The optical power is divided by the slope efficiency, so it reads as the equivalent current "
        f"above threshold ({BIAS_MA - THRESHOLD_MA:g} mA). {supply} The thesis's Table 5.1 "
        f"({THESIS_OPTICAL_MW:g} mW of optical power at {THESIS_SLOPE_MW_PER_MA:g} mW/mA over {THESIS_TOTAL_MW:g} mW) "
        f"gives {thesis:.2f} % by the same formula, its printed 18.72 % within the rounding of those figures. The "
        "junction-only row charges the bias at its 0.25 V across the modelled junction and leaves the bias source "
        "out, so it overstates the efficiency and is given for comparison only.",

        "The clocks keep running in idle. The fits' idle run holds en low and every enable off while ckbuf and "
        "div2 run, and averages each supply over four whole ck2 periods after the reset and settling. The clock "
        "row is the lane's clock supply (ckbuf, div2, and lm84 and mux41 with their clocks gated), and the next "
        "row the delay line, the edge gates and the dummy, which hold still. The lane bench prints both from the "
        "fitted parameters. The units' and the predriver's idle current is the level fit's idd_off.",
    ]
    lines = []
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, 100, break_on_hyphens=False) + [""]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", required=True, help="report.json of a signoff run")
    parser.add_argument("--run", help="how the run is named in the document")
    parser.add_argument("--out", default="doc/budget.md")
    parser.add_argument("--bias-supply", type=float, default=BIAS_SUPPLY_V,
                        help=f"bias-supply voltage that the bias current is charged at (default {BIAS_SUPPLY_V:g} V)")
    args = parser.parse_args()
    if not args.bias_supply > 0:
        sys.exit(f"budget: --bias-supply must be above zero, got {args.bias_supply}")

    report = Path(args.report)
    if not report.is_file():
        sys.exit(f"budget: no report at {report}")
    run = args.run or str(report)
    lines = [f"Generated by budget/budget.py from the schematic figures of the {run}.", "",
             "# Link and power budget", ""] + introduction(args.bias_supply)
    failed = []
    for corner in CORNERS:
        folder = report.parent / "spec" / "lane" / corner
        try:
            figures = read_figures(folder / "command.log")
            params = read_params(folder / "model" / "params.txt")
        except OSError as error:
            figures, params = {}, {}
            failed.append(f"{corner}: {error}")
        result, missing = corner_budget(figures, params, args.bias_supply)
        failed += [f"{corner}: {name}" for name in missing]
        lines += table(corner, result, args.bias_supply) + [""]
    if failed:
        lines += ["## Missing figures", ""] + [f"- {name}" for name in failed] + [""]

    text = "\n".join(lines)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text)
    if failed:
        sys.exit("budget: missing " + ", ".join(failed))


if __name__ == "__main__":
    main()
