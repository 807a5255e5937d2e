#!/usr/bin/env python3
"""Bathtub of the model's statistical eye at 16 Gb/s, from the model bench's noise-free waveforms."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.model import JITTER_S, MAX_LATENCY_BITS, NOISE_MA, UNIT_INTERVAL, read_wave  # noqa: E402
from meas.stateye import stateye  # noqa: E402

FLOOR = 1e-16


def bathtub(folder):
    """Offsets (UI), error ratios and the 1e-12 width (UI) from a model bench folder's stateye files."""
    folder = Path(folder)
    wave, sent = folder / "stateye.wave", folder / "stateye.sent"
    for path in (wave, sent):
        if not path.is_file():
            raise ValueError(f"{path} is missing")
    waveform = read_wave(wave, sent)
    result = stateye(waveform["time"], waveform["opt_ma"], waveform["bits"], UNIT_INTERVAL, waveform["start"],
                     NOISE_MA, JITTER_S, ber=1e-12, max_latency_bits=MAX_LATENCY_BITS)
    return result["offsets"] / UNIT_INTERVAL, result["ratios"], result["width_ui"]


def plot(curves, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, (offsets, ratios, width) in curves.items():
        axes.semilogy(offsets, np.maximum(ratios, FLOOR), lw=1.2, label=f"{corner}: {width:.3f} UI at 1e-12")
    axes.axhline(1e-12, color="tab:red", lw=0.8, ls="--")
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(FLOOR, 1)
    axes.set_xlabel("sampling offset from the eye centre (UI)")
    axes.set_ylabel("bit error ratio")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, loc="upper center")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", action="append", required=True, metavar="CORNER=FOLDER",
                        help="a model bench folder holding stateye.wave and stateye.sent, once a corner")
    parser.add_argument("--run", required=True, help="the run named in the title, e.g. 'CI of 382ce28'")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()

    curves = {}
    for entry in args.folder:
        corner, separator, folder = entry.partition("=")
        if not separator or not corner or not folder:
            raise SystemExit(f"plot_bathtub: expected CORNER=FOLDER, got {entry!r}")
        try:
            curves[corner] = bathtub(folder)
        except ValueError as problem:
            raise SystemExit(f"plot_bathtub: {corner}: {problem}") from None
        print(f"eye_width_1e12_ui {corner} = {curves[corner][2]:.4g}")

    plot(curves, args.out, f"Model bathtub, 16 Gb/s PRBS7, 20 uA and 0.3 ps rms ({args.run})")
    print(f"{args.out}: {args.out.stat().st_size} bytes")


if __name__ == "__main__":
    main()
