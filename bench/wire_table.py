#!/usr/bin/env python3
"""doc/wire_load.md: every row of the analog benches at 0.15 and 0.30 fF of wire, and its margin plot."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/gilda.toml"
LIMITS = ROOT / "signoff/gilda.limits.toml"
STANDARD = ROOT / "bench/studies/wire_standard.csv"
RESULTS = ROOT / "build/signoff/doubled"
CORNERS = ("tt", "ss", "ff")
BENCHES = ("lane", "zcal", "model", "dline", "emph")
DOUBLED_FF = 0.30

# where a figure comes from; every other figure is the schematic's
FROM = {"lane.model_eye_error_pct": "model against schematic", "model": "model"}

# Causes of rows that the doubled load breaks, and of runs that failed, found by looking at the runs.
# A broken row or failed run without one is listed with its cause not found yet.
CAUSES = {}
RUN_CAUSES = {}

# figures no row judges, shown at 0.30 fF for each bench, with the 0.15 fF ones of the standard file's
# source where it gives them (rows named figure:BENCH.NAME)
OTHERS = {
    "lane": ["rise", "fall", "td", "pcal", "ncal", "model_eye_height_ma", "supply_traffic_ma"],
    "zcal": ["zout_bench_error_pct", "zout_traffic_error_pct", "calibration_failures", "order_spread_codes",
             "offset_left_codes", "best_code_samples", "pcal_min", "pcal_max", "ncal_min", "ncal_max"],
    "model": ["rise", "fall", "td"],
    "dline": ["td_side_diff_ps", "main_pulse_skew_ps"],
    "emph": [],
}
# the zcal bench's worst-of-both count was printed as best_code_samples before it had its own name
RENAMED = {"best_code_samples": "best_worst_of_both_samples"}
PRINTED = re.compile(r"(?m)^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

WIRE_PRINTED = re.compile(r"(?m)^wire_load_ff\s*=\s*(\S+)\s*$|\bwire_load_ff=([-+.\deE]+)")


class TableError(Exception):
    pass


def spec_rows(config=None, limits=None, benches=None):
    """The rows of the limits and of the configuration that judge the given benches, in file order."""
    config, limits = config or CONFIG, limits or LIMITS
    rows = []
    for path, locked in ((limits, True), (config, False)):
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            bench = row["figure"].split(".", 1)[0]
            if bench in (benches or BENCHES):
                rows.append(dict(row, bench=bench, locked=locked))
    return rows


def read_values(path):
    """{(row, corner): value} from a values.csv of signoff, or a file of the same columns with # comments."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    values = {}
    for entry in csv.DictReader(lines):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: row {entry.get('row')} at {entry.get('where')} has value "
                             f"{entry.get('value')!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: row {entry['row']} at {entry['where']} has value {entry['value']}")
        values[(entry["row"], entry["where"])] = value
    return values


def source_of(path):
    """The first comment line of the standard figures' file, which names their run."""
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            return line.lstrip("# ").strip()
    raise TableError(f"{path} names no source in a first comment line")


def read_run(results, bench, corner):
    """One doubled run: its record, figures and printed wire load, or None where no record exists."""
    folder = Path(results) / f"{bench}_{corner}"
    record_path = folder / "run.json"
    if not record_path.exists():
        return None
    record = json.loads(record_path.read_text())
    values_path = folder / "spec/values.csv"
    values = read_values(values_path) if values_path.exists() else {}
    wire, printed = None, {}
    for log in [folder / f"spec/{bench}/{corner}/{name}" for name in ("run.log", "command.log")]:
        if log.exists():
            text = log.read_text(errors="replace")
            printed.update((name, float(value)) for name, value in PRINTED.findall(text))
            found = WIRE_PRINTED.search(text)
            if found and wire is None:
                wire = float(found[1] or found[2])
    # signoff sim's own first line gives the reason of a failed run
    output = Path(results) / f"{bench}_{corner}.log"
    said = output.read_text(errors="replace").splitlines() if output.exists() else []
    reason = re.sub(r";? see \S+$", "", said[0].split(": ", 1)[-1]).strip() if said else None
    return {"record": record, "values": values, "wire": wire, "printed": printed, "reason": reason}


def recorded_failed(run):
    """A run that its record gives as failed or not run: its missing figures are expected."""
    record = run["record"] if run else None
    return bool(record) and (record.get("exit") not in (0, None) or bool(record.get("not_run")))


def margin(row, value):
    """Positive when met: the distance to the row's limit in its own unit."""
    if "min" in row and "max" in row:
        return min(value - row["min"], row["max"] - value)
    if "min" in row:
        return value - row["min"]
    return row["max"] - value


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = row.get("unit", "")
    text = " and ".join(parts) + (f" {unit}" if unit else "")
    if row.get("corners"):
        text += f", {', '.join(row['corners'])} only"
    if row.get("stretch"):
        text += ", stretch"
    return text


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100 or float(value).is_integer():
        return f"{value:.4g}" if not float(value).is_integer() else f"{value:.0f}"
    return f"{value:.3g}"


def judged_here(row, corner):
    return not row.get("corners") or corner in row["corners"]


def build(results=RESULTS, standard=STANDARD, config=None, limits=None):
    """The table's entries, the runs and the problems that make the generator fail."""
    rows = spec_rows(config, limits)
    base = read_values(standard)
    runs = {(bench, corner): read_run(results, bench, corner) for bench in BENCHES for corner in CORNERS}
    problems = []
    for (bench, corner), run in runs.items():
        if run is None:
            problems.append(f"{bench} at {corner}: no run record ({Path(results) / f'{bench}_{corner}/run.json'})")
        elif not recorded_failed(run) and (run["wire"] is None or abs(run["wire"] - DOUBLED_FF) > 1e-6):
            problems.append(f"{bench} at {corner}: the run printed wire_load_ff = {run['wire']}, "
                            f"not {DOUBLED_FF:g}")

    entries = []
    for row in rows:
        for corner in CORNERS:
            key = (row["name"], corner)
            run = runs[(row["bench"], corner)]
            doubled = run["values"].get(key) if run else None
            standard_value = base.get(key)
            judged = judged_here(row, corner)
            if standard_value is None and judged:
                problems.append(f"row {row['name']} at {corner}: no 0.15 fF figure in {standard}")
            if doubled is None and judged and run is not None and not recorded_failed(run):
                problems.append(f"row {row['name']} at {corner}: no 0.30 fF figure in a run that completed")
            entries.append({"row": row, "corner": corner, "standard": standard_value, "doubled": doubled,
                            "run": run, "judged": judged})
    return entries, runs, problems


def missed(entry, load):
    value = entry[load]
    return value is not None and entry["judged"] and margin(entry["row"], value) < 0


def broken(entries):
    """Judged entries met at 0.15 fF and missed at 0.30 fF."""
    return [entry for entry in entries
            if entry["standard"] is not None and not missed(entry, "standard") and missed(entry, "doubled")]


def figure_text(entry, load):
    value = entry[load]
    if value is not None:
        text = f"{number(value)}"
        return f"**{text}**" if missed(entry, load) else text
    if not entry["judged"]:
        return ""
    if load == "standard":
        return "missing"
    run = entry["run"]
    if run is None:
        return "missing (no run)"
    if run["record"].get("not_run"):
        return "not run"
    return "missing (run failed)" if recorded_failed(run) else "missing"


def margin_text(entry, load):
    value = entry[load]
    if value is None:
        return ""
    text = number(margin(entry["row"], value))
    if not entry["judged"]:
        return f"({text})"
    return f"**{text}**" if missed(entry, load) else text


def outcome(run):
    if run is None:
        return "no record"
    record = run["record"]
    if record.get("not_run"):
        return f"not run: {record['not_run']}"
    if record.get("exit") != 0:
        reason = record.get("reason") or run.get("reason")
        return f"failed (exit {record.get('exit')})" + (f": {reason}" if reason else "")
    return "completed"


def from_text(row):
    return FROM.get(row["figure"], FROM.get(row["bench"], "schematic"))


# what a run reads; the study's own scripts and the documents are left out
READ_BY_RUNS = ["cells", "lane", "bench", "model", "rtl", "tb", "meas", "signoff", ":!bench/wire_table.py",
                ":!bench/wire_study.py", ":!bench/studies"]


def changed_between(older, newer):
    """Files that runs read and that differ between two commits, or None when git cannot tell."""
    import subprocess
    found = subprocess.run(["git", "diff", "--name-only", older, newer, "--", *READ_BY_RUNS], cwd=ROOT,
                           capture_output=True, text=True)
    return found.stdout.split() if found.returncode == 0 else None


def commit_note(runs):
    """A sentence on what differs, for the runs, between the commits they ran on."""
    import subprocess
    names = list(commits(runs))
    if len(names) < 2:
        return ""
    times = {}
    for name in names:
        found = subprocess.run(["git", "log", "-1", "--format=%ct", name], cwd=ROOT, capture_output=True, text=True)
        if found.returncode != 0:
            return ""
        times[name] = int(found.stdout.strip())
    names.sort(key=times.get)
    newest = names[-1]
    parts = []
    for name in names[:-1]:
        files = changed_between(name, newest)
        if files is None:
            return ""
        parts.append(f"{name} differs from {newest} in {', '.join(files)}" if files else
                     f"{name} does not differ from {newest}")
    return ("In what the runs read (cells, lane, bench scripts and decks, model, logic, measurement code and the "
            f"sign-off configuration), {'; '.join(parts)}.")


def closest(entries, count=4):
    """The judged rows nearest their limits at 0.30 fF, as a share of the limit."""
    shares = []
    for entry in entries:
        row = entry["row"]
        limit = row.get("min") or row.get("max")
        if entry["doubled"] is None or not entry["judged"] or not limit:
            continue
        # counts that the bench sets
        if row.get("unit") in ("bits", "samples", "flag"):
            continue
        shares.append((margin(row, entry["doubled"]) / abs(limit), entry))
    return [entry for _, entry in sorted(shares, key=lambda item: item[0])[:count]]


def commits(runs):
    found = {}
    for (bench, corner), run in runs.items():
        if run is not None and run["record"].get("commit"):
            found.setdefault(run["record"]["commit"], []).append(f"{bench} {corner}")
    return found


def document(entries, runs, problems, standard_source, plot_name, generator_line, base=None):
    base = base or {}
    lines = [generator_line, "", "# Doubled wire load", ""]
    lines += ["Nothing analog is drawn on ASAP7, so every local net carries an estimated wire load of 0.15 fF, "
              "scaled by the corner's cscale (0.18 fF at ss, 0.12 fF at ff). This study stands in for layout. "
              "It runs every analog bench (lane, model, dline, emph and zcal) at tt, ss and ff with the estimate "
              "doubled to 0.30 fF through `-D wire=doubled`, which includes bench/wire/doubled.sp in place of "
              "bench/wire/standard.sp in every deck, the fits and the zcal decks included. Every run prints "
              "the wire load it ran, and the table below checks that it was 0.3 fF.", ""]
    lines += ["Transistor figures come from the schematic netlists of cells/ (nothing is extracted), and model "
              "figures from the real-number model fitted at the same corner and load in the same run, as the "
              "column \"from\" says. A row's margin is positive when it is met. Where a row judges fewer "
              "corners, the figures at the others are shown with their margin in parentheses. A missed row is "
              "in bold.", ""]

    lines += ["## Runs", ""]
    lines += ["Each bench ran at each corner on its own, with `signoff sim signoff/gilda.toml BENCH --corner "
              "CORNER -D wire=doubled --out build/signoff/doubled/BENCH_CORNER`, ZCAL_WORKERS=2 and "
              "FITS_WORKERS=2, at most four cores at a time (`make doubled-wire`).", ""]
    for commit, names in commits(runs).items():
        lines.append(f"- commit {commit}: {', '.join(names)}")
    lines.append("")
    note = commit_note(runs)
    if note:
        lines += [note, ""]
    lines += ["| run | commit | outcome | wire load printed | CPU s | wall s |", "|---|---|---|---|---|---|"]
    for (bench, corner), run in runs.items():
        record = run["record"] if run else {}
        wire = f"{run['wire']:g} fF" if run and run["wire"] is not None else "none"
        cpu = record.get("cpu_s")
        wall = record.get("wall_s")
        lines.append(f"| {bench} {corner} | {record.get('commit', '')} | {outcome(run)} | {wire} | "
                     f"{'' if cpu is None else f'{cpu:.0f}'} | {'' if wall is None else f'{wall:.0f}'} |")
    lines.append("")
    lines += [f"The 0.15 fF figures are those of {standard_source}, with the precision published there.", ""]

    lines += ["## Rows at both loads", ""]
    near = closest(entries)
    if near:
        lines += ["The rows nearest their limits at 0.30 fF are " + ", ".join(
            f"{entry['row']['name']} at {entry['corner']} ({number(entry['doubled'])} {entry['row'].get('unit', '')}"
            f" against {limit_text(entry['row']).split(',')[0]}, "
            + (f"{number(entry['standard'])} at 0.15 fF)" if entry["standard"] is not None else "no 0.15 fF figure)")
            for entry in near) + ".", ""]
    lines += ["| row | limit | from | corner | 0.15 fF | margin | 0.30 fF | margin |",
              "|---|---|---|---|---|---|---|---|"]
    previous = None
    for entry in entries:
        row = entry["row"]
        first = row["name"] != previous
        previous = row["name"]
        name = f"{row['name']}" + ("" if row["locked"] else " (project row)")
        lines.append(f"| {name if first else ''} | {limit_text(row) if first else ''} | "
                     f"{from_text(row) if first else ''} | {entry['corner']} | {figure_text(entry, 'standard')} | "
                     f"{margin_text(entry, 'standard')} | {figure_text(entry, 'doubled')} | "
                     f"{margin_text(entry, 'doubled')} |")
    lines.append("")
    lines += [f"![Margins at both loads]({plot_name})", ""]
    lines += ["The plot shows each judged row's margin as a share of its limit at both loads. Rows whose limit "
              "is zero (errors, steps backwards) have no such share and are left out of it.", ""]

    others = [(bench, corner, name, runs[(bench, corner)]["printed"].get(name))
              for bench in BENCHES for name in OTHERS.get(bench, []) for corner in CORNERS
              if runs[(bench, corner)] is not None]
    if others:
        lines += ["## Other figures", ""]
        lines += ["Figures that no row judges, as the benches printed them: the codes the lane and "
                  "the model trained on the model (rise, fall, td, pcal, ncal), the model's eye on the lane's "
                  "bits, the calibration's parts and spread, and the delay line's side and skew figures.", ""]
        lines += ["Where the 0.15 fF source gives the figure, it stands before the arrow.", ""]
        lines += [f"| bench | figure | {' | '.join(CORNERS)} |", "|---|---|" + "---|" * len(CORNERS)]
        for bench in BENCHES:
            for name in OTHERS.get(bench, []):
                cells = []
                for corner in CORNERS:
                    run = runs[(bench, corner)]
                    value = run["printed"].get(name, run["printed"].get(RENAMED.get(name))) if run else None
                    before = base.get((f"{bench}.{name}", corner))
                    text = "" if value is None else number(value)
                    if before is not None:
                        text = f"{number(before)} -> {text or 'missing'}"
                    cells.append(text)
                if any(cells):
                    lines.append(f"| {bench} | {name} | {' | '.join(cells)} |")
        lines.append("")

    lines += ["## Rows the doubled load breaks", ""]
    lost = broken(entries)
    if lost:
        for entry in lost:
            row = entry["row"]
            cause = CAUSES.get(row["name"], "The cause has not been found yet.")
            lines.append(f"- {row['name']} at {entry['corner']}: {number(entry['doubled'])} {row.get('unit', '')} "
                         f"against {limit_text(row)} ({number(entry['standard'])} at 0.15 fF). {cause}")
    else:
        lines.append("No row that the runs measured is missed at 0.30 fF.")
    gaps = [entry for entry in entries if entry["doubled"] is None and entry["judged"]]
    if gaps:
        names = list(dict.fromkeys(f"{entry['row']['bench']} {entry['corner']}" for entry in gaps))
        lines += ["", f"Rows of {', '.join(names)} have no 0.30 fF figure, because those runs failed or did "
                      "not run."]
        for (bench, corner), run in runs.items():
            if run is not None and recorded_failed(run):
                cause = RUN_CAUSES.get(f"{bench}_{corner}", "The cause has not been found yet.")
                lines += ["", f"- {bench} at {corner}, {outcome(run)}. {cause}"]
    lines.append("")
    if problems:
        lines += ["## Problems", ""] + [f"- {problem}" for problem in problems] + [""]
    return "\n".join(lines)


def plot(entries, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = [entry for entry in entries if entry["judged"] and not entry["row"].get("stretch")
             and (entry["row"].get("min") or entry["row"].get("max"))]
    labels = [f"{entry['row']['name']} {entry['corner']}" for entry in shown]

    def share(entry, load):
        value = entry[load]
        if value is None:
            return math.nan
        limit = entry["row"].get("min") or entry["row"].get("max")
        return 100 * margin(entry["row"], value) / abs(limit)

    positions = range(len(shown))
    figure, axes = plt.subplots(figsize=(6.4, 0.9 + 0.2 * len(shown)), dpi=72)
    axes.barh([p + 0.2 for p in positions], [share(entry, "standard") for entry in shown], height=0.4,
              color="#4c72b0", label="0.15 fF")
    axes.barh([p - 0.2 for p in positions], [share(entry, "doubled") for entry in shown], height=0.4,
              color="#dd8452", label="0.30 fF")
    for position, entry in zip(positions, shown):
        if entry["doubled"] is None:
            axes.text(0, position - 0.2, " missing", va="center", fontsize=7)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_yticks(list(positions), labels, fontsize=7)
    axes.invert_yaxis()
    axes.set_xlabel("margin, % of the limit (positive when met)")
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", default=str(RESULTS), help="folder of the doubled runs, BENCH_CORNER each")
    parser.add_argument("--standard", default=str(STANDARD), help="0.15 fF figures, values.csv columns")
    parser.add_argument("--out", default="doc/wire_load.md")
    parser.add_argument("--plot", default="plots/wire_margin.png")
    args = parser.parse_args(argv)

    try:
        entries, runs, problems = build(args.results, args.standard)
        source = source_of(args.standard)
    except (TableError, OSError, KeyError, json.JSONDecodeError) as failure:
        print(f"wire_table: {failure}", file=sys.stderr)
        return 2
    out, plot_path = Path(args.out), Path(args.plot)
    out.parent.mkdir(parents=True, exist_ok=True)
    line = ("Generated by bench/wire_table.py (the last step of `make doubled-wire`) from the doubled-wire runs "
            "and the 0.15 fF figures named below; edit the script, not this file.")
    out.write_text(document(entries, runs, problems, source, f"../plots/{plot_path.name}", line,
                            read_values(args.standard)))
    plot(entries, plot_path)
    for problem in problems:
        print(f"wire_table: {problem}", file=sys.stderr)
    print(f"wire_table: wrote {out} and {plot_path}, {len(broken(entries))} rows broken at 0.30 fF, "
          f"{len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
