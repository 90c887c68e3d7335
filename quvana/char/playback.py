"""Cell playback against BSIM-CMG"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from quvana import cli, kit, paths
from quvana.char import function, grid, measure, whatif
from quvana.char.function import FunctionError
from quvana.char.waveform import WaveformError
from quvana.kit import KitError, asap7
from quvana.kit.asap7 import REFERENCE_KIND
from quvana.liberty import merge
from quvana.liberty.cell import DELAY_TABLES
from quvana.liberty.header import LibertyError
from quvana.spice import SpiceError

ROWS = paths.SIGNOFF / "playback.toml"

# Cell-level bound against direct transistor-level runs
LIMIT_SHARE = 0.05
LIMIT_PS = 2.0

ROW_KEYS = {"cell", "corner", "arc", "table", "slews"}

FAILURES = (KitError, LibertyError, SpiceError, measure.MeasureError, FunctionError, WaveformError, grid.GridError,
            whatif.WhatIfError)


class PlaybackError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    """A delay table of one arc of a written cell, played back on some of its slew rows."""

    cell: str
    corner: str
    related_pin: str
    output_pin: str
    table: str
    slews: tuple[float, ...]

    def label(self) -> str:
        return f"{self.cell} {self.corner} {self.related_pin}->{self.output_pin} {self.table}"


@dataclass(frozen=True)
class Point:
    slew: float
    load: float
    written: float
    reference: float

    @property
    def error(self) -> float:
        return self.written - self.reference

    @property
    def bound(self) -> float:
        return max(LIMIT_SHARE * abs(self.reference), LIMIT_PS)

    @property
    def share(self) -> float:
        return abs(self.error) / self.bound

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.bound

    def line(self) -> str:
        verdict = "pass" if self.passed else "MISS"
        return (f"{self.slew:g} ps, {self.load:g} fF: Liberty {self.written:.3f} ps, BSIM-CMG {self.reference:.3f} ps,"
                f" error {self.error:+.3f} ps of {self.bound:.3f} ps: {verdict}")


# Rows

def number_list(value, where) -> tuple[float, ...]:
    if not isinstance(value, list) or not value:
        raise PlaybackError(f"{where} is not a list of numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item) or item <= 0:
            raise PlaybackError(f"{where} holds {item!r}, not a positive number")
    return tuple(float(item) for item in value)


def read_rows(path: Path) -> list[Row]:
    """The playback rows of a file; a missing file, a garbled row or no row fails naming the file."""
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise PlaybackError(f"{path}: no such playback file") from None
    except tomllib.TOMLDecodeError as error:
        raise PlaybackError(f"{path}: {error}") from None

    entries = data.get("row")
    if not isinstance(entries, list) or not entries:
        raise PlaybackError(f"{path}: no [[row]] tables")
    rows = []
    for number, entry in enumerate(entries, start=1):
        where = f"{path} row {number}"
        if set(entry) != ROW_KEYS:
            raise PlaybackError(f"{where} has keys {sorted(entry)}, not {sorted(ROW_KEYS)}")
        for key in ("cell", "corner", "table"):
            if not isinstance(entry[key], str) or not entry[key]:
                raise PlaybackError(f"{where}: {key} is not a name")
        if entry["table"] not in DELAY_TABLES:
            raise PlaybackError(f"{where}: table {entry['table']!r} is not a delay or transition table;"
                                f" those are {DELAY_TABLES}")
        arc = entry["arc"]
        if not (isinstance(arc, list) and len(arc) == 2 and all(isinstance(pin, str) and pin for pin in arc)):
            raise PlaybackError(f"{where}: arc is not a related pin and an output pin")
        slews = number_list(entry["slews"], f"{where} slews")
        if list(slews) != sorted(set(slews)):
            raise PlaybackError(f"{where}: slews {list(slews)} do not rise")
        rows.append(Row(entry["cell"], entry["corner"], arc[0], arc[1], entry["table"], slews))
    return rows


# Points

def midpoints(values):
    return [grid.midpoint(lower, upper) for lower, upper in zip(values, values[1:])]


def playback_entries(row: Row, index_1, index_2):
    """The row's slews and the midpoints between them, each at every load and every load midpoint.

    The slews must be neighbouring rows of the written table, so that each slew midpoint lies between grid rows.
    """
    positions = []
    for slew in row.slews:
        if slew not in index_1:
            raise PlaybackError(f"{row.label()}: slew {slew:g} ps is not a row of the written table {index_1}")
        positions.append(index_1.index(slew))
    if any(second != first + 1 for first, second in zip(positions, positions[1:])):
        raise PlaybackError(f"{row.label()}: slews {list(row.slews)} are not neighbouring rows of {index_1}")
    slews = sorted(list(row.slews) + midpoints(list(row.slews)))
    loads = sorted(list(index_2) + midpoints(list(index_2)))
    return [(slew, load) for slew in slews for load in loads]


# Comparison

def compare(row: Row, table, reference) -> list[Point]:
    """Each entry's interpolated Liberty value against its direct BSIM-CMG run."""
    points = []
    for slew, load in playback_entries(row, table.index_1, table.index_2):
        figures = reference.get((slew, load))
        if figures is None or row.table not in figures:
            raise PlaybackError(f"{row.label()}: no BSIM-CMG {row.table} at {slew:g} ps, {load:g} fF")
        direct = figures[row.table]
        if not math.isfinite(direct):
            raise PlaybackError(f"{row.label()}: BSIM-CMG {row.table} at {slew:g} ps, {load:g} fF is {direct}")
        written = grid.interpolate(table, slew, load, f"{row.label()} table")
        points.append(Point(slew, load, written, direct))
    return points


def worst(points: list[Point]) -> Point:
    """The point nearest its bound, or furthest past it."""
    if not points:
        raise PlaybackError("no playback points to rank")
    return max(points, key=lambda point: point.share)


def written_table(row: Row, kit_name: str):
    """The row's table in the merged library that make liberty writes."""
    path = merge.library_path(kit_name, asap7.flavour(row.cell), row.corner)
    tables = whatif.timing_tables(path, row.cell, (row.table,))
    key = (row.related_pin, row.output_pin, None)
    if key not in tables:
        raise PlaybackError(f"{path}: no plain timing group of {row.output_pin} from {row.related_pin} in {row.cell}")
    return path, tables[key][row.table]


def reference_figures(row: Row, entries, jobs=None) -> dict:
    """BSIM-CMG figures of the kit netlist at each entry, for the arc's one side state."""
    bench = measure.Bench(row.cell, row.corner, REFERENCE_KIND)
    truth = measure.truth_table(bench)
    if row.related_pin not in truth["inputs"] or row.output_pin not in truth["outputs"]:
        raise PlaybackError(f"{row.label()}: the cell's inputs are {truth['inputs']} and outputs {truth['outputs']}")
    senses = function.arc_senses(truth["inputs"], truth["rows"], row.output_pin, row.related_pin)
    if len(senses) != 1:
        raise PlaybackError(f"{row.label()}: the arc has {len(senses)} side states; a playback row takes an arc with one")
    side, _ = senses[0]
    return measure.measure_entries(bench, row.related_pin, row.output_pin, side, entries, jobs=jobs)


def play(row: Row, kit_name: str, jobs=None) -> list[Point]:
    path, table = written_table(row, kit_name)
    entries = playback_entries(row, table.index_1, table.index_2)
    print(f"playback {row.label()}: {path} against {REFERENCE_KIND} at {len(entries)} entries", flush=True)
    return compare(row, table, reference_figures(row, entries, jobs))


def report(row: Row, points: list[Point]) -> bool:
    for point in points:
        print(f"playback {row.label()} {point.line()}", flush=True)
    found = worst(points)
    misses = sum(1 for point in points if not point.passed)
    print(f"playback {row.label()}: {len(points) - misses} of {len(points)} within {LIMIT_SHARE:.0%} or {LIMIT_PS:g} ps,"
          f" worst {found.error:+.3f} ps at {found.slew:g} ps, {found.load:g} fF, {found.share:.2f} of its bound",
          flush=True)
    return misses == 0


def check_built(rows: list[Row], builds) -> None:
    """Every row names a cell that this run built at the row's corner, so that no row reads an older library."""
    for row in rows:
        if f"{row.corner}:{row.cell}" not in builds:
            shown = ", ".join(builds) or "none"
            raise PlaybackError(f"{row.label()}: {row.cell} is not built at {row.corner} in this run (built: {shown})")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m quvana.char.playback")
    parser.add_argument("--rows", type=Path, default=ROWS)
    parser.add_argument("--kit", default="asap7")
    parser.add_argument("--build", action="append", default=[], metavar="CORNER:CELL",
                        help="a cell built at a corner in this run, repeatable; every row must name one")
    parser.add_argument("-j", "--jobs", type=cli.positive_count)
    options = parser.parse_args(arguments)

    try:
        kit.load(options.kit)
        rows = read_rows(options.rows)
        check_built(rows, options.build)
    except (KitError, PlaybackError) as error:
        print(f"playback: failed: {error}", file=sys.stderr, flush=True)
        return 1

    passed = True
    for row in rows:
        try:
            points = play(row, options.kit, options.jobs)
        except (PlaybackError, *FAILURES) as error:
            print(f"playback: failed: {cli.describe(error)} ({row.label()})", file=sys.stderr, flush=True)
            return 1
        passed = report(row, points) and passed
    print("playback: PASS" if passed else "playback: FAIL", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(cli.run("playback", main))
