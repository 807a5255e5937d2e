#!/usr/bin/env python3
"""Flow bench: gilda_logic through the kit's stock flow, then its sign-off timing one corner at a time."""

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA = ROOT / "flow" / "corner_sta.tcl"
RESULTS = pathlib.Path("results/asap7/gilda_logic/base")
ROUTE_LOG = pathlib.Path("logs/asap7/gilda_logic/base/5_2_route.log")
DRC_REPORT = pathlib.Path("reports/asap7/gilda_logic/base/5_route_drc.rpt")

# The kit's slow and fast Liberty, each read alone
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

SETUP_SIDE = ("setup", "recovery")
WINDOW = ("d_window_setup_ps", "d_window_hold_ps")
HOLD_SIDE = ("hold", "removal")


def flow_variable(name, work):
    """A variable as the stock flow resolves it for our configuration."""
    result = subprocess.run(
        ["make", "-s", "-f", str(FLOW_HOME / "Makefile"), "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}", "FLOW_VARIANT=base", f"print-{name}"],
        capture_output=True, text=True, env={**os.environ, "GILDA_ROOT": str(ROOT)})
    found = re.search(rf"^{name}: (.+)$", result.stdout, re.M)
    if result.returncode != 0 or not found:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"flow: the stock flow does not resolve {name}")
    files = found.group(1).split()
    missing = [path for path in files if not pathlib.Path(path).is_file()]
    if not files or missing:
        raise SystemExit(f"flow: {name} names missing files {missing}")
    return files


def route_violations(work):
    """Violations left by the detailed route: its last count, which its marker file must agree with."""
    log = work / ROUTE_LOG
    if not log.is_file():
        raise SystemExit(f"flow: {log} is missing")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise SystemExit("flow: the detailed route log gives no violation count")
    report = work / DRC_REPORT
    if not report.is_file():
        raise SystemExit(f"flow: {report} is missing")
    markers = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    if markers != int(counts[-1]):
        raise SystemExit(f"flow: the route log counts {counts[-1]} violations, its report {markers}")
    return int(counts[-1])


def parse_corner(corner, text):
    """Figures of one corner's timing script; an unread or missing line fails the bench."""
    figures = {"slacks": {}}
    integers = ("endpoints", "slew_violations", "cap_violations", "fanout_limit", "fanout_worst",
                "fanout_violations", "instances")
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "slack_ps" and len(fields) == 3:
                figures["slacks"][fields[1]] = float(fields[2])
            elif fields[0] in WINDOW + ("worst_setup_ps", "worst_hold_ps") and len(fields) == 2:
                figures[fields[0]] = float(fields[1])
            elif fields[0] in integers and len(fields) == 2:
                figures[fields[0]] = int(fields[1])
            elif fields[0] == "done" and len(fields) == 1:
                figures["done"] = True
        except ValueError:
            raise SystemExit(f"flow: {corner}: cannot read '{line}'") from None

    missing = [name for name in integers + WINDOW + ("worst_setup_ps", "worst_hold_ps", "done") if name not in figures]
    if missing:
        raise SystemExit(f"flow: {corner}: the timing script printed no {', '.join(missing)}")

    # Every kind of check must be placed on one side, and the resets' checks must be timed
    slacks = figures["slacks"]
    unknown = [role for role in slacks if not any(word in role for word in SETUP_SIDE + HOLD_SIDE)]
    if unknown:
        raise SystemExit(f"flow: {corner}: checks of unknown kind {unknown}")
    for role in ("setup", "hold", "recovery", "removal"):
        if role not in slacks:
            raise SystemExit(f"flow: {corner}: no {role} check was timed")
    setup = min(value for role, value in slacks.items() if any(word in role for word in SETUP_SIDE))
    hold = min(value for role, value in slacks.items() if any(word in role for word in HOLD_SIDE))

    # The endpoint walk must find the same worst paths as the timer's own figures
    for name, value in (("setup", setup), ("hold", hold)):
        if abs(value - figures[f"worst_{name}_ps"]) > 0.01:
            raise SystemExit(f"flow: {corner}: worst {name} {value} ps over the endpoints, "
                             f"{figures[f'worst_{name}_ps']} ps from the timer")
    figures["setup"] = setup
    figures["hold"] = hold
    return figures


def corner_timing(corner, libraries, work, folder):
    results = work / RESULTS
    environment = {**os.environ, "GILDA_LIBS": " ".join(libraries), "GILDA_ODB": str(results / "6_final.odb"),
                   "GILDA_SPEF": str(results / "6_final.spef"), "GILDA_SDC": str(SDC)}
    for name in ("GILDA_ODB", "GILDA_SPEF"):
        if not pathlib.Path(environment[name]).is_file():
            raise SystemExit(f"flow: {environment[name]} is missing")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA)], cwd=folder,
                            capture_output=True, text=True, env=environment)
    (folder / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"flow: the timing script failed at {corner}")
    return parse_corner(corner, result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/flow"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)

    # Stock flow
    began = time.time()
    with open(folder / "flow.log", "w") as log:
        flow = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], stdout=log,
                              stderr=subprocess.STDOUT)
    print(f"flow_wall_s = {time.time() - began:.0f}")
    if flow.returncode != 0:
        sys.stderr.write((folder / "flow.log").read_text()[-4000:])
        raise SystemExit(f"flow: flow/run.sh exited with {flow.returncode}")

    drc = route_violations(work)

    # Sign-off timing, one corner at a time
    corners = {}
    for corner, variable in CORNERS.items():
        corners[corner] = corner_timing(corner, flow_variable(variable, work), work, folder)

    for corner, figures in corners.items():
        for role, value in sorted(figures["slacks"].items()):
            print(f"{role}_slack_ps_{corner} = {value:.1f}")
        for name in WINDOW:
            print(f"{name.removesuffix('_ps')}_slack_ps_{corner} = {figures[name]:.1f}")
        print(f"slew_violations_{corner} = {figures['slew_violations']}")
        print(f"cap_violations_{corner} = {figures['cap_violations']}")
        print(f"endpoints_{corner} = {figures['endpoints']}")

    def worst(name):
        return min(figures[name] for figures in corners.values())

    print(f"setup_slack_ps = {worst('setup'):.1f}")
    print(f"hold_slack_ps = {worst('hold'):.1f}")
    for role in ("recovery", "removal"):
        print(f"{role}_slack_ps = {min(figures['slacks'][role] for figures in corners.values()):.1f}")
    print(f"drc_violations = {drc}")

    # Fanout does not depend on the corner, slew and capacitance do
    fanout = {figures["fanout_violations"] for figures in corners.values()}
    if len(fanout) != 1:
        raise SystemExit(f"flow: fanout counts differ between corners {fanout}")
    fanout = fanout.pop()
    electrical = max(figures["slew_violations"] + figures["cap_violations"] + fanout for figures in corners.values())
    print(f"fanout_violations = {fanout}")
    print(f"fanout_worst = {corners['slow']['fanout_worst']}")
    print(f"fanout_limit = {corners['slow']['fanout_limit']}")
    print(f"electrical_violations = {electrical}")
    print(f"instances = {corners['slow']['instances']}")

    # Picture of the routed logic
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    picture = subprocess.run([python, str(ROOT / "bench" / "plot_layout.py"), str(work / RESULTS / "6_final.gds"),
                              "--out", str(folder / "routed_logic.png")], capture_output=True, text=True)
    if picture.returncode != 0:
        sys.stderr.write(picture.stdout + picture.stderr)
        raise SystemExit("flow: the picture of the routed logic failed")
    sys.stdout.write(picture.stdout)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")


if __name__ == "__main__":
    main()
