#!/usr/bin/env python3
"""Self-checks of the real-number model (tb/model_unit_checks.sv) over its plusarg cases."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CASES = [[], ["+noise=0"], ["+ckw_stop=5000"], ["+rprec=open"], ["+rprec=short"],
         ["+cmp_offset=0.012"], ["+cmp_offset=-0.02"], ["+seed=7"]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--folder", default="build/model", help="build folder")
    args = parser.parse_args()

    folder = (ROOT / args.folder).resolve()
    binary = folder / "obj_checks" / "unit_checks"
    done = subprocess.run(["verilator", "--binary", "--timing", "-j", "2", "--top-module", "model_unit_checks",
                           "-f", "model/files.f", "tb/model_unit_checks.sv", "-o", "unit_checks",
                           "-Mdir", str(folder / "obj_checks")], cwd=ROOT, capture_output=True, text=True)
    if done.returncode or not binary.exists():
        sys.stderr.write(done.stdout + done.stderr)
        raise SystemExit("unit_checks: verilator failed")

    failures = tests = 0
    for case in CASES:
        done = subprocess.run([str(binary), f"+params={Path(args.params).resolve()}", *case],
                              capture_output=True, text=True)
        counts = dict(re.findall(r"(?m)^(failures|tests) = (\d+)$", done.stdout))
        if done.returncode or len(counts) != 2:
            sys.stderr.write(done.stdout + done.stderr)
            raise SystemExit(f"unit_checks: the run with {case} did not finish")
        for line in done.stdout.splitlines():
            if line.startswith("test "):
                print(f"{' '.join(case) or '(default)'}: {line}")
        failures += int(counts["failures"])
        tests += int(counts["tests"])
    print(f"failures = {failures}")
    print(f"tests = {tests}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
