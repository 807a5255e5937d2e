#!/usr/bin/env python3
"""Block benches, calibration and lane at the crossed corners through signoff sim, and the table of their figures."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/studies/crossed.toml"
LIMITS = "signoff/gilda.limits.toml"
CORNERS = ["ss_cold", "ff_hot", "ss_rc_low", "ff_rc_high"]

# shortest first
BENCHES = ["zout", "dline", "serializer", "predrv", "emph", "zcal", "lane"]

# Budgets of the blocks, from the architecture's block table and the open items. No locked row
# judges these figures, so a miss here is an aim missed.
AIMS = {
    "serializer.ser_skew_ps": {"max": 2, "about": "mux41 ser/serb skew"},
    "serializer.k90_rise_err_ps": {"abs": 2, "about": "ckbuf phase error"},
    "serializer.k180_rise_err_ps": {"abs": 2, "about": "ckbuf phase error"},
    "serializer.k270_rise_err_ps": {"abs": 2, "about": "ckbuf phase error"},
    "serializer.k0_fall_err_ps": {"abs": 2, "about": "ckbuf phase error"},
    "serializer.k90_fall_err_ps": {"abs": 2, "about": "ckbuf phase error"},
    "serializer.k180_fall_err_ps": {"abs": 2, "about": "ckbuf phase error"},
    "serializer.k270_fall_err_ps": {"abs": 2, "about": "ckbuf phase error"},
    "dline.main_pulse_skew_ps": {"max": 2, "about": "edge main/pulse skew"},
    "predrv.pn_skew_own_max_ps": {"max": 2, "about": "predriver P/N skew"},
    "predrv.main_pulse_skew_max_ps": {"max": 2, "about": "main/pulse skew"},
    "predrv.main_pulse_skew_min_ps": {"min": -2, "about": "main/pulse skew"},
    "predrv.q_imbalance_fc": {"abs": 150, "about": "equal charge each UI"},
    "predrv.noemph_q_imbalance_fc": {"abs": 150, "about": "equal charge each UI"},
}

# Command benches have no deck to read their figures from, so the rows' figures and these are expected.
FIGURES = {
    "zcal": ["zout_error_pct", "zout_worst_sample", "samples", "calibration_failures", "order_spread_codes",
             "offset_left_codes", "pcal_min", "pcal_max", "ncal_min", "ncal_max", "cpu_s"],
    "lane": ["cpu_s"],
}

NOTES = {
    "zout": "The bench holds cal code 25 on both sides, so its impedance is not the calibrated one. The 50 ohm "
            "after calibration is the zcal bench's row.",
    "serializer": "The falling phase edges carry the duty error of the bench's kit BUFx4 clock sources as well "
                  "as ckbuf's own.",
    "predrv": "PRBS7 at 16 Gb/s, cal code 25 and every group on. Figures without a prefix have every emphasis "
              "bit set, noemph_ figures none, and notog_ figures none with tog held as well.",
    "zcal": "The calibration on transistors over 30 mismatch samples (seeds 0 to 29), replayed into gilda_zcal "
            "in Icarus. zout_error_pct is the worst side, state and sample, order_spread_codes the largest "
            "distance between two input orders' codes, and offset_left_codes the largest comparator offset "
            "left after the trim, in codes of the replica's step.",
    "lane": "PRBS7 at 16 Gb/s through the whole lane on transistors, with the codes trained on the model fitted "
            "at the same corner. The rows at tt or ss alone judge none of these corners.",
}

UNITS = {"ps": "ps", "ns": "ns", "mw": "mW", "fc": "fC", "ff": "fF", "ohm": "ohm", "ma": "mA", "mv": "mV", "pct": "%",
         "ui": "UI", "bits": "bits", "codes": "codes", "pj_per_bit": "pJ/b"}
ECHO = re.compile(r'^\s*echo\s+"?(\w+) = \$&', re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"Timestep too small|[Ee]rror|aborted|doAnalyses|simulation\(s\) aborted")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() or "unknown", [line[3:] for line in changed.stdout.splitlines()]


# ---- runs ----

def build_folder(bench, corner):
    folder = ROOT / "build/signoff" / f"{Path(CONFIG).stem}.sim.{bench}/spec/{bench}/{corner}"
    return folder if folder.is_dir() else None


def copy_run(source, folder, logs_below=False):
    """The run folder's own files, and with logs_below the logs of its sub-runs (samples, fits)."""
    for item in source.iterdir():
        if item.is_file():
            shutil.copy2(item, folder / item.name)
    if logs_below:
        for item in source.glob("*/**/*.log"):
            target = folder / item.relative_to(source)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(item, target)


def run_one(signoff, bench, corner, results, lock):
    folder = results / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [signoff, "sim", CONFIG, bench, "--corner", corner]
    started = time.time()
    with open(folder / "signoff.txt", "w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        # zcal runs its samples on parallel ngspice workers unless told otherwise, and --jobs counts runs
        environment = dict(os.environ)
        environment.setdefault("ZCAL_WORKERS", "1")
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, env=environment)
        # wait4 gives this run's own CPU time, ngspice included, while the other run goes on
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.time() - started

    # signoff sim empties its folder on the next run of the same bench, so everything is copied now
    source = build_folder(bench, corner)
    if source is not None:
        copy_run(source, folder, logs_below=process.returncode != 0)
    head, changed = commit()
    record = {"bench": bench, "corner": corner, "command": " ".join(command), "exit": process.returncode,
              "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "wall_s": round(wall, 1),
              "commit": head, "changed": changed, "finished": time.strftime("%Y-%m-%d %H:%M:%S")}
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    with lock:
        print(f"{bench} {corner}: exit {process.returncode}, {record['cpu_s']} CPU s", flush=True)


def run_all(signoff, benches, corners, results, jobs):
    """At most `jobs` runs at once, never two of one bench, because they share signoff's folder."""
    waiting = [(bench, corner) for bench in benches for corner in corners]
    busy = set()
    lock = threading.Lock()
    done = threading.Condition(lock)
    threads = []

    def worker(bench, corner):
        try:
            run_one(signoff, bench, corner, results, lock)
        finally:
            with done:
                busy.discard(bench)
                done.notify_all()

    with done:
        while waiting:
            ready = [job for job in waiting if job[0] not in busy]
            if len(busy) >= jobs or not ready:
                done.wait()
                continue
            bench, corner = ready[0]
            waiting.remove(ready[0])
            busy.add(bench)
            thread = threading.Thread(target=worker, args=(bench, corner))
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()


def collect(results, bench, corner, output, source, commit_name, note):
    """Takes in a run that signoff sim made elsewhere: its printed output and a copy of its run folder."""
    folder = results / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    copy_run(source, folder, logs_below=True)
    shutil.copy2(output, folder / "signoff.txt")
    record = {"bench": bench, "corner": corner, "command": None, "exit": None, "cpu_s": None, "wall_s": None,
              "commit": commit_name, "changed": None, "collected_from": [str(output), str(source)], "note": note,
              "finished": time.strftime("%Y-%m-%d %H:%M:%S", time.localtime(output.stat().st_mtime))}
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{bench} {corner}: collected from {output} and {source}")


# ---- table ----

def printed_names(bench):
    """What a run of the bench must print: a deck's echoed figures, or a command bench's rows and FIGURES."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    for entry in config["bench"]:
        if entry["name"] != bench:
            continue
        if "deck" in entry:
            return list(dict.fromkeys(ECHO.findall((ROOT / entry["deck"]).read_text())))
        limits = tomllib.loads((ROOT / LIMITS).read_text())
        judged = [row["figure"].split(".", 1)[1] for source in (limits, config) for row in source.get("spec", [])
                  if row["figure"].startswith(bench + ".")]
        return list(dict.fromkeys(judged + FIGURES.get(bench, [])))
    return []


def read_run(folder):
    """Figures, record and trouble of one run; trouble is empty only when every printed figure is there."""
    record_file = folder / "run.json"
    if not record_file.exists():
        return None
    record = json.loads(record_file.read_text())
    bench, corner = record["bench"], record["corner"]
    # a deck's ngspice log, or a command bench's output
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).exists()]
    log = logs[0].read_text(errors="replace") if logs else ""
    # echo writes "name = value" with single spaces, and meas pads its names, so these are the deck's figures
    figures = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", log)}
    trouble = [re.sub(r";? see \S+", "", line.strip()) for line in log.splitlines() if line.startswith(f"{bench}: ")]
    for line in log.splitlines():
        if ERROR.search(line) and not re.match(r"\s*\w+ = ", line):
            trouble.append(line.strip()[:160])
            break
    if not log:
        trouble.append("no log")
    printed = folder / "signoff.txt"
    said = printed.read_text(errors="replace").splitlines() if printed.exists() else []
    if record["exit"] is None:
        # a collected run keeps signoff's printed rows but not its exit code
        if not said:
            trouble.append("no output of signoff sim")
        elif any(line.startswith("row ") and "not measured" in line for line in said) and not trouble:
            trouble.append("rows not measured")
    elif record["exit"] != 0:
        if not trouble:
            verdict = [line for line in said if line.startswith(f"{bench} {corner}:")]
            trouble.append(verdict[0][:160].strip() if verdict else "no verdict line")
        trouble.append(f"signoff sim exit {record['exit']}")
    if trouble:
        # ngspice names the node where an operating point failed, in this run's log or a sub-run's
        for path in sorted(folder.rglob("*.log")):
            nodes = re.findall(r'trouble with node "([^"]+)"', path.read_text(errors="replace"))
            if nodes:
                trouble.append(f'operating point failed at node "{nodes[0]}" ({path.relative_to(folder)})')
                break
    missing = [name for name in printed_names(bench) if name not in figures]
    if missing:
        trouble.append(f"{len(missing)} of {len(set(missing) | set(figures))} figures not printed")
    trouble = list(dict.fromkeys(trouble))
    analysis = re.findall(rf"Total analysis time \(seconds\) = ({NUMBER})", log)
    record["own_s"] = float(analysis[-1]) if analysis else figures.get("cpu_s")
    return {"figures": figures, "record": record, "trouble": trouble}


def unit_of(name, rows):
    if rows:
        return rows[0].get("unit", "")
    for suffix, unit in UNITS.items():
        if name.endswith("_" + suffix):
            return unit
    return ""


def judge(value, row):
    """True where the value misses the row; a row that names corners judges none of these."""
    if row.get("corners"):
        return False
    if "abs" in row:
        return abs(value) > row["abs"]
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def bound(row, unit):
    parts = []
    if "abs" in row:
        parts.append(f"within +-{row['abs']:g}")
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    text = " ".join(parts) + (f" {unit}" if unit and unit != "%" else unit)
    if row.get("corners"):
        text += f" (at {', '.join(row['corners'])} only)"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def number(value):
    return f"{value:.4g}"


def scrubbed(text, results):
    """Paths made relative to the run folder or the tree, and any other absolute folder dropped."""
    for base in (results, ROOT):
        text = text.replace(f"{base}/", "")
    return re.sub(r"(?<![\w.])/(?:[\w.+-]+/)+", "", text)


def table(results, out):
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    own = tomllib.loads((ROOT / CONFIG).read_text())
    rows = {}
    for source, kind in ((limits, "locked"), (own, "project")):
        for row in source.get("spec", []):
            rows.setdefault(row["figure"], []).append(dict(row, kind=kind))

    runs = {(bench, corner): read_run(results / bench / corner) for bench in BENCHES for corner in CORNERS}
    done = [run for run in runs.values() if run]
    collected = [run for run in done if run["record"]["exit"] is None]
    # runs made on the same state of the tree: its commit and the files it had changed or not yet committed
    trees = {}
    for (bench, corner), run in runs.items():
        if run and run["record"]["changed"] is not None:
            tree = (run["record"]["commit"], tuple(sorted(run["record"]["changed"])))
            trees.setdefault(tree, {}).setdefault(bench, []).append(corner)

    lines = ["This file is generated by `bench/crossed.py table`, the last step of `make crossed`, so edit the "
             "script, not the file.", "", "# Crossed corners", ""]
    lines += ["The locked corners pair slow devices with 95 C and the passives at +20 %, and fast devices with -5 C "
              "and -20 %. The specification's ranges (0.665 to 0.735 V, -5 to 95 C, passives +-20 %) also allow "
              "the crossings below. The shortest bench of each block, the calibration (zcal) and the whole lane "
              f"run once at each of them, outside CI, with `make crossed`, which reads the corners and benches "
              f"from {CONFIG}.", ""]
    lines += ["| corner | process | supply (V) | temperature (C) | rscale, cscale |", "|---|---|---|---|---|"]
    for corner in own["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner['params']['rscale']:g} |")
    lines.append("")
    lines += [f"Every figure is from the schematic (cells/ netlists, no extraction), run with "
              f"`signoff sim {CONFIG} BENCH --corner NAME`. A locked row is a row of the specification's limits, "
              "a project row one of the sign-off's own, and an aim a block budget that no row judges. A miss is "
              "marked in bold.", ""]
    # the configuration as the runs named it, where that was another path
    earlier = {}
    for (bench, corner), run in runs.items():
        command = run["record"]["command"] if run else None
        if command and command.split()[2] != CONFIG:
            earlier.setdefault(command.split()[2], []).append(bench)
    for path, benches in earlier.items():
        lines += [f"The runs of {listed(list(dict.fromkeys(benches)))} read the configuration at its earlier "
                  f"path, {path}.", ""]
    for (head, changed), benches in trees.items():
        who = listed([bench if len(corners) == len(CORNERS) else f"{bench} at {listed(corners)}"
                      for bench, corners in benches.items()])
        if changed:
            files = "1 file" if len(changed) == 1 else f"{len(changed)} files"
            lines += [f"The runs of {who} were made beside commit {head}, in a tree with uncommitted changes "
                      f"({files} changed or not yet committed: {', '.join(changed)}).", ""]
        else:
            lines += [f"The runs of {who} were made on commit {head}, with no uncommitted changes.", ""]
    notes = {}
    for run in collected:
        notes.setdefault((run["record"]["bench"], run["record"]["commit"], run["record"]["note"]),
                         []).append(run["record"]["corner"])
    for (bench, head, note), corners in notes.items():
        lines += [f"The {bench} runs at {listed(corners)} were taken in with `bench/crossed.py collect` and "
                  f"recorded against commit {head}. They were {scrubbed(note, results)}", ""]

    for bench in BENCHES:
        lines += [f"## {bench}", ""]
        if bench in NOTES:
            lines += [NOTES[bench], ""]
        done_here = [runs[(bench, corner)] for corner in CORNERS if runs[(bench, corner)]]
        names = [name for run in sorted(done_here, key=lambda run: bool(run["trouble"])) for name in run["figures"]]
        # CPU time belongs to the runs table
        names = [name for name in dict.fromkeys(names + printed_names(bench)) if not name.endswith("cpu_s")]
        lines += ["| figure | unit | judged by | " + " | ".join(CORNERS) + " |",
                  "|---|---|---|" + "---|" * len(CORNERS)]
        for name in names:
            figure = f"{bench}.{name}"
            judged = rows.get(figure, [])
            unit = unit_of(name, judged)
            marks = [dict(row) for row in judged]
            if figure in AIMS:
                marks.append(dict(AIMS[figure], kind="aim", name=AIMS[figure]["about"]))
            words = "<br>".join(f"{row['kind']} {row.get('name', '')}: {bound(row, unit)}" for row in marks) or "-"
            cells = []
            for corner in CORNERS:
                run = runs.get((bench, corner))
                # A run with any trouble gives no figures, because what it printed after an error is void.
                if run is None:
                    cells.append("not run")
                elif run["trouble"]:
                    cells.append("**failed**")
                elif name not in run["figures"]:
                    cells.append("**none**")
                else:
                    value = run["figures"][name]
                    missed = [row for row in marks if judge(value, row)]
                    text = number(value)
                    if any(row["kind"] != "aim" and not row.get("stretch") for row in missed):
                        text = f"**{text} miss**"
                    elif any(row["kind"] == "aim" for row in missed):
                        text = f"**{text} over aim**"
                    elif missed:
                        text = f"**{text} over stretch**"
                    cells.append(text)
            lines.append(f"| {name} | {unit} | {words} | " + " | ".join(cells) + " |")
        lines.append("")

    lines += ["## Runs", "",
              "CPU time is that of the whole `signoff sim` run, with ngspice and the bench's own workers (up to "
              "three runs at a time on a shared machine). The bench's own time is ngspice's analysis time where a "
              "deck prints it, and the cpu_s figure of zcal and the lane (for the lane its transistor run alone). "
              "A collected run has no CPU time or exit code of its own.", "",
              "| bench | corner | finished | exit | CPU (s) | bench's own (s) | trouble |",
              "|---|---|---|---|---|---|---|"]
    for (bench, corner), run in runs.items():
        if run is None:
            lines.append(f"| {bench} | {corner} | - | - | - | - | not run |")
            continue
        record = run["record"]
        own_time = f"{record['own_s']:g}" if record["own_s"] is not None else "-"
        cpu = f"{record['cpu_s']:g}" if record["cpu_s"] is not None else "-"
        exit_code = record["exit"] if record["exit"] is not None else "-"
        trouble = scrubbed("; ".join(run["trouble"]), results).replace("|", "/") or "-"
        lines.append(f"| {bench} | {corner} | {record['finished'][:16]} | {exit_code} | {cpu} | {own_time} | "
                     f"{trouble} |")
    lines.append("")

    missed = []
    for (bench, corner), run in runs.items():
        if run is None:
            missed.append(f"- {bench} at {corner}: not run.")
            continue
        if run["trouble"]:
            reason = scrubbed("; ".join(run["trouble"]), results)
            missed.append(f"- {bench} at {corner}: the run failed, so it gives no figures ({reason}).")
            continue
        for name, value in run["figures"].items():
            for row in rows.get(f"{bench}.{name}", []):
                if judge(value, row) and not row.get("stretch"):
                    missed.append(f"- {bench} at {corner}: {name} = {number(value)} against the {row['kind']} "
                                  f"row {row['name']} ({bound(row, unit_of(name, [row]))}).")
    lines += ["## Failed", ""]
    lines += missed or ["No run failed and no row was missed."]
    lines += ["", "Aims missed are marked in the tables above. Causes and proposed fixes are in the design "
              "failures, under Crossed corners.", ""]
    Path(out).write_text("\n".join(lines))
    return len(missed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "table", "collect"])
    parser.add_argument("--results", type=Path, default=Path("build/crossed"))
    parser.add_argument("--out", default="doc/crossed.md")
    parser.add_argument("--bench", nargs="*", default=BENCHES, choices=BENCHES)
    parser.add_argument("--corner", nargs="*", default=CORNERS, choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--signoff", default="signoff")
    collecting = parser.add_argument_group("collect", "one run made elsewhere, for one --bench and --corner")
    collecting.add_argument("--output", type=Path, help="what signoff sim printed")
    collecting.add_argument("--folder", type=Path, help="a copy of the run's folder under build/signoff")
    collecting.add_argument("--commit", help="the commit the tree was at")
    collecting.add_argument("--note", help="where and how the run was made, for the table")
    args = parser.parse_args()
    results = args.results if args.results.is_absolute() else ROOT / args.results
    # A failed run only stops the table step, which then records it and exits non-zero.
    if args.action == "run":
        run_all(args.signoff, args.bench, args.corner, results, args.jobs)
        return 0
    if args.action == "collect":
        if len(args.bench) != 1 or len(args.corner) != 1 or not all([args.output, args.folder, args.commit, args.note]):
            parser.error("collect takes one --bench, one --corner, --output, --folder, --commit and --note")
        collect(results, args.bench[0], args.corner[0], args.output, args.folder, args.commit, args.note)
        return 0
    return 1 if table(results, args.out) else 0


if __name__ == "__main__":
    sys.exit(main())
