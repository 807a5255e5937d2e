#!/usr/bin/env python3
"""The doubled-wire runs: every analog bench at tt, ss and ff with -D wire=doubled, one signoff sim each.

Each run goes to build/signoff/doubled/BENCH_CORNER, longest first within a core budget, and leaves a
run.json beside its report with its command, commit, exit and times. bench/wire_table.py reads them.
"""

import argparse
import json
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CONFIG = "signoff/gilda.toml"
RESULTS = "build/signoff/doubled"
CORNERS = ("tt", "ss", "ff")
# longest first: the lane, the calibration, the model, then the block benches
BENCHES = ("lane", "zcal", "model", "dline", "emph")
# cores a run keeps busy: zcal runs ZCAL_WORKERS ngspice workers, the others one at a time after
# their fits
CORES = {"zcal": 2}
ENVIRONMENT = {"ZCAL_WORKERS": "2", "FITS_WORKERS": "2"}


def run_name(bench, corner):
    return f"{bench}_{corner}"


def command(bench, corner, results=RESULTS, signoff="signoff"):
    return [signoff, "sim", CONFIG, bench, "--corner", corner, "-D", "wire=doubled",
            "--out", f"{results}/{run_name(bench, corner)}"]


def head():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    return found.stdout.strip() or "unknown", [line[3:] for line in changed.stdout.splitlines()]


def run_one(bench, corner, results, signoff, lock):
    line = command(bench, corner, results, signoff)
    folder = ROOT / results / run_name(bench, corner)
    commit, changed = head()
    environment = dict(os.environ, **ENVIRONMENT)
    started = time.time()
    log = ROOT / results / f"{run_name(bench, corner)}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(line, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, env=environment)
        # wait4 gives this run's own CPU time, ngspice included
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    record = {"bench": bench, "corner": corner, "wire": "doubled", "command": " ".join(line),
              "environment": ENVIRONMENT, "commit": commit, "changed": changed, "exit": code,
              "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "wall_s": round(time.time() - started, 1),
              "started": time.strftime("%Y-%m-%d %H:%M:%S", time.gmtime(started)),
              "finished": time.strftime("%Y-%m-%d %H:%M:%S", time.gmtime()),
              "output": str(log.relative_to(ROOT) if log.is_relative_to(ROOT) else log)}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    with lock:
        print(f"{run_name(bench, corner)}: exit {code}, {record['cpu_s']} CPU s, {record['wall_s']} s", flush=True)


def run_all(runs, results, signoff, cores):
    """Starts the runs in order while their cores fit the budget."""
    waiting = list(runs)
    busy = {}
    lock = threading.Lock()
    done = threading.Condition(lock)
    threads = []

    def worker(bench, corner):
        try:
            run_one(bench, corner, results, signoff, lock)
        finally:
            with done:
                busy.pop((bench, corner))
                done.notify_all()

    with done:
        while waiting:
            bench, corner = waiting[0]
            need = CORES.get(bench, 1)
            if busy and sum(busy.values()) + need > cores:
                done.wait()
                continue
            waiting.pop(0)
            busy[(bench, corner)] = need
            thread = threading.Thread(target=worker, args=(bench, corner))
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", default=RESULTS)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--only", help="runs to start, BENCH_CORNER with commas between them (default: all)")
    args = parser.parse_args()

    runs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    if args.only:
        wanted = set(args.only.split(","))
        unknown = wanted - {run_name(*run) for run in runs}
        if unknown:
            raise SystemExit(f"wire_study: no run {', '.join(sorted(unknown))}")
        runs = [run for run in runs if run_name(*run) in wanted]
    run_all(runs, args.results, args.signoff, args.cores)


if __name__ == "__main__":
    main()
