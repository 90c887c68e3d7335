"""Ring oscillator check"""

import argparse
import json
import math
import shlex
import sys
from pathlib import Path

from quvana import cli, files, kit, paths, spice
from quvana.char.waveform import PICOSECOND
from quvana.kit import KitError, asap7
from quvana.kit.asap7 import REFERENCE_KIND
from quvana.spice import SpiceError

# The paper's section V ring
CELL = "INVx1_ASAP7_75t_R"
STAGES = 17
FANOUT = 3
INPUT_PIN = "A"
OUTPUT_PIN = "Y"

# Card kinds
CANDIDATE_KIND = "vs"
KINDS = (CANDIDATE_KIND, REFERENCE_KIND)

LIMIT = 0.05

# Rising crossings of VDD/2 at the first ring node. The first one follows the release of
# the start hold at once, so two whole periods pass before the measured four.
SETTLE_PERIODS = 2
MEASURED_PERIODS = 4

# The two halves of the measured span must agree this closely. In the BSIM-CMG rings at
# ff, tt and ss they differ by at most 4e-5 of the period.
SETTLE_LIMIT = 1e-3

# Step ceiling. Halving it moved the BSIM-CMG period at tt by 0.03% and doubling it by 0.08%.
STEP = 1 * PICOSECOND

# Stop ceiling, in periods of 2 ns; BSIM-CMG runs 357, 498 and 761 ps at ff, tt and ss.
# autostop ends the run at the last measured crossing, so the ceiling costs time only
# when the ring fails to oscillate.
PERIOD_CEILING = 2000 * PICOSECOND

RESULT_KEYS = {
    "corner": str, "cell": str, "stages": int, "fanout": int, "vdd": float, "temperature": float,
    "period_vs": float, "period_bsimcmg": float, "error": float, "limit": float, "passed": bool, "command": str,
}


class RingError(ValueError):
    pass


FAILURES = (RingError, KitError, SpiceError)


# Deck

def rises():
    """Names and counts of the measured rising crossings: first, middle and last."""
    first = SETTLE_PERIODS + 1
    return [("first", first), ("middle", first + MEASURED_PERIODS // 2), ("last", first + MEASURED_PERIODS)]


def ring_deck(corner, kind, netlist=None, card=None):
    """The ring at a corner with the kit's cell and cards of kind; netlist and card replace them for fixtures."""
    corner = asap7.corner_of(corner)
    card = card or asap7.card(asap7.flavour(CELL), corner, kind)
    netlist = netlist or asap7.bind_cards(asap7.cell_netlist(CELL), card)

    # Check card files and ports
    for path in (card.path, card.osdi):
        if path is not None and not Path(path).is_file():
            raise RingError(f"ring {kind} at {corner.name}: missing card file {path}")
    if card.kind == "vs":
        try:
            asap7.read_cards(card, corner.process)
        except KitError as error:
            raise RingError(f"ring {kind} at {corner.name}: {error}") from None
    if sorted(netlist.ports) != sorted(["VSS", "VDD", INPUT_PIN, OUTPUT_PIN]):
        raise RingError(f"{netlist.source}: {netlist.name} has ports {' '.join(netlist.ports)}, "
                        f"expected VSS, VDD, {INPUT_PIN} and {OUTPUT_PIN}")

    last = rises()[-1][1]
    return spice.render("ring.sp", cell=netlist.name, netlist=netlist, card=card, kind=kind, corner=corner.name,
                        stages=STAGES, fanout=FANOUT, input_pin=INPUT_PIN, output_pin=OUTPUT_PIN,
                        vdd=corner.vdd, temperature=corner.temp, rises=rises(), step=STEP,
                        stop=(last + 1) * PERIOD_CEILING)


# Period

def period_of(values, name):
    """The period over the measured span, once both halves of the span agree."""
    first, middle, last = (values[key][0] for key, _ in rises())
    if not first < middle < last:
        raise RingError(f"{name}: rising crossings at {first:.6g}, {middle:.6g} and {last:.6g} s are out of order")
    early = (middle - first) / (MEASURED_PERIODS // 2)
    late = (last - middle) / (MEASURED_PERIODS - MEASURED_PERIODS // 2)
    if abs(late - early) > SETTLE_LIMIT * late:
        raise RingError(f"{name}: not settled, the period runs {early / PICOSECOND:.4f} ps and then "
                        f"{late / PICOSECOND:.4f} ps, more than {SETTLE_LIMIT:.1%} apart")
    return (last - first) / MEASURED_PERIODS


def measure_periods(decks, jobs=None):
    """Period in seconds of each named ring deck, the decks run in parallel."""
    results = spice.run_all(decks, jobs, expect=[key for key, _ in rises()])
    return {name: period_of(values, name) for name, values in results.items()}


def judge(period_vs, period_bsimcmg):
    """Signed error of the VS period relative to BSIM-CMG's, and whether it is within the limit."""
    for kind, period in ((CANDIDATE_KIND, period_vs), (REFERENCE_KIND, period_bsimcmg)):
        if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
            raise RingError(f"{kind} period {period!r} is not a positive number")
    error = (period_vs - period_bsimcmg) / period_bsimcmg
    return error, abs(error) <= LIMIT


# Result file

def result_path(corner):
    return paths.BUILD / "ring" / f"{corner}.json"


def read_result(path):
    """A written result, checked for its keys, types, ring and verdict."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such ring result")
    try:
        result = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RingError(f"{path}: unreadable: {error}") from None
    if not isinstance(result, dict):
        raise RingError(f"{path}: not a JSON object")

    # Check keys and types
    missing = [key for key in RESULT_KEYS if key not in result]
    if missing:
        raise RingError(f"{path}: missing {', '.join(missing)}")
    for key, kind in RESULT_KEYS.items():
        value = result[key]
        if kind is float:
            valid = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        elif kind is int:
            valid = isinstance(value, int) and not isinstance(value, bool)
        else:
            valid = isinstance(value, kind)
        if not valid:
            raise RingError(f"{path}: {key} is {value!r}, not a {kind.__name__}")

    # Check ring and verdict
    expected = {"cell": CELL, "stages": STAGES, "fanout": FANOUT, "limit": LIMIT}
    for key, value in expected.items():
        if result[key] != value:
            raise RingError(f"{path}: {key} is {result[key]!r}, expected {value!r}")
    try:
        error, passed = judge(result["period_vs"], result["period_bsimcmg"])
    except RingError as fault:
        raise RingError(f"{path}: {fault}") from None
    if not math.isclose(error, result["error"], rel_tol=1e-9, abs_tol=1e-12) or passed != result["passed"]:
        raise RingError(f"{path}: error {result['error']!r} and passed {result['passed']!r} do not follow "
                        f"from the periods, which give {error!r} and {passed!r}")
    return result


# Check

def check(corner, jobs=None, command=""):
    """Both rings at a corner, judged and written to the result file."""
    corner = asap7.corner_of(corner)
    decks = {kind: ring_deck(corner, kind) for kind in KINDS}
    print(f"ring {corner.name}: {STAGES} stages of {CELL} at fanout {FANOUT}, {corner.vdd:g} V, "
          f"{corner.temp:g} C, {' and '.join(KINDS)}", flush=True)
    periods = measure_periods({f"ring {kind} {corner.name}": deck for kind, deck in decks.items()}, jobs)
    period_vs, period_bsimcmg = (periods[f"ring {kind} {corner.name}"] for kind in KINDS)
    for kind, period in zip(KINDS, (period_vs, period_bsimcmg)):
        print(f"ring {corner.name} {kind}: period {period / PICOSECOND:.3f} ps", flush=True)

    # Judge and write
    error, passed = judge(period_vs, period_bsimcmg)
    result = {"corner": corner.name, "cell": CELL, "stages": STAGES, "fanout": FANOUT, "vdd": corner.vdd,
              "temperature": corner.temp, "period_vs": period_vs, "period_bsimcmg": period_bsimcmg,
              "error": error, "limit": LIMIT, "passed": passed, "command": command}
    path = files.write_text(result_path(corner.name), json.dumps(result, indent=1) + "\n")
    print(f"ring {corner.name}: written to {paths.shown(path)}", flush=True)
    verdict = "pass" if passed else "MISS"
    print(f"ring {corner.name}: {CANDIDATE_KIND} {error:+.2%} from {REFERENCE_KIND}, "
          f"limit {LIMIT:.0%}: {verdict}", flush=True)
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m quvana.char.ring")
    parser.add_argument("--kit", default="asap7")
    parser.add_argument("--corner", required=True)
    parser.add_argument("-j", "--jobs", type=cli.positive_count)
    options = parser.parse_args(arguments)

    # Name the command without -j, which sets only how fast the two runs go
    command = " ".join(["python -m quvana.char.ring", "--kit", shlex.quote(options.kit),
                        "--corner", shlex.quote(options.corner)])

    try:
        kit.load(options.kit)
        corner = asap7.corner_of(options.corner)

        # Remove an earlier result, so that a failed run leaves none
        result_path(corner.name).unlink(missing_ok=True)
        result = check(corner, options.jobs, command)
    except FAILURES as error:
        print(f"ring: failed: {cli.describe(error)}", file=sys.stderr, flush=True)
        return 1
    return 0 if result["passed"] else 1


if __name__ == "__main__":
    sys.exit(cli.run("ring", main))
