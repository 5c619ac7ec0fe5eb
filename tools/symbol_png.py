#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# symbol_png.py  renders an xschem symbol to a small PNG
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE    = re.compile(r"^L \d+ (\S+) (\S+) (\S+) (\S+) ")
POLYGON = re.compile(r"^P \d+ \d+ ([-\d. ]+) \{")
PIN     = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\w+)")
TEXT    = re.compile(r"^T \{([^}]*)\} (\S+) (\S+) \d+ (\d+) (\S+) ")


def main():
    parser = argparse.ArgumentParser(description="Render an xschem symbol to PNG.")
    parser.add_argument("symbol")
    parser.add_argument("png")
    parser.add_argument("--name", help="text shown for @symname")
    arguments = parser.parse_args()

    text = Path(arguments.symbol).read_text().splitlines()
    figure, axes = plt.subplots(figsize=(5, 4))
    pins = 0
    for line in text:
        if match := LINE.match(line):
            x1, y1, x2, y2 = map(float, match.groups())
            bus = line.startswith("L 7")
            axes.plot([x1, x2], [-y1, -y2], color="black", linewidth=2.5 if bus else 1)
        elif match := POLYGON.match(line):
            points = list(map(float, match.group(1).split()))
            axes.plot(points[0::2], [-y for y in points[1::2]], color="black", linewidth=1.5)
        elif match := PIN.match(line):
            x = (float(match.group(1)) + float(match.group(3))) / 2
            y = (float(match.group(2)) + float(match.group(4))) / 2
            direction = match.group(6)
            axes.plot([x], [-y], marker="s", markersize=3, color="red")
            axes.annotate(direction, (x, -y), xytext=(-4 if x < 0 else 4, -9),
                          textcoords="offset points", fontsize=5, color="gray",
                          ha="right" if x < 0 else "left")
            pins += 1
        elif match := TEXT.match(line):
            label, x, y, flip, size = match.groups()
            if label == "@name":
                continue
            if label == "@symname":
                label = arguments.name or Path(arguments.symbol).stem
            axes.text(float(x), -float(y), label, fontsize=7 * float(size) / 0.2,
                      ha="right" if flip == "1" else "left", va="top")
    if pins == 0:
        raise SystemExit(f"symbol_png: {arguments.symbol} has no pins")
    axes.set_aspect("equal")
    axes.axis("off")
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=150)


if __name__ == "__main__":
    sys.exit(main())
