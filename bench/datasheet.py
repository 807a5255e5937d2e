#!/usr/bin/env python3
"""Assemble doc/datasheet.md from doc/datasheet/, the checkout's documents and open list, and a sign-off report."""

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

DIRECTIVE = re.compile(r"^<!-- (rows|run|corners|open items|include if present|include|plots if present)"
                       r"(?: (\S.*?))? -->$")
HEADING = re.compile(r"^(#+) (.*)$")
LINK = re.compile(r"(!?)\[([^]]*)\]\(([^)\s]+)\)")
SOURCE = {"model": "model", "logic": "logic", "reset": "logic", "flow": "logic layout"}
NETLIST = {"schematic": "schematic", "configured": "schematic", "layout": "extracted layout"}


class DatasheetError(Exception):
    pass


def number(value):
    # a margin of exactly zero prints as 0, not -0
    return f"{value + 0.0:.4g}" if value != 0 else "0"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


# the checkout

def git(root, *arguments, binary=False):
    run = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=not binary)
    if run.returncode != 0:
        error = run.stderr if not binary else run.stderr.decode(errors="replace")
        raise DatasheetError(f"git {' '.join(arguments)} failed: {error.strip()}")
    return run.stdout


def commits(root, named):
    """Full and short hashes of the report's commit and of HEAD."""
    if not named:
        raise DatasheetError("the report's commit is not given (--commit); the report itself does not record it")
    found = {}
    for key, name in (("report", named), ("head", "HEAD")):
        try:
            full = git(root, "rev-parse", "--verify", "--quiet", f"{name}^{{commit}}").strip()
        except DatasheetError:
            raise DatasheetError(f"{name} is not a commit of the checkout at {root}") from None
        found[key] = (full, git(root, "rev-parse", "--short", full).strip())
    return found


def checked_inputs(root, report_data, commit):
    """The run's inputs that git tracks at commit, each checked against the hash the report holds.

    A commit at which any tracked input differs from the run's fails here, so a wrong --commit is caught
    unless the commits between the two changed no input at all.
    """
    inputs = report_data.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError("the report lists no inputs, so its commit cannot be checked")
    tracked = set(git(root, "ls-tree", "-r", "--name-only", commit).splitlines())
    checked = []
    for path, digest in sorted(inputs.items()):
        if path not in tracked:
            continue
        content = git(root, "show", f"{commit}:{path}", binary=True)
        if hashlib.sha256(content).hexdigest() != digest:
            raise DatasheetError(f"the report's input {path} differs from its content at commit {commit[:12]}, "
                                 "so the report was not made at that commit")
        checked.append(path)
    if not checked:
        raise DatasheetError(f"none of the report's inputs is tracked at commit {commit[:12]}")
    return checked


def pending_rows(path):
    """The open list as (group, key, reason), the group being the comment line above each block."""
    rows, group, comments = [], "", []
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            comments = []
            continue
        if text.startswith("#"):
            comments.append(text.lstrip("#").strip())
            continue
        if comments:
            group, comments = comments[-1], []
        key, _, reason = text.partition(" ")
        reason = reason.strip()
        if len(reason.split()) < 3:
            raise DatasheetError(f"{path} line {line_number}: the row {key} has no reason of three words or more")
        rows.append((group, key, reason))
    return rows


def covering(pending, report_name, row_name):
    """The open item that covers a spec row, or None."""
    for _, key, _ in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(report_name, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row_name, parts[2]) \
                or fnmatch.fnmatchcase(f"{row_name}/schematic", parts[2]):
            return key
    return None


# the report

def read_rows(limits, config):
    rows = []
    for path in (limits, config):
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    corners = tomllib.loads(Path(limits).read_text())["corner"]
    return rows, corners


def read_values(values):
    if not Path(values).is_file():
        raise DatasheetError(f"{values} is missing")
    figures = {}
    with open(values, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{values} has no column {', '.join(sorted(missing))}")
        for line, entry in enumerate(reader, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value) or not entry["row"] or not entry["where"]:
                raise DatasheetError(f"{values} line {line} is unreadable: {entry!r}")
            corner = entry["where"].split()[0]
            figures.setdefault((entry["row"], corner), []).append((value, entry["netlist"]))
    if not figures:
        raise DatasheetError(f"{values} holds no figures")
    return figures


def read_report(report):
    path = Path(report)
    if not path.is_file():
        raise DatasheetError(f"{report} is missing")
    try:
        data = json.loads(path.read_text())
        items = {item["name"]: item for item in data["checks"]["spec"]["items"]}
        name, verdict = data["name"], data["verdict"]
    except (ValueError, KeyError, TypeError) as problem:
        raise DatasheetError(f"{report} is not a sign-off report ({problem!r})") from None
    return data, items, name, verdict


# generated parts

def corners_table(corners):
    lines = ["| corner | process | supply | temperature | on-die resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        params = corner.get("params", {})
        spread = [f"{(params[key] - 1) * 100:+.0f} %" for key in ("rscale", "cscale") if key in params]
        passive = "nominal" if set(spread) <= {"+0 %"} else ", ".join(dict.fromkeys(spread))
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passive} |")
    return "\n".join(lines)


def rows_table(rows, corners, figures, items, pending, report_name):
    lines = ["| row | corner | limit | figure | margin | status | bench | from |",
             "|---|---|---|---|---|---|---|---|"]
    names = [corner["name"] for corner in corners]
    for row in rows:
        bench, _, figure_name = row["figure"].partition(".")
        unit = row.get("unit", "")
        bounds = [(sign, row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
        open_item = covering(pending, report_name, row["name"])
        suffix = (" (stretch)" if row.get("stretch") else "") + (f", open item {open_item}" if open_item else "")
        limit_text = ", ".join(f"{'at least' if sign > 0 else 'at most'} {number(bar)} {unit}".strip()
                               for sign, bar in bounds) or "no limit"
        for index, corner in enumerate(row.get("corners", names)):
            label = f"{row['name']}: {cell(row.get('about', ''))}" if index == 0 else ""
            found = figures.get((row["name"], corner))
            if not found:
                item = items.get(row["name"], {})
                if item.get("status") == "pass":
                    raise DatasheetError(f"row {row['name']} passed in the report, but its values.csv has no "
                                         f"figure at {corner}")
                why = item.get("text") or "the row is not in this run"
                lines.append(f"| {label} | {corner} | {limit_text} | missing | | missing: {cell(why)}{suffix} "
                             f"| {bench} | |")
                continue
            if bounds:
                margin, value, netlist = min((min(sign * (value - bar) for sign, bar in bounds), value, netlist)
                                             for value, netlist in found)
                margin_text = f"{number(margin)} {unit}".strip()
                status = ("met" if margin >= 0 else "not met") + suffix
            else:
                (value, netlist), margin_text, status = found[0], "", "measured" + suffix
            source = SOURCE.get(bench, NETLIST.get(netlist, netlist))
            if figure_name == "model_eye_error_pct":
                source = "model against schematic"
            lines.append(f"| {label} | {corner} | {limit_text} | {number(value)} {unit} | {margin_text} | "
                         f"{status} | {bench} | {source} |")
    return "\n".join(lines)


def open_items(pending):
    if not pending:
        return "No item is open."
    out, group = [], None
    for this_group, key, reason in pending:
        if this_group != group:
            group = this_group
            out += ["", f"**{group[:1].upper() + group[1:]}**" if group else "", "", "| item | reason |", "|---|---|"]
        out.append(f"| {key} | {cell(reason)} |")
    return "\n".join(out).strip()


# code that the benches run without signoff tracking it as an input
BENCH_CODE = ("cells/", "lane/", "bench/", "meas/", "model/", "rtl/", "tb/", "flow/", "budget/")
NOT_RUN = ("bench/datasheet.py", "bench/wire_table.py", "bench/wire_study.py", "bench/studies/")


def runs_it(path):
    return path.startswith(BENCH_CODE) and not path.startswith(NOT_RUN) and not path.endswith(".md")


def run_statement(run, verdict, found, changed, dirty, inputs, extra_rows, pending_file):
    report_full, report_short = found["report"]
    head_full, head_short = found["head"]
    text = [f"The performance table comes from one run, the {run}, which ran the sign-off at commit "
            f"{report_short} ({report_full}) and ended SIGNOFF {verdict}. Its {len(inputs)} tracked inputs "
            "match that commit."]
    if report_full == head_full:
        text.append(f"This datasheet was generated at the same commit, {head_short}, which is HEAD of the checkout.")
    else:
        text.append(f"This datasheet was generated at commit {head_short} ({head_full}), HEAD of the checkout, "
                    f"which differs from the report's commit {report_short}.")
        moved = [path for path in changed if path in inputs or runs_it(path)]
        if moved:
            inputs_text = "is an input or script" if len(moved) == 1 else "are inputs or scripts"
            text.append(f"Between the two commits {len(changed)} files changed, and {len(moved)} of them {inputs_text} "
                        f"of the run, so figures of the benches that read them can differ at {head_short}: "
                        + ", ".join(f"`{path}`" for path in moved) + ".")
        else:
            text.append(f"Between the two commits {len(changed)} files changed, none of them an input or script of the run.")
    if dirty:
        text.append("The checkout also has uncommitted changes in " + ", ".join(f"`{path}`" for path in dirty) + ".")
    if extra_rows:
        text.append("The report also holds rows that this checkout no longer has: " + ", ".join(extra_rows) + ".")
    text.append(f"The limits, the rows and the open items are the checkout's ({pending_file}), not the report's.")
    return " ".join(text)


# documents

def section_of(lines, title, source):
    """The body of a document's section (its heading left out) and that heading's level; 'opening' is the
    text between the title and the first section."""
    headings = [(index, len(match.group(1)), match.group(2).strip())
                for index, match in ((index, HEADING.match(line)) for index, line in enumerate(lines)
                                     if not in_fence(lines, index)) if match]
    if title == "opening":
        start = next((index + 1 for index, level, _ in headings if level == 1), 0)
        end = next((index for index, level, _ in headings if index >= start and level > 1), len(lines))
        return lines[start:end], 1
    for position, (index, level, name) in enumerate(headings):
        if name == title:
            end = next((other for other, other_level, _ in headings[position + 1:] if other_level <= level),
                       len(lines))
            return lines[index + 1:end], level
    raise DatasheetError(f"{source} has no section '{title}'")


def in_fence(lines, index):
    return sum(line.lstrip().startswith("```") for line in lines[:index]) % 2 == 1


def shifted(lines, shift):
    out = []
    for index, line in enumerate(lines):
        match = HEADING.match(line)
        if match and not in_fence(lines, index):
            line = "#" * max(1, len(match.group(1)) + shift) + " " + match.group(2)
        out.append(line)
    return out


def relinked(line, source, out_folder, own_anchors=False):
    """Links and images of a line, re-aimed from the source's folder to the datasheet's. An anchor alone
    points into the source document, or into the datasheet itself when own_anchors is set."""

    def aim(match):
        image, text, target = match.groups()
        if re.match(r"^[a-z]+:", target) or (own_anchors and target.startswith("#")):
            return match.group(0)
        path, _, anchor = target.partition("#")
        whole = (source.parent / path).resolve() if path else source.resolve()
        if not whole.exists():
            raise DatasheetError(f"{source} links {target}, which is missing")
        new = os.path.relpath(whole, out_folder) + (f"#{anchor}" if anchor else "")
        return f"{image}[{text}]({new})"

    return LINK.sub(aim, line)


def included(target, root, out_folder, level):
    path, _, title = target.partition("#")
    source = root / path
    if not source.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = source.read_text().splitlines()
    note = []
    first_title = next((index for index, line in enumerate(lines) if line.startswith("# ")), None)
    if title:
        body, source_level = section_of(lines, title, path)
    else:
        if first_title is not None:
            said = " ".join(line.strip().removeprefix("<!--").removesuffix("-->").strip()
                            for line in lines[:first_title] if line.strip())
            note = [f"Included from `{path}`, which says: {said}"] if said else []
            body = lines[first_title + 1:]
        else:
            body = lines
        source_level = 1
    body = shifted(body, level - source_level)
    body = [relinked(line, source, out_folder) for line in note + [""] * bool(note) + body]
    return "\n".join(body).strip()


def assemble(sections, report, commit, run, root, out):
    root = Path(root).resolve()
    report = Path(report)
    out_folder = Path(out).resolve().parent
    report_data, items, report_name, verdict = read_report(report)
    figures = read_values(report.parent / "spec" / "values.csv")
    rows, corners = read_rows(root / "signoff/gilda.limits.toml", root / "signoff/gilda.toml")
    pending_file = "signoff/pending"
    pending = pending_rows(root / pending_file)

    found = commits(root, commit)
    inputs = checked_inputs(root, report_data, found["report"][0])
    changed = git(root, "diff", "--name-only", found["report"][0], found["head"][0]).split()
    dirty = git(root, "diff", "--name-only", "HEAD").split()
    extra_rows = sorted({name for name, _ in figures} - {row["name"] for row in rows})

    parts = [f"<!-- Generated by bench/datasheet.py from the sign-off report of the {run} (commit "
             f"{found['report'][1]}) at commit {found['head'][1]}; edit doc/datasheet/ and rerun. -->"]
    files = sorted(Path(sections).glob("*.md"))
    if not files:
        raise DatasheetError(f"{sections} holds no sections")
    for section in files:
        out_lines, level = [], 1
        for line in section.read_text().splitlines():
            heading = HEADING.match(line)
            if heading:
                level = len(heading.group(1))
            match = DIRECTIVE.match(line.strip())
            if not match:
                out_lines.append(relinked(line, section, out_folder, own_anchors=True))
                continue
            verb, target = match.groups()
            if verb in ("include", "include if present", "plots if present") and not target:
                raise DatasheetError(f"{section}: '{line.strip()}' names no file")
            if verb == "rows":
                out_lines.append(rows_table(rows, corners, figures, items, pending, report_name))
            elif verb == "corners":
                out_lines.append(corners_table(corners))
            elif verb == "open items":
                out_lines.append(open_items(pending))
            elif verb == "run":
                out_lines.append(run_statement(run, verdict, found, changed, dirty, inputs, extra_rows, pending_file))
            elif verb == "plots if present":
                plots = sorted(root.glob(target))
                if not plots:
                    out_lines.append(f"Missing: no plot matching `{target}` exists in this checkout.")
                for plot in plots:
                    out_lines.append(f"![{plot.stem}]({os.path.relpath(plot, out_folder)})")
            elif verb == "include if present" and not (root / target.partition("#")[0]).is_file():
                out_lines.append(f"Missing: `{target.partition('#')[0]}` does not exist in this checkout yet.")
            else:
                out_lines.append(included(target, root, out_folder, level))
        parts.append("\n".join(out_lines).strip())
    return re.sub(r"\n{3,}", "\n\n", "\n\n".join(parts)) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", required=True, type=Path, help="report.json of a sign-off run, with spec/values.csv beside it")
    parser.add_argument("--commit", required=True, help="the commit the run was made at")
    parser.add_argument("--run", required=True, help="the run that made the report, e.g. 'clean-clone CI'")
    parser.add_argument("--sections", default=Path("doc/datasheet"), type=Path)
    parser.add_argument("--root", default=Path("."), type=Path, help="the checkout (default: here)")
    parser.add_argument("--out", default=Path("doc/datasheet.md"), type=Path)
    args = parser.parse_args()
    try:
        text = assemble(args.sections, args.report, args.commit, args.run, args.root, args.out)
    except (OSError, DatasheetError, KeyError, tomllib.TOMLDecodeError) as problem:
        raise SystemExit(f"datasheet: {problem}") from None
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)


if __name__ == "__main__":
    sys.exit(main())
