#!/usr/bin/env python3
import os
import shutil
import struct
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "layout_picture.py")
ARRAY = os.path.join(ROOT, "build", "gds", "nmos_stack.gds")
SCRATCH = os.path.join(ROOT, "build", "tests", "layout_picture")
LONG_SIDE = 1000
LARGEST_FILE = 300_000
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def batch(gds, cell, out):
    command = ["klayout", "-zz", "-r", SCRIPT]
    for name, value in (("gds", gds), ("cell", cell), ("out", out)):
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, capture_output=True, text=True)


def module(gds, cell, out):
    command = [sys.executable, SCRIPT, f"gds={gds}", f"cell={cell}", f"out={out}"]
    return subprocess.run(command, capture_output=True, text=True)


# CHECKS

def picture(run, gds, cell):
    if not os.path.isfile(gds):
        return False, f"no {os.path.relpath(gds, ROOT)}, run make arrays first"
    out = os.path.join(SCRATCH, f"{cell}_{run.__name__}.png")
    result = run(gds, cell, out)
    if result.returncode != 0:
        return False, f"exit {result.returncode}: {result.stderr.strip()}"
    if not os.path.isfile(out):
        return False, f"exit 0 but no {out}"

    with open(out, "rb") as channel:
        data = channel.read()
    if not data.startswith(PNG_SIGNATURE) or data[12:16] != b"IHDR":
        return False, f"{out} is not a PNG file"
    width, height = struct.unpack(">II", data[16:24])
    if max(width, height) > LONG_SIDE:
        return False, f"{width} by {height} pixels, above {LONG_SIDE} on the long side"
    if len(data) > LARGEST_FILE:
        return False, f"{len(data)} bytes, above {LARGEST_FILE}"
    return True, f"{width} by {height} pixels, {len(data)} bytes"


def refusal(gds, cell, expected):
    out = os.path.join(SCRATCH, "refused.png")
    result = batch(gds, cell, out)
    message = result.stderr.strip()
    if result.returncode == 0:
        return False, "exit 0"
    if os.path.exists(out):
        return False, f"exit {result.returncode} but {out} was written"
    if message != expected:
        return False, f"message {message!r}, expected {expected!r}"
    return True, message


# CASES

def main():
    shutil.rmtree(SCRATCH, ignore_errors=True)
    os.makedirs(SCRATCH)

    blank = os.path.join(SCRATCH, "blank.gds")
    layout = db.Layout()
    layout.create_cell("spare")
    layout.write(blank)
    missing = os.path.join(SCRATCH, "missing.gds")

    cases = [
        ("array", lambda: picture(batch, ARRAY, "nmos_stack")),
        ("module", lambda: picture(module, ARRAY, "nmos_stack")),
        ("missing-file", lambda: refusal(
            missing, "nmos_stack", f"layout_picture: no GDS file {missing}")),
        ("missing-cell", lambda: refusal(
            blank, "nmos_stack", f"layout_picture: no cell nmos_stack in {blank}, whose top cells are spare")),
        ("empty-cell", lambda: refusal(
            blank, "spare", f"layout_picture: cell spare in {blank} has no shapes on the floorplan layers")),
    ]

    failed = 0
    for name, case in cases:
        passed, detail = case()
        print(f"{'ok' if passed else 'FAIL'} {name}: {detail}")
        failed += not passed
    print(f"{len(cases) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


main()
