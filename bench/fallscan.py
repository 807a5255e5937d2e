#!/usr/bin/env python3
"""Behavioural lane at one corner: best rise code and t_d, then eye height over the fall codes (plots/fallscan_ss.png)."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run(corner, folder, rise, fall, td):
    place = folder / f"r{rise}_f{fall}_t{td}"
    done = subprocess.run([sys.executable, str(ROOT / "bench/lane.py"), "--behavioural", "--corner", corner,
                           "--folder", str(place), "--periods", "1", "--rise", str(rise), "--fall", str(fall), "--td", str(td)],
                          capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"fallscan: the lane failed at rise {rise} fall {fall} td {td}: {done.stderr.strip()}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return {"rise": rise, "fall": fall, "td": td, "height": float(figures["eye_height_ma"]),
            "width": float(figures["eye_width_ui"]), "errors": int(figures["prbs7_errors"])}


def sweep(pool, corner, folder, points):
    return list(pool.map(lambda point: run(corner, folder, *point), points))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--folder", default="build/fallscan")
    parser.add_argument("--plot", default="plots/fallscan_ss.png")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()
    folder = Path(args.folder).resolve()

    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        # rise code at a middle t_d, then t_d at that rise code, both with no fall emphasis
        rises = sweep(pool, args.corner, folder, [(rise, 0, 10) for rise in range(0, 16, 3)])
        best_rise = max(rises, key=lambda point: point["height"])["rise"]
        delays = sweep(pool, args.corner, folder, [(best_rise, 0, td) for td in range(0, 32, 4)])
        best_td = max(delays, key=lambda point: point["height"])["td"]
        falls = sweep(pool, args.corner, folder, [(best_rise, fall, best_td) for fall in range(16)])

    print(f"corner {args.corner}: rise code {best_rise}, td code {best_td}")
    print("fall  height_mA  width_UI  errors")
    for point in falls:
        print(f"{point['fall']:4d}  {point['height']:9.3f}  {point['width']:8.3f}  {point['errors']:6d}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot([point["fall"] for point in falls], [point["height"] for point in falls], "o-")
    axes.set_xlabel("fall emphasis code (1/32 of the main current a step)")
    axes.set_ylabel("eye height (mA, equivalent VCSEL current)")
    axes.set_title(f"Behavioural lane at {args.corner}: rise code {best_rise}, td code {best_td}")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.plot)


if __name__ == "__main__":
    main()
