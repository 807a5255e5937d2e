#!/usr/bin/env python3
"""Chord and slope resistance of one driver side against the voltage across it, nominal devices.

Every unit of the side drives high (pull-ups) or low (pull-downs) at the given codes, and a DC sweep of
the load current gives V(I). For each fraction of VDD across the side the script prints the chord
(V/I) and the slope (dV/dI) in ohms, so the code where each crosses 50 ohm can be read off.
"""

import argparse
import sys
import types
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import mismatch, zcal  # noqa: E402
from meas.zout import NOMINAL_OHM, read_sweep  # noqa: E402

FRACTIONS = (0.25, 0.41, 0.5)
STEP = 5e-6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--codes", required=True, help="codes, comma separated, used for pcal and ncal alike")
    parser.add_argument("--folder", help="run folder (default build/zout_curves/CORNER)")
    args = parser.parse_args()
    codes = [int(code) for code in args.codes.split(",")]

    context = zcal.setup(types.SimpleNamespace(
        corner=args.corner, folder=args.folder or ROOT / "build/zout_curves" / args.corner))
    vdd, folder = context["corner"]["vdd"], context["folder"]
    copies, names, _ = mismatch.flattened(context["cells"], {"xsidep": "drv", "xsiden": "drv"}, 0)
    copies = "\n".join(" ".join(word for word in line.split(" ") if not word.startswith("delvtrand="))
                       for line in copies.split("\n"))
    session = zcal.Session(folder, "curves", zcal.filled("impedance.sp", {
        "setup": f".include {context['header']}\n" + copies, "sidep": names["xsidep"],
        "siden": names["xsiden"]}))
    largest = 0.6 * vdd / NOMINAL_OHM
    print("code state " + " ".join(f"chord_{fraction:.2f} slope_{fraction:.2f}" for fraction in FRACTIONS))
    try:
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        for code in codes:
            zcal.set_bits(session, "pu", code, 6, vdd, invert=True)
            zcal.set_bits(session, "pd", code, 6, vdd)
            for state in ("high", "low"):
                session.command(f"alter vgate {0 if state == 'high' else vdd:.6g}")
                sign = 1 if state == "high" else -1
                ends = sorted((0.0, sign * largest))
                path = folder / f"curve_{state}_{code}.txt"
                session.command(f"dc iloadp {ends[0]:.6g} {ends[1] + STEP / 2:.6g} {STEP:.6g}")
                session.command(f"wrdata {path} v(padp)")
                columns = read_sweep(path, ["i-sweep", "v(padp)"])
                current = np.abs(np.array(columns["i-sweep"]))
                voltage = np.array(columns["v(padp)"])
                across = vdd - voltage if state == "high" else voltage
                slope = np.abs(np.gradient(voltage, np.array(columns["i-sweep"])))
                fields = []
                for fraction in FRACTIONS:
                    index = int(np.argmin(np.abs(across - fraction * vdd)))
                    fields += [f"{across[index] / current[index]:.2f}", f"{slope[index]:.2f}"]
                print(f"{code:4d} {state:5s} " + " ".join(fields))
    finally:
        session.close()


if __name__ == "__main__":
    main()
