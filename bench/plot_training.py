#!/usr/bin/env python3
"""Training trace of the model bench: eye height and codes at every evaluation."""

import argparse
from pathlib import Path


def read_trace(path):
    """Rows of (rise, fall, td, eye_height_ma) from a model_train trace file."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path} line {number}: expected 'rise fall td eye_height_ma', got {line!r}")
        try:
            rise, fall, td = (int(field) for field in fields[:3])
            height = float(fields[3])
        except ValueError:
            raise ValueError(f"{path} line {number} is not numeric: {line!r}") from None
        if not (0 <= rise <= 15 and 0 <= fall <= 15 and 0 <= td <= 31) or height != height:
            raise ValueError(f"{path} line {number} holds a code out of range or NaN: {line!r}")
        rows.append((rise, fall, td, height))
    if not rows:
        raise ValueError(f"{path} holds no evaluations")
    return rows


def plot_training(trace, png, corner, rate=16):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = read_trace(trace)
    steps = range(1, len(rows) + 1)
    best = max(range(len(rows)), key=lambda index: rows[index][3])
    rise, fall, td, height = rows[best]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(steps, [row[3] for row in rows], "o-", color="tab:blue", ms=3, lw=0.8)
    upper.plot(best + 1, height, "*", color="tab:red", ms=12)
    upper.text(0.98, 0.05, f"best: rise {rise}, fall {fall}, td {td}, {height:.2f} mA", transform=upper.transAxes,
               ha="right", va="bottom", fontsize=8, color="tab:red",
               bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    upper.set_ylabel("eye height (mA)")
    upper.set_title(f"Emphasis training on the model, {rate} Gb/s PRBS7, corner {corner}")
    upper.grid(alpha=0.3)

    lower.step(steps, [row[0] for row in rows], where="mid", label="rise", color="tab:orange")
    lower.step(steps, [row[1] for row in rows], where="mid", label="fall", color="tab:green")
    lower.step(steps, [row[2] for row in rows], where="mid", label="td", color="tab:purple")
    lower.axvline(best + 1, color="tab:red", lw=0.8, ls="--")
    lower.set_xlabel("evaluation")
    lower.set_ylabel("code")
    lower.legend(fontsize=7, ncol=3, loc="upper right")
    lower.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="trace file written by tb/model_train.sv")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    try:
        plot_training(args.trace, args.out, args.corner)
    except (OSError, ValueError) as problem:
        raise SystemExit(f"plot_training: {problem}") from None


if __name__ == "__main__":
    main()
