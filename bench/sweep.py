#!/usr/bin/env python3
"""Design sweeps of the transistor lane outside signoff: the decap split at ff and the dummy size over corners."""

import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import model  # noqa: E402
from bench.fits import LANE, lane_defaults  # noqa: E402

CODE_NAMES = ("rise", "fall", "td", "pcal", "ncal")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# the dummy sweep runs at the lane's own decap split
LANE_DEFAULT_DECAP = ",".join(lane_defaults(LANE.read_text())[name] for name in ("cdirect", "cdamped", "rdamp"))

# The decap budget is 50 pF: a direct part, the rest behind the damping resistor, and one point
# with all of it direct.
DECAP_SPLITS = [f"{direct}p,{50 - direct}p,{rdamp}" for direct in (20, 30, 40) for rdamp in (7, 14, 28)] + ["50p,0p,14"]
SETS = {
    "decap": {"corners": ["ff"], "dummies": [1.0], "decaps": DECAP_SPLITS},
    "dummy": {"corners": ["tt", "ss", "ff"], "dummies": [1.0, 0.75, 0.5, 0.25, 0.0], "decaps": [LANE_DEFAULT_DECAP]},
}

COLUMNS = [("corner", "corner"), ("dummy", "dummy"), ("cdirect", "cdirect"), ("cdamped", "cdamped"),
           ("rdamp", "rdamp (ohm)"), ("ripple_mv", "ripple (mV)"), ("ripple_first_mv", "first 64 (mV)"),
           ("ripple_last_mv", "last 64 (mV)"), ("energy_pj_per_bit", "energy (pJ/b)"),
           ("energy_units_pj_per_bit", "units (pJ/b)"), ("energy_predrv_pj_per_bit", "predrv (pJ/b)"),
           ("energy_clocks_pj_per_bit", "clocks (pJ/b)"), ("energy_parts_error_pct", "parts error (%)"),
           ("eye_height_ma", "eye (mA)"), ("prbs7_errors", "errors"), ("cm_bounce_mv", "cm bounce (mV)"),
           ("cpu_s", "cpu (s)"), ("status", "status")]
FIGURES = [key for key, _ in COLUMNS[5:-1]]
NUMBERS = FIGURES + ["model_eye_ma"]


class RunFailed(Exception):
    pass


def run(command, log):
    with open(log, "w") as stream:
        stream.write(" ".join(str(part) for part in command) + "\n")
        stream.flush()
        finished = subprocess.run([str(part) for part in command], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if finished.returncode:
        last = [line for line in text.splitlines() if line.strip()]
        raise RunFailed(f"{last[-1].strip() if last else f'exit {finished.returncode}'} (see {log})")
    return text


def prepare(corner, folder, binary, params=None):
    """Fits once (unless a parameter file is given) and trains once at this corner.

    Returns the parameter file and the trained codes.
    """
    folder.mkdir(parents=True, exist_ok=True)
    if params is None:
        params = folder / "params.txt"
        run([sys.executable, ROOT / "bench/fits.py", "--corner", corner, "--folder", folder / "fits", "--out", params],
            folder / "fits.log")
    try:
        trained = model.train(folder, params, binary)
    except model.BenchFailed as failure:
        raise RunFailed(f"training failed: {failure}") from None
    return params, {name: trained[name] for name in CODE_NAMES} | {"model_eye_ma": trained["eye_height_ma"]}


def lane_point(corner, params, codes, dummy, decap, periods, folder):
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, ROOT / "bench/lane.py", "--params", params, "--corner", corner, "--folder", folder,
               "--periods", periods, "--dummy", f"{dummy:g}", "--decap", decap]
    command += [part for name in CODE_NAMES for part in (f"--{name}", codes[name])]
    text = run(command, folder / "lane.out")
    return {name: value for name, value in FIGURE.findall(text)}


def point_name(dummy, decap):
    return f"dummy{dummy:g}_" + "_".join(decap.split(","))


def cell(row, key):
    value = row.get(key, "")
    if key in NUMBERS and value != "":
        value = float(value)
        return str(int(value)) if key == "prbs7_errors" else f"{value:.4g}"
    return str(value).replace("|", "/")


def table(title, periods, corners, rows):
    lines = [f"# {title}", "",
             f"Transistor lane outside signoff, {periods} compared PRBS7 period{'s' * (periods > 1)} a point, "
             "with the codes trained on the model at each corner.", "",
             "| corner | parameters | rise | fall | td | pcal | ncal | model eye (mA) | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, entry in corners.items():
        codes = entry.get("codes", {})
        lines.append(f"| {name} | {entry.get('params', 'fits')} | " + " | ".join(str(codes.get(key, "")) for key in CODE_NAMES)
                     + f" | {cell(codes, 'model_eye_ma')} | {entry['status'].replace('|', '/')} |")
    lines += ["", "| " + " | ".join(label for _, label in COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for row in rows:
        lines.append("| " + " | ".join(cell(row, key) for key, _ in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--set", required=True, choices=sorted(SETS), help="which sweep")
    parser.add_argument("--corners", help="corners, comma-separated (default: the set's)")
    parser.add_argument("--dummies", help="dummy sizes, comma-separated (default: the set's)")
    parser.add_argument("--decap", action="append",
                        help="decap split CDIRECT,CDAMPED,RDAMP, repeated for more (default: the set's)")
    parser.add_argument("--params", action="append", default=[],
                        help="CORNER=FILE, a parameter file to use in place of that corner's fits")
    parser.add_argument("--periods", type=int, default=1, help="compared PRBS7 periods a point")
    parser.add_argument("--workers", type=int, default=8, help="lane points run at once, one ngspice thread each")
    parser.add_argument("--folder", help="run folder (default build/sweep/SET)")
    parser.add_argument("--out", help="markdown table (default build/sweep/SET.md)")
    args = parser.parse_args()
    if args.periods < 1 or args.workers < 1:
        raise SystemExit("sweep: --periods and --workers must be at least 1")

    chosen = SETS[args.set]
    corners = args.corners.split(",") if args.corners else chosen["corners"]
    dummies = [float(value) for value in args.dummies.split(",")] if args.dummies else chosen["dummies"]
    decaps = args.decap or chosen["decaps"]
    for decap in decaps:
        if len(decap.split(",")) != 3:
            raise SystemExit(f"sweep: --decap takes CDIRECT,CDAMPED,RDAMP, got {decap}")
    given = {}
    for entry in args.params:
        corner, _, path = entry.partition("=")
        if not path or not Path(path).is_file():
            raise SystemExit(f"sweep: --params takes CORNER=FILE of an existing file, got {entry}")
        given[corner] = Path(path).resolve()
    folder = Path(args.folder or ROOT / "build/sweep" / args.set).resolve()
    out = Path(args.out or ROOT / "build/sweep" / f"{args.set}.md").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)

    status = {corner: {"status": "waiting", "params": str(given.get(corner, "fits"))} for corner in corners}
    rows = []
    lock = threading.Lock()

    def written():
        order = {corner: index for index, corner in enumerate(corners)}
        rows.sort(key=lambda row: (order[row["corner"]], row["order"], row["decap"]))
        out.write_text(table(f"Lane sweep: {args.set}", args.periods, status, rows))

    def record(corner, dummy, decap, figures=None, reason=None):
        direct, damped, rdamp = decap.split(",")
        row = {"corner": corner, "dummy": f"{dummy:g}", "decap": decap, "cdirect": direct, "cdamped": damped,
               "rdamp": rdamp, "order": -dummy}
        if reason is None:
            row |= figures | {"status": "ok"}
        else:
            row["status"] = f"failed: {reason}"
        with lock:
            rows.append(row)
            written()
        print(f"{corner} {point_name(dummy, decap)}: {row['status']}", flush=True)

    def point(corner, params, codes, dummy, decap):
        try:
            figures = lane_point(corner, params, codes, dummy, decap, args.periods,
                                 folder / corner / point_name(dummy, decap))
        except RunFailed as failure:
            record(corner, dummy, decap, reason=str(failure))
            return
        except Exception as failure:  # noqa: BLE001
            record(corner, dummy, decap, reason=f"{type(failure).__name__}: {failure}")
            return
        missing = [key for key in FIGURES if key not in figures]
        if missing:
            record(corner, dummy, decap, reason=f"the lane printed no {', '.join(missing)}")
        else:
            record(corner, dummy, decap, figures)

    # The training binary is built once; every corner trains on its own parameter file.
    try:
        binary = model.build(folder, ("train",))[0]["train"]
    except model.BenchFailed as failure:
        raise SystemExit(f"sweep: {failure}") from None

    jobs = []
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        for corner in corners:
            status[corner]["status"] = "training" if corner in given else "fits and training"
            with lock:
                written()
            try:
                params, codes = prepare(corner, folder / corner, binary, given.get(corner))
            except RunFailed as failure:
                status[corner]["status"] = f"failed: {failure}"
                for dummy in dummies:
                    for decap in decaps:
                        record(corner, dummy, decap, reason=f"no codes at {corner}, see the corner's row")
                continue
            status[corner] |= {"status": "trained", "codes": codes}
            print(f"{corner}: " + ", ".join(f"{name} {codes[name]}" for name in CODE_NAMES), flush=True)
            jobs += [pool.submit(point, corner, params, codes, dummy, decap) for dummy in dummies for decap in decaps]
        for job in jobs:
            job.result()
    written()
    failed = sum(row["status"] != "ok" for row in rows)
    print(f"sweep: {len(rows)} points, {failed} failed; table in {out}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
