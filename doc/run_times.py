#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys


class Refusal(Exception):
    pass


def mtime(path):
    try:
        return os.stat(path).st_mtime
    except OSError as error:
        raise Refusal(f"{path}: {error.strerror}")


# Python 3.11 reads no birth time on Linux, so stat gives it. Signoff
# writes the next run's command line while the last one still runs, so the
# log's birth marks the start and not the command line's time.
def birth(path):
    result = subprocess.run(["stat", "-c", "%.W", path], capture_output=True, text=True)
    try:
        value = float(result.stdout)
    except ValueError:
        value = 0.0
    if result.returncode != 0 or value <= 0:
        raise Refusal(f"{path}: no birth time")
    return value


# Seconds of one run of a bench, from the birth of its log to the last log
# that it or the bench's script wrote
def run_seconds(folder):
    for log in ("run.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.exists(path):
            start = birth(path)
            end = mtime(path)
            post = os.path.join(folder, "post.log")
            if os.path.exists(post):
                end = max(end, mtime(post))
            if end < start:
                raise Refusal(f"{folder}: the log ends before it starts")
            return end - start
    raise Refusal(f"{folder}: no log of a run")


# Per bench of one spec folder: runs, seconds in all, and the slowest run
def bench_times(spec):
    if not os.path.isdir(spec):
        raise Refusal(f"{spec}: no spec runs")
    table = {}
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        times = [(run_seconds(os.path.join(folder, point)), point)
                 for point in sorted(os.listdir(folder)) if os.path.isdir(os.path.join(folder, point))]
        if not times:
            raise Refusal(f"{folder}: no runs")
        table[bench] = (len(times), sum(seconds for seconds, _ in times), max(times))
    if not table:
        raise Refusal(f"{spec}: no spec runs")
    return table


# Seconds of one fault entry, its build and its run. Signoff copies and
# patches the next entries while one runs, so their spans overlap, and only
# the build and the run of each are counted.
def fault_seconds(folder):
    total = 0.0
    for log in ("build.log", "run.log"):
        path = os.path.join(folder, log)
        if log == "run.log" or os.path.exists(path):
            total += mtime(path) - birth(path)
    return total


def lines(root):
    out = [f"{'group':32} {'bench':8} {'runs':>5} {'seconds':>8}  slowest"]
    for bench, (count, seconds, (slowest, point)) in bench_times(os.path.join(root, "spec")).items():
        out.append(f"{'spec':32} {bench:8} {count:5d} {seconds:8.0f}  {slowest:.1f} s at {point}")
    faults = os.path.join(root, "faults")
    if os.path.isdir(faults):
        for fault in sorted(os.listdir(faults)):
            folder = os.path.join(faults, fault)
            total = fault_seconds(folder)
            spec = os.path.join(folder, "run", "spec")
            if os.path.isdir(spec):
                for bench, (count, seconds, (slowest, point)) in bench_times(spec).items():
                    out.append(f"{'fault ' + fault:32} {bench:8} {count:5d} {seconds:8.0f}  {slowest:.1f} s at {point}")
            out.append(f"{'fault ' + fault:32} {'all':8} {'':5} {total:8.0f}")
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="output folder of one signoff run")
    arguments = parser.parse_args()
    try:
        print("\n".join(lines(arguments.folder)))
    except Refusal as refusal:
        sys.exit(f"run_times: {refusal}")


if __name__ == "__main__":
    main()
