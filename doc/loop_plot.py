#!/usr/bin/env python3
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


# The six columns that the loop bench writes with wrdata: time, PG, time,
# drawn current, time and supply
def read_points(path):
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 6:
                sys.exit(f"{path}: line {number} has {len(fields)} fields, not 6")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                sys.exit(f"{path}: line {number} is not six numbers")
            if not all(math.isfinite(value) for value in values):
                sys.exit(f"{path}: line {number} holds a value that is not finite")
            points.append((values[1], values[3]))
    if len(points) < 3:
        sys.exit(f"{path}: {len(points)} points, too few for a sweep")
    return sorted(points)


def main(arguments):
    if len(arguments) < 2 or any("=" not in argument for argument in arguments[:-1]):
        sys.exit("usage: loop_plot.py LABEL=POINTS [LABEL=POINTS ...] OUT.png")
    out = arguments[-1]

    figure, axes = plt.subplots(figsize=(7.0, 4.2))
    for argument in arguments[:-1]:
        label, path = argument.split("=", 1)
        points = read_points(path)
        axes.plot([pg for pg, _ in points], [drawn for _, drawn in points], label=label, linewidth=1.2)

    # Between -0.1 pA and 0.1 pA the scale is linear, so both signs and the
    # zeros show beside the uA of the kick.
    axes.set_yscale("symlog", linthresh=1e-13)
    axes.axhline(0.0, color="black", linewidth=0.6)
    axes.set_xlabel("PG held (V)")
    axes.set_ylabel("current drawn from the source at PG (A)")
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=120)


if __name__ == "__main__":
    main(sys.argv[1:])
