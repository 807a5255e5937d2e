#!/usr/bin/env python3
"""Impedance margin of the mismatch run: each sample's worst error at each corner, against the limit."""

import argparse
import csv
import math
from pathlib import Path

LIMIT_PCT = 12.0
COLUMNS = ("sample", "worst_error_pct", "zout_p_high_ohm", "zout_p_low_ohm", "zout_n_high_ohm", "zout_n_low_ohm")


def read_samples(path):
    """Rows of (sample, worst error in percent) from a zcal samples.csv."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path} has no column {', '.join(missing)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                sample, error = int(row["sample"]), float(row["worst_error_pct"])
            except (TypeError, ValueError):
                raise ValueError(f"{path} line {number} is not numeric") from None
            if not math.isfinite(error):
                raise ValueError(f"{path} line {number} holds {row['worst_error_pct']}")
            rows.append((sample, error))
    if not rows:
        raise ValueError(f"{path} holds no samples")
    return rows


def plot_margin(tables, png, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for (corner, path), marker in zip(tables.items(), "osd^v"):
        rows = read_samples(path)
        axes.plot([row[0] for row in rows], [row[1] for row in rows], marker, linestyle="none", markersize=4,
                  label=f"{corner} (worst {max(abs(row[1]) for row in rows):.1f} %)")
    for limit in (LIMIT_PCT, -LIMIT_PCT):
        axes.axhline(limit, color="red", linewidth=1)
    axes.set_xlabel("mismatch sample (seed)")
    axes.set_ylabel("worst side and state error (%)")
    axes.set_ylim(-14, 14)
    axes.set_title(f"Output impedance after calibration, schematic, {run}", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", action="append", required=True, metavar="CORNER=CSV",
                        help="a corner's samples.csv from the zcal bench")
    parser.add_argument("--run", required=True, help="the run that made the tables, for the title")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args()
    tables = {}
    for item in args.table:
        corner, _, path = item.partition("=")
        if not corner or not path:
            raise SystemExit(f"plot_zcal: --table {item!r} is not CORNER=CSV")
        tables[corner] = Path(path)
    plot_margin(tables, args.out, args.run)


if __name__ == "__main__":
    main()
