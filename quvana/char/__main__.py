"""Characterise one cell."""

import argparse
import sys

from quvana import cli
from quvana.char import whatif
from quvana.char.characterise import characterise, library_path
from quvana.char.function import FunctionError
from quvana.char.grid import GridError
from quvana.char.measure import MeasureError
from quvana.char.waveform import WaveformError
from quvana.fit.sweeps import SweepError
from quvana.kit import KitError, asap7, load
from quvana.liberty.header import LibertyError
from quvana.model.cards import CardError
from quvana.spice import SpiceError

FAILURES = (KitError, LibertyError, SpiceError, MeasureError, FunctionError, WaveformError, GridError,
            whatif.WhatIfError, SweepError, CardError)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m quvana.char")
    parser.add_argument("cell")
    parser.add_argument("--kit", default="asap7")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--kind", default="vs", choices=("vs", "bsimcmg"))
    parser.add_argument(
        "--out",
        help="Liberty file to write; build/lib/CORNER/CELL.lib for the VS cards and "
        "build/lib/KIND/CORNER/CELL.lib for another kind unless given, under build/lib/whatif/SHIFT for a shift",
    )
    parser.add_argument("--dvt-n", type=float, default=0.0, help="threshold offset of the n cards, volts")
    parser.add_argument("--dvt-p", type=float, default=0.0, help="threshold offset of the p cards, volts, in |V_T|")
    parser.add_argument("--vth-scale", type=float, default=1.0, help="thermal velocity scale of every card")
    parser.add_argument("-j", "--jobs", type=cli.positive_count)
    options = parser.parse_args(arguments)

    try:
        kit = load(options.kit)
        shift = whatif.Shift(options.dvt_n, options.dvt_p, options.vth_scale)
        card = None
        out = options.out
        if not shift.nominal:
            card = whatif.card(asap7.flavour(options.cell), options.corner, options.kind, shift, options.jobs)
            out = out or library_path(options.cell, options.corner, options.kind, shift.name())
            print(f"char: {options.cell} {options.kind} {options.corner} shifted {shift.name()},"
                  f" cards {card.path}", flush=True)
        characterise(options.cell, options.corner, options.kind, out, options.jobs, kit, card)
    except FAILURES as error:
        print(f"char: failed: {cli.describe(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("char", main))
