#!/usr/bin/env python3
"""Reverse charge per cycle against temperature, detector model and timer, from the converter record."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(record, image):
    with open(record, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{record}: no rows")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for mode, marker in (("detector", "o"), ("timer", "s")):
        points = sorted((float(row["temp"]), float(row["reverse_pc"])) for row in rows if row["mode"] == mode)
        if len(points) < 2:
            raise SystemExit(f"{record}: fewer than two temperatures for the {mode}")
        axes.plot(*zip(*points), marker=marker, label=mode)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Reverse charge (pC per cycle)")
    axes.set_title("Converter record, model at tt")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: converter_plot.py RECORD.csv IMAGE.png")
    main(sys.argv[1], sys.argv[2])
