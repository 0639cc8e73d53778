#!/usr/bin/env python3
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_archive(path):
    with open(path) as handle:
        text = handle.read()
    columns = re.search(r"^set columns \{([^}]*)\}", text, re.M)
    points = re.search(r"^set points \{\n(.*?)^\}", text, re.M | re.S)
    seed = re.search(r"^set seed (\S+)", text, re.M)
    evaluations = re.search(r"^set evaluations (\S+)", text, re.M)
    if not columns or not points or not seed or not evaluations:
        sys.exit(f"{path}: no columns, points, seed or evaluation count")
    names = columns.group(1).split()
    rows = []
    for line in points.group(1).splitlines():
        fields = line.strip().strip("{}").split()
        if len(fields) != len(names):
            sys.exit(f"{path}: point '{line.strip()}' does not have {len(names)} fields")
        rows.append(dict(zip(names, fields)))
    return seed.group(1), evaluations.group(1), rows


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: pareto_front.py ARCHIVE RANDOM_ARCHIVE PNG")
    seed, count, front = read_archive(sys.argv[1])
    random_seed, random_count, random = read_archive(sys.argv[2])
    if random_seed != seed:
        sys.exit(f"the archives have seeds {seed} and {random_seed}")

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 2.9), dpi=100)
    for rows, label, style in ((random, f"random, {random_count} evaluations", dict(marker="x", color="0.6")),
                               (front, f"PESA, {count} evaluations", dict(marker="o", color="C0", s=14))):
        area = [float(row["area_um2"]) / 1000 for row in rows]
        left.scatter(area, [float(row["line_pct_per_v"]) for row in rows], label=label, **style)
        right.scatter(area, [float(row["tc_pct_per_c"]) for row in rows], label=label, **style)
    left.set_xlabel("area estimate (1000 um²)")
    left.set_ylabel("line sensitivity (%/V)")
    right.set_xlabel("area estimate (1000 um²)")
    right.set_ylabel("TC (%/°C)")
    left.legend(fontsize=8)
    figure.suptitle(f"Archived points of both searches, seed {seed}", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[3])


if __name__ == "__main__":
    main()
