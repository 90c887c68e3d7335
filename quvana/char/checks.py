"""Leakage and input capacitance against BSIM-CMG."""

import argparse
import math
import sys

from quvana import cli, kit
from quvana.char import measure
from quvana.char.function import FunctionError
from quvana.char.waveform import WaveformError
from quvana.kit import KitError
from quvana.kit.asap7 import REFERENCE_KIND
from quvana.liberty.header import LibertyError
from quvana.spice import SpiceError

LEAKAGE_LIMIT = 0.20
CAPACITANCE_LIMIT = 0.05

FAILURES = (KitError, LibertyError, SpiceError, measure.MeasureError, FunctionError, WaveformError)


class CheckError(ValueError):
    pass


# Comparison

def compare(candidate, reference, limit, what):
    """Rows (name, candidate, reference, relative error, passed) for every name, worst error first.

    Both sides must name the same figures, each finite, and the reference above zero.
    """
    missing = sorted(set(reference) - set(candidate))
    if missing:
        raise CheckError(f"{what}: candidate has no figure for {', '.join(missing)}")
    extra = sorted(set(candidate) - set(reference))
    if extra:
        raise CheckError(f"{what}: reference has no figure for {', '.join(extra)}")
    if not reference:
        raise CheckError(f"{what}: no figures to compare")

    rows = []
    for name, expected in reference.items():
        found = candidate[name]
        if not (isinstance(found, (int, float)) and math.isfinite(found)):
            raise CheckError(f"{what} {name}: candidate figure {found!r} is not a finite number")
        if not (isinstance(expected, (int, float)) and math.isfinite(expected) and expected > 0):
            raise CheckError(f"{what} {name}: reference figure {expected!r} is not a positive number")
        error = abs(found - expected) / expected
        rows.append((name, found, expected, error, error <= limit))
    return sorted(rows, key=lambda row: row[3], reverse=True)


def report(rows, what, unit, limit):
    """Print one line a figure and a verdict; True when every figure is within the limit."""
    for name, found, expected, error, passed in rows:
        verdict = "pass" if passed else "MISS"
        print(f"{what} {name}: {found:.4f} {unit} against {expected:.4f} {unit}, {error:.2%} of {limit:.0%}: {verdict}",
              flush=True)
    misses = sum(1 for row in rows if not row[4])
    print(f"{what}: {len(rows) - misses} of {len(rows)} within {limit:.0%}, worst {rows[0][3]:.2%}", flush=True)
    return misses == 0


# Measured figures

def leakage_figures(bench):
    return {state.when: state.value for state in measure.leakage(bench)}


def capacitance_figures(bench):
    figures = {}
    for pin in measure.truth_table(bench)["inputs"]:
        rise, fall = measure.pin_capacitance(bench, pin)
        figures[f"{pin} rise"] = rise
        figures[f"{pin} fall"] = fall
    return figures


CHECKS = {
    "leakage": (leakage_figures, LEAKAGE_LIMIT, "pW"),
    "capacitance": (capacitance_figures, CAPACITANCE_LIMIT, "fF"),
}


def run_check(name, cell, corner, kind):
    """Measure one check's figures with kind and with BSIM-CMG on the same netlist, and report them."""
    figures, limit, unit = CHECKS[name]
    what = f"{name} {cell} {corner}"
    print(f"{what}: measuring {kind} and {REFERENCE_KIND}", flush=True)
    candidate = figures(measure.Bench(cell, corner, kind))
    reference = figures(measure.Bench(cell, corner, REFERENCE_KIND))
    return report(compare(candidate, reference, limit, what), what, unit, limit)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m quvana.char.checks")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--kit", default="asap7")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--kind", default="vs", choices=("vs", "bsimcmg"), help="cards judged against BSIM-CMG")
    parser.add_argument("--check", choices=(*CHECKS, "all"), default="all")
    options = parser.parse_args(arguments)

    names = list(CHECKS) if options.check == "all" else [options.check]
    try:
        kit.load(options.kit)
    except KitError as error:
        print(f"checks: failed: {error}", file=sys.stderr, flush=True)
        return 1
    passed = True
    for cell in options.cells:
        for name in names:
            try:
                passed = run_check(name, cell, options.corner, options.kind) and passed
            except (CheckError, *FAILURES) as error:
                print(f"{name} {cell} {options.corner}: cannot run: {error}", flush=True)
                passed = False
    print("checks: PASS" if passed else "checks: FAIL", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(cli.run("checks", main))
