#!/usr/bin/env python3
import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SLOPE = 1.3747
THERMAL = 0.025865
TOLERANCE = 1e-9
LEVELS = [10 ** (-2 + 4 * k / 24) for k in range(25)]

# Thesis cases, section 5.4, with phit of equation 5.12 at 300 K
THESIS_THERMAL = "0.0259"
THESIS_CASES = (25, 50, 75)
THESIS_IF2 = "3"
THESIS_IF4 = "0.005"
THESIS_HIGHEST = 1000

HELPER = """\
lassign $argv library n phit
source $library
foreach level [lrange $argv 3 end] {
    puts "$level [format %.17g [acm::gm_over_id $level $n $phit]]"
}
"""


def fail(message):
    sys.stdout.flush()
    print(f"acm_sympy: {message}", file=sys.stderr)
    sys.exit(1)


# SYMPY DERIVATION

def derive(sympy):
    level, n, phit, specific = sympy.symbols("level n phit I_S", positive=True)
    gate, threshold, source = sympy.symbols("V_G V_T0 V_S", real=True)

    root = sympy.sqrt(1 + level)
    pinch_off = (gate - threshold) / n
    relation = (pinch_off - source) / phit - (root - 2 + sympy.log(root - 1))

    slope = sympy.idiff(relation, level, gate)
    ratio = sympy.simplify(specific * slope / (specific * level))

    if ratio.free_symbols != {level, n, phit}:
        fail(f"gm/ID from sympy still holds {sorted(map(str, ratio.free_symbols))}")
    return ratio, (level, n, phit)


def evaluate(sympy, ratio, symbols, levels):
    level, n, phit = symbols
    values = []

    # Evaluate at 30 digits, as sqrt(1 + if) - 1 cancels at small levels
    for value in levels:
        point = {level: sympy.Float(value, 30), n: sympy.Float(SLOPE, 30), phit: sympy.Float(THERMAL, 30)}
        values.append(float(ratio.evalf(30, subs=point)))
    return values


# SELF-CASCODE LEVELS

def self_cascode(sympy, low, vs_mv):
    level = sympy.symbols("level", positive=True)

    def control(value):
        root = sympy.sqrt(1 + value)
        return root - 2 + sympy.log(root - 1)

    low = sympy.Rational(low)
    ratio = sympy.Rational(vs_mv, 1000) / sympy.Rational(THESIS_THERMAL)
    relation = control(level) - control(low) - ratio

    # Bracket the root rather than start Newton from a guess, which can step
    # below zero where the logarithm is undefined. The relation rises with
    # the level, so the bracket holds its only root.
    try:
        solution = sympy.nsolve(relation, level, (low, THESIS_HIGHEST), solver="anderson", prec=30)
    except (ValueError, ZeroDivisionError) as error:
        fail(f"nsolve found no level above {low} at VS = {vs_mv} mV ({error})")
    residual = abs(relation.subs(level, solution).evalf(30))
    if not low < solution < THESIS_HIGHEST or residual > 1e-20:
        fail(f"nsolve returned {solution} above {low} at VS = {vs_mv} mV, residual {residual}")
    return float(solution)


def thesis_levels(sympy):
    print(f"self-cascode levels from sympy, phit = {float(THESIS_THERMAL) * 1000:g} mV, "
          f"if2 = {THESIS_IF2}, if4 = {THESIS_IF4}")
    print(f"{'VS mV':>6}  {'if1':>24}  {'if3':>24}")
    for vs_mv in THESIS_CASES:
        if1 = self_cascode(sympy, THESIS_IF2, vs_mv)
        if3 = self_cascode(sympy, THESIS_IF4, vs_mv)
        print(f"{vs_mv:>6}  {if1:24.17g}  {if3:24.17g}")
    print(f"sympy solved VS / phit = F(if1) - F(if2) and F(if3) - F(if4) at {len(THESIS_CASES)} values of VS")


# TCL HELPER

def tcl_values(library, levels):
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        fail("tclsh is not on PATH, so acm::gm_over_id cannot be evaluated")

    arguments = [library, repr(SLOPE), repr(THERMAL)] + [repr(value) for value in levels]
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "gm_over_id.tcl")
        with open(script, "w") as handle:
            handle.write(HELPER)
        run = subprocess.run([tclsh, script] + arguments, capture_output=True, text=True)

    if run.returncode != 0:
        sys.stdout.flush()
        sys.stderr.write(run.stderr)
        fail(f"tclsh exited with status {run.returncode} on acm::gm_over_id from {library}")

    lines = run.stdout.splitlines()
    if len(lines) != len(levels):
        fail(f"tclsh printed {len(lines)} lines for {len(levels)} levels")

    values = []
    for line, value in zip(lines, levels):
        fields = line.split()
        try:
            if len(fields) != 2 or float(fields[0]) != value:
                raise ValueError
            values.append(float(fields[1]))
        except ValueError:
            fail(f"tclsh printed '{line}' where 'level gm/ID' for if = {value!r} was expected")
    return values


# COMPARISON

def compare(levels, expected, measured, tolerance):
    rows = []
    for level, reference, value in zip(levels, expected, measured):
        difference = abs(value - reference) / abs(reference)
        rows.append((level, reference, value, difference, difference <= tolerance))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--library", default=os.path.join(ROOT, "lib", "acm.tcl"))
    parser.add_argument("--scale", type=float, default=1.0)
    parser.add_argument("--thesis", action="store_true")
    options = parser.parse_args()

    try:
        import sympy
    except ImportError as error:
        fail(f"sympy cannot be imported by {sys.executable} ({error}). Set PYTHON to an interpreter that has it.")

    if options.thesis:
        thesis_levels(sympy)
        return

    ratio, symbols = derive(sympy)
    print(f"gm/ID from sympy: {ratio}")

    expected = evaluate(sympy, ratio, symbols, LEVELS)
    measured = [options.scale * value for value in tcl_values(options.library, LEVELS)]
    rows = compare(LEVELS, expected, measured, TOLERANCE)

    print(f"{'if':>10}  {'sympy 1/V':>22}  {'Tcl 1/V':>22}  {'relative':>9}")
    for level, reference, value, difference, agrees in rows:
        print(f"{level:10.4g}  {reference:22.15e}  {value:22.15e}  {difference:9.2e}")

    misses = [row for row in rows if not row[4]]
    span = f"from {LEVELS[0]:g} to {LEVELS[-1]:g}"
    if misses:
        worst = max(misses, key=lambda row: row[3] if not math.isnan(row[3]) else math.inf)
        fail(f"sympy and acm::gm_over_id disagree at {len(misses)} of {len(rows)} levels {span}, "
             f"worst relative difference {worst[3]:.3g} at if = {worst[0]:g}")
    print(f"sympy and acm::gm_over_id agree at {len(rows)} levels {span}")


if __name__ == "__main__":
    main()
