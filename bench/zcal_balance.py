#!/usr/bin/env python3
"""Where each sample's replicas balance without the comparator, beside the zcal bench's found codes.

For every sample of a zcal samples.csv, the replicas and the sides get the sample's own threshold
offsets. Replica A's balance is the fractional pcal where rcal crosses vref, replica B's the fractional
ncal where rint crosses vref at the found pcal. The sides' balance is the fractional code where the
mean of the two sides' impedance, every unit driving the same way, crosses 50 ohm, within two codes of
the found code. Sample "nominal" has no offsets.
"""

import argparse
import csv
import statistics
import sys
import types
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import mismatch, zcal  # noqa: E402
from meas.zout import NOMINAL_OHM  # noqa: E402

SPAN = 3
SIDES_SPAN = 2


def crossing(points, target):
    """The fractional code where a monotonic run of (code, value) first crosses target."""
    for (code, value), (next_code, next_value) in zip(points, points[1:]):
        if (value - target) * (next_value - target) <= 0 and value != next_value:
            return code + (target - value) / (next_value - value) * (next_code - code)
    raise zcal.BenchFailed(f"no crossing of {target:.4g} between codes {points[0][0]} and {points[-1][0]}")


def replica_balance(context, folder, seed, pcal, ncal, nominal):
    copies, names, _ = mismatch.flattened(context["cells"], {"xvref": "vref", "xreplica": "replica"}, seed)
    if nominal:
        copies = strip_offsets(copies)
    session = zcal.Session(folder, "balance_replica", zcal.filled("replica.sp", {
        "setup": f".include {context['header']}\n" + copies, "vref": names["xvref"],
        "replica": names["xreplica"], "rprec": zcal.RPREC}))
    vdd = context["corner"]["vdd"]
    try:
        def level(sel, pcode, ncode):
            for prefix, code in (("pa", pcode), ("pb", pcode), ("na", ncode), ("nb", ncode)):
                zcal.set_bits(session, prefix, code, 6, vdd)
            session.command(f"alter vsel {vdd * sel:.6g}")
            session.command("op")
            return session.value("v(node)") - session.value("v(vref)")

        codes = range(max(pcal - SPAN, 0), min(pcal + SPAN, 63) + 1)
        pull_up = crossing([(code, level(0, code, ncal)) for code in codes], 0.0)
        codes = range(max(ncal - SPAN, 0), min(ncal + SPAN, 63) + 1)
        pull_down = crossing([(code, level(1, pcal, code)) for code in codes], 0.0)
    finally:
        session.close()
    return pull_up, pull_down


def sides_balance(context, folder, seed, pcal, ncal, nominal):
    copies, names, _ = mismatch.flattened(context["cells"], {"xsidep": "drv", "xsiden": "drv"}, seed)
    if nominal:
        copies = strip_offsets(copies)
    session = zcal.Session(folder, "balance_sides", zcal.filled("impedance.sp", {
        "setup": f".include {context['header']}\n" + copies, "sidep": names["xsidep"],
        "siden": names["xsiden"]}))
    sides = types.SimpleNamespace(folder=folder)
    vdd = context["corner"]["vdd"]
    current = vdd / 4 / NOMINAL_OHM
    try:
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")

        def mean_impedance(state, pcode, ncode):
            zcal.set_bits(session, "pu", pcode, 6, vdd, invert=True)
            zcal.set_bits(session, "pd", ncode, 6, vdd)
            session.command(f"alter vgate {0 if state == 'high' else vdd:.6g}")
            sign = 1 if state == "high" else -1
            found = zcal.Sides.slopes(sides, session, {"p": sign * current, "n": sign * current}, "balance")
            return statistics.fmean(found.values())

        codes = range(max(pcal - SIDES_SPAN, 0), min(pcal + SIDES_SPAN, 63) + 1)
        pull_up = crossing([(code, mean_impedance("high", code, ncal)) for code in codes], NOMINAL_OHM)
        codes = range(max(ncal - SIDES_SPAN, 0), min(ncal + SIDES_SPAN, 63) + 1)
        pull_down = crossing([(code, mean_impedance("low", pcal, code)) for code in codes], NOMINAL_OHM)
    finally:
        session.close()
    return pull_up, pull_down


def strip_offsets(copies):
    return "\n".join(" ".join(word for word in line.split(" ") if not word.startswith("delvtrand="))
                     for line in copies.split("\n"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--table", required=True, help="the zcal bench's samples.csv at that corner")
    parser.add_argument("--folder", help="run folder (default build/zcal_balance/CORNER)")
    parser.add_argument("--samples", type=int, default=zcal.SAMPLES, help="the first samples of the table")
    args = parser.parse_args()

    context = zcal.setup(types.SimpleNamespace(
        corner=args.corner, folder=args.folder or ROOT / "build/zcal_balance" / args.corner))
    with open(args.table, newline="") as handle:
        rows = [row for row in csv.DictReader(handle)]
    if not rows:
        raise SystemExit(f"zcal_balance: {args.table} holds no samples")
    rows.insert(0, {"sample": "nominal", "seed": "0", "pcal": rows[0]["pcal"], "ncal": rows[0]["ncal"]})

    print("sample pcal ncal replica_pcal replica_ncal sides_pcal sides_ncal")
    found = []
    for row in rows:
        nominal = row["sample"] == "nominal"
        seed, pcal, ncal = int(row["seed"]), int(row["pcal"]), int(row["ncal"])
        if int(row["sample"] if not nominal else 0) >= min(args.samples, zcal.SAMPLES):
            continue
        folder = context["folder"] / f"sample_{row['sample']}"
        folder.mkdir(parents=True, exist_ok=True)
        replica = replica_balance(context, folder, seed, pcal, ncal, nominal)
        sides = sides_balance(context, folder, seed, pcal, ncal, nominal)
        print(f"{row['sample']:>7} {pcal:4d} {ncal:4d} {replica[0]:12.2f} {replica[1]:12.2f} "
              f"{sides[0]:10.2f} {sides[1]:10.2f}")
        if not nominal:
            found.append((pcal, ncal, *replica, *sides))

    # The 2-sigma comparator sample is left out, so every sample is a draw of the same spread.
    for index, name in enumerate(("pcal", "ncal")):
        comparator = [item[index] - item[2 + index] for item in found]
        replica = [item[2 + index] - item[4 + index] for item in found]
        print(f"{name}_found_minus_replica_mean = {statistics.fmean(comparator):+.3f}")
        print(f"{name}_found_minus_replica_sd = {statistics.stdev(comparator):.3f}")
        print(f"{name}_replica_minus_sides_mean = {statistics.fmean(replica):+.3f}")
        print(f"{name}_replica_minus_sides_sd = {statistics.stdev(replica):.3f}")
    print(f"samples = {len(found)}")


if __name__ == "__main__":
    main()
