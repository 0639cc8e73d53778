#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

# Figures that a change of the solver or its steps may move, by class, with
# the largest relative change allowed
SETTLED = {
    "op": ["iref_na", "supply_na"],
    "share": ["starter_na", "supply_na"],
    "line": ["iref_2v7_na", "iref_3v0_na", "iref_3v3_na", "iref_3v6_na"],
    "temp": ["iref_m20c_na", "iref_5c_na", "iref_27c_na", "iref_55c_na", "iref_85c_na"],
    "startup": ["iref_na", "iref_end_na"],
    "unique": ["iref_op_na", "iref_pg_high_na", "iref_pg_low_na", "iref_kick_high_na", "iref_zero_na"],
    "dip": ["iref_na"],
}
CLASSES = [
    ("settled current", SETTLED, 10e-6),
    ("t90", {"startup": ["t90_ms"], "dip": ["dip_t90_ms"]}, 0.005),
    ("least pull", {"loop": ["least_pull_na"]}, 0.01),
]


class Refusal(Exception):
    pass


# Every value printed as "NAME = VALUE" in the run's logs, in order
def read_values(folder, name):
    values = []
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        try:
            with open(path, errors="replace") as handle:
                for line in handle:
                    match = re.match(rf"{name}\s*=\s*(.*?)\s*$", line)
                    if not match:
                        continue
                    try:
                        value = float(match.group(1))
                    except ValueError:
                        raise Refusal(f"{path}: {name} is '{match.group(1)}', not a number")
                    if not math.isfinite(value):
                        raise Refusal(f"{path}: {name} is '{match.group(1)}', not a finite number")
                    values.append(value)
        except OSError as error:
            raise Refusal(f"{path}: {error.strerror}")
    if not values:
        raise Refusal(f"{folder}: no {name}")
    return values


def points(root, bench):
    folder = os.path.join(root, "spec", bench)
    if not os.path.isdir(folder):
        raise Refusal(f"{folder}: no runs of bench {bench}")
    found = sorted(entry for entry in os.listdir(folder) if os.path.isdir(os.path.join(folder, entry)))
    if not found:
        raise Refusal(f"{folder}: no runs of bench {bench}")
    return found


def change(before, after):
    if before == after:
        return 0.0
    if before == 0:
        return math.inf
    return abs(after - before) / abs(before)


# The largest change of one class over every point of both runs, as
# (change, bench, point, figure, before, after)
def worst(before_root, after_root, figures):
    largest = None
    for bench, names in figures.items():
        runs = points(before_root, bench)
        others = points(after_root, bench)
        if runs != others:
            missing = sorted(set(runs) ^ set(others))
            raise Refusal(f"bench {bench} ran at different points, {', '.join(missing)} in one run only")
        for point in runs:
            for name in names:
                first = read_values(os.path.join(before_root, "spec", bench, point), name)
                second = read_values(os.path.join(after_root, "spec", bench, point), name)
                if len(first) != len(second):
                    raise Refusal(f"{bench} {point}: {name} printed {len(first)} times before and {len(second)} after")
                for old, new in zip(first, second):
                    found = (change(old, new), bench, point, name, old, new)
                    if largest is None or found[0] > largest[0]:
                        largest = found
    return largest


def describe(change_value):
    if math.isinf(change_value):
        return "from zero"
    if change_value < 1e-3:
        return f"{change_value * 1e6:.1f} ppm"
    return f"{change_value * 100:.3f} %"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("before", help="signoff output folder of the reference run")
    parser.add_argument("after", help="signoff output folder of the changed run")
    arguments = parser.parse_args()
    failed = False
    try:
        for label, figures, limit in CLASSES:
            found = worst(arguments.before, arguments.after, figures)
            size, bench, point, name, old, new = found
            verdict = "within" if size <= limit else "past"
            failed |= size > limit
            print(f"{label}: largest change {describe(size)} in {bench}.{name} at {point}, "
                  f"{old:.7g} to {new:.7g}, {verdict} {describe(limit)}")
    except Refusal as refusal:
        sys.exit(f"run_compare: {refusal}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
