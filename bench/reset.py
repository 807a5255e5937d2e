#!/usr/bin/env python3
"""Reset test of the logic in Icarus: build, run, and print the count of unknown outputs."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = "tb/reset_gilda.sv"


def read_file_list(path):
    names = []
    for line in path.read_text().splitlines():
        line = line.split("//")[0].strip()
        if line:
            names.append(str(ROOT / line))
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/reset"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    sources = read_file_list(ROOT / "rtl" / "files.f") + [str(ROOT / BENCH)]

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + sources,
                           cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.stderr.write(build.stdout + build.stderr)
        sys.exit("reset: iverilog failed")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True,
                             text=True, timeout=600)
    except subprocess.TimeoutExpired:
        sys.exit("reset: vvp timed out")
    (folder / "run.log").write_text(run.stdout + run.stderr)
    sys.stdout.write(run.stdout)
    if run.returncode != 0:
        sys.stderr.write(run.stderr)
        sys.exit(f"reset: vvp exited with {run.returncode}")

    # Both counts must be there, and every port must have been looked at
    checked = re.search(r"^checked_outputs = (\d+)$", run.stdout, re.M)
    unknown = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    if not checked or not unknown:
        sys.exit("reset: the test printed no result")
    if int(checked.group(1)) != 27:
        sys.exit(f"reset: {checked.group(1)} outputs checked, expected 27")
    # CPU time of the Icarus build and run, for the bench's time-out
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
