#!/usr/bin/env python3
"""Net energy and lost charge per cycle over temperature, detector model against the timer, from the converter record."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

PROCESSES = ("tt", "ss", "ff")


def series(rows, mode, field):
    """Points (temperature, value) of one mode and field for each process, sorted by temperature."""
    found = {}
    for row in rows:
        if row["mode"] == mode:
            found.setdefault(row["process"], []).append((float(row["temp"]), float(row[field])))
    return {process: sorted(points) for process, points in found.items()}


def main(record, image):
    with open(record, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{record}: no rows")
    nets = series(rows, "detector", "net_nj")
    if not nets:
        raise SystemExit(f"{record}: no detector rows")

    figure, (net_axes, lost_axes) = plt.subplots(1, 2, figsize=(10, 4), dpi=100)
    for process in PROCESSES:
        if process not in nets:
            continue
        line, = net_axes.plot(*zip(*nets[process]), marker="o", label=process)
        for mode, style in (("detector", "-"), ("timer", "--")):
            points = series(rows, mode, "lost_pc")[process]
            lost_axes.plot(*zip(*points), marker="o" if mode == "detector" else "s", linestyle=style,
                           color=line.get_color(), label=f"{process} {mode}")
    net_axes.axhline(0, color="black", linewidth=0.8)
    net_axes.set_xlabel("Temperature (C)")
    net_axes.set_ylabel("Net energy, detector against timer (nJ per cycle)")
    net_axes.set_title("Net energy, model (supply charged)")
    lost_axes.set_yscale("symlog", linthresh=10)
    lost_axes.set_xlabel("Temperature (C)")
    lost_axes.set_ylabel("Reverse and undelivered charge (pC per cycle)")
    lost_axes.set_title("Charge lost at the turn-off, model")
    for axes in (net_axes, lost_axes):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: converter_plot.py RECORD.csv IMAGE.png")
    main(sys.argv[1], sys.argv[2])
