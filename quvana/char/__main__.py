"""Characterise one cell."""

import argparse
import sys

from quvana import cli
from quvana.char.characterise import characterise
from quvana.char.function import FunctionError
from quvana.char.grid import GridError
from quvana.char.measure import MeasureError
from quvana.char.waveform import WaveformError
from quvana.kit import KitError, load
from quvana.liberty.header import LibertyError
from quvana.spice import SpiceError

FAILURES = (KitError, LibertyError, SpiceError, MeasureError, FunctionError, WaveformError, GridError)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m quvana.char")
    parser.add_argument("cell")
    parser.add_argument("--kit", default="asap7")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--kind", default="vs", choices=("vs", "bsimcmg"))
    parser.add_argument(
        "--out",
        help="Liberty file to write; build/lib/CORNER/CELL.lib for the VS cards and "
        "build/lib/KIND/CORNER/CELL.lib for another kind unless given",
    )
    parser.add_argument("-j", "--jobs", type=cli.positive_count)
    options = parser.parse_args(arguments)

    try:
        kit = load(options.kit)
        characterise(options.cell, options.corner, options.kind, options.out, options.jobs, kit)
    except FAILURES as error:
        print(f"char: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("char", main))
