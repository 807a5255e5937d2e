#!/usr/bin/env python3
"""Copy the lane bench's eye plots of a sign-off run into plots/, reduced to a small palette."""

import argparse
from pathlib import Path


def copy_eye(source, destination, colors=128):
    from PIL import Image

    source = Path(source)
    if not source.is_file():
        raise SystemExit(f"copy_eyes: {source} is missing")
    image = Image.open(source).convert("RGB").quantize(colors=colors, method=Image.Quantize.MEDIANCUT)
    image.save(destination, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, type=Path,
                        help="the run's spec folder, holding lane/CORNER/eye.png")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--out", default=Path("plots"), type=Path)
    args = parser.parse_args()

    for corner in args.corners.split(","):
        destination = args.out / f"eye_{corner}.png"
        copy_eye(args.run / "lane" / corner / "eye.png", destination)
        print(f"{destination}: {destination.stat().st_size} bytes")


if __name__ == "__main__":
    main()
