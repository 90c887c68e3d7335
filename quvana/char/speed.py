"""Arc decks for a model speed comparison"""

import argparse
import os
import shlex
import sys

from quvana import cli, files, paths
from quvana.char import measure
from quvana.char.function import FunctionError
from quvana.char.waveform import WaveformError
from quvana.kit import KitError
from quvana.liberty.header import LibertyError
from quvana.spice import SpiceError

# The arc compared, slew in ps and load in fF, and the smaller entry whose BSIM-CMG figures plan its window
# Take the kit's largest entry, so that the transient and not ngspice's start-up sets the time.
ENTRY = (320.0, 368.64)
PLANNING_ENTRY = (40.0, 92.16)
KINDS = ("vs", "bsimcmg")
RUNS = 20

FAILURES = (KitError, LibertyError, SpiceError, measure.MeasureError, FunctionError, WaveformError)


def write_decks(cell: str, corner: str, related_pin: str, output_pin: str, folder) -> dict:
    """One arc deck a card kind, the same but for the card and module lines, beside a .spiceinit of one thread."""
    files.write_text(folder / ".spiceinit", "set num_threads=1\n")

    # Plan one window for both decks from BSIM-CMG's figures at the smaller entry
    reference = measure.Bench(cell, corner, "bsimcmg")
    figures = measure.measure_entries(reference, related_pin, output_pin, {}, [PLANNING_ENTRY])
    window, step = measure.plan_window(reference, ENTRY, [PLANNING_ENTRY], figures)

    written = {}
    for kind in KINDS:
        bench = measure.Bench(cell, corner, kind)
        first_edge = measure.output_edge(bench, related_pin, output_pin, {})
        deck, _ = measure.arc_deck(bench, related_pin, output_pin, {}, ENTRY, window, step, first_edge)
        written[kind] = files.write_text(folder / f"{kind}.sp", deck)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m quvana.char.speed",
                                     description="Write one arc deck with the VS module and one with BSIM-CMG.")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--related-pin", default="A")
    parser.add_argument("--output-pin", default="Y")
    arguments = parser.parse_args(argv)

    folder = paths.BUILD / "speed" / arguments.corner / arguments.cell
    try:
        written = write_decks(arguments.cell, arguments.corner, arguments.related_pin, arguments.output_pin, folder)
    except FAILURES as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1
    for kind, path in written.items():
        print(f"speed: wrote {path}")

    # Print the paired timing on the last core that this process may use
    core = max(os.sched_getaffinity(0))
    command = (f"cd {shlex.quote(str(folder))} && farm-bench -n {RUNS} --pin {core} --timeout 600"
               f" --vs 'ngspice -b bsimcmg.sp' -- ngspice -b vs.sp")
    print(f"speed: time the pair, VS over BSIM-CMG, with: {command}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("speed", main))
