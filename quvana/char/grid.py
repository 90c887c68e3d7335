"""Table interpolation and index grid refinement."""

import argparse
import itertools
import json
import math
import sys
import time
from pathlib import Path

from quvana import cli, files, kit
from quvana.char import function, measure
from quvana.char.function import FunctionError
from quvana.char.measure import MeasureError
from quvana.char.waveform import WaveformError
from quvana.kit import KitError, asap7
from quvana.liberty.cell import DELAY_TABLES, Table
from quvana.liberty.header import LibertyError
from quvana.paths import MODELS
from quvana.spice import SpiceError

GENERATOR = "make grids (quvana.char.grid)"
GRIDS = MODELS / "asap7" / "grids"
DEFAULT_ROUNDS = 4

# Leave room in signoff's 5% or 2 ps for the model's own error
TOLERANCE_PCT = 1.0
TOLERANCE_PS = 0.4

# Round midpoints to a millionth of a ps or fF so the files hold short numbers.
INDEX_DIGITS = 6


class GridError(ValueError):
    pass


class RefinementError(RuntimeError):
    pass


# Table lookup

def check_axis(axis, label):
    if len(axis) == 0:
        raise GridError(f"{label} is empty")
    for value in axis:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise GridError(f"{label} holds {value!r}, not a finite number")
    for lower, upper in zip(axis, axis[1:]):
        if not upper > lower:
            raise GridError(f"{label} is not increasing at {lower}, {upper}")


def check_table(table: Table, name: str = "table"):
    check_axis(table.index_1, f"{name} index_1")
    check_axis(table.index_2, f"{name} index_2")
    if len(table.values) != len(table.index_1):
        raise GridError(f"{name} has {len(table.values)} rows of values for {len(table.index_1)} index_1 points")
    for row_number, row in enumerate(table.values):
        if len(row) != len(table.index_2):
            raise GridError(f"{name} row {row_number} has {len(row)} values for {len(table.index_2)} index_2 points")
        for value in row:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise GridError(f"{name} row {row_number} holds {value!r}, not a finite number")


def axis_interval(axis, value):
    """Lower index and fraction of the interval OpenSTA picks for a value."""
    size = len(axis)
    if size == 1:
        return 0, 0, 0.0

    # Pick the interval as OpenSTA's findValueIndex does
    if value <= axis[0]:
        lower = 0
    elif value >= axis[-1]:
        lower = size - 2
    else:
        lower = max(index for index in range(size) if value >= axis[index])

    fraction = (value - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, lower + 1, fraction


def interpolate(table: Table, x1: float, x2: float, name: str = "table") -> float:
    """Bilinear lookup of an NLDM table, extrapolating linearly off the grid."""
    check_table(table, name)
    row, next_row, fraction_1 = axis_interval(table.index_1, x1)
    column, next_column, fraction_2 = axis_interval(table.index_2, x2)
    values = table.values

    # Sum the corners in OpenSTA's order
    return ((1 - fraction_1) * (1 - fraction_2) * values[row][column]
            + fraction_1 * (1 - fraction_2) * values[next_row][column]
            + fraction_1 * fraction_2 * values[next_row][next_column]
            + (1 - fraction_1) * fraction_2 * values[row][next_column])


# Refinement

def timing_keys(figures):
    """Figure keys that name a timing table, either bare or as the last part of a tuple."""
    keys = []
    for key in figures:
        table = key[-1] if isinstance(key, tuple) else key
        if table in DELAY_TABLES:
            keys.append(key)
    return keys


def midpoint(lower, upper):
    return round((lower + upper) / 2, INDEX_DIGITS)


def check_entries(index_1, index_2):
    """Midpoint entries along each axis, keyed by the axis and the interval they judge."""
    checks = {}
    for lower, upper in zip(index_1, index_1[1:]):
        checks[(1, lower, upper)] = [(midpoint(lower, upper), x2) for x2 in index_2]
    for lower, upper in zip(index_2, index_2[1:]):
        checks[(2, lower, upper)] = [(x1, midpoint(lower, upper)) for x1 in index_1]
    return checks


def grid_tables(figures, index_1, index_2):
    """One Table a timing figure from the measured grid points."""
    first = figures[(index_1[0], index_2[0])]
    tables = {}
    for key in timing_keys(first):
        values = [[figures[(x1, x2)][key] for x2 in index_2] for x1 in index_1]
        tables[key] = Table(list(index_1), list(index_2), values)
    if not tables:
        raise RefinementError(f"entry {(index_1[0], index_2[0])} holds no timing table, only {sorted(map(str, first))}")
    return tables


def judge(figures, index_1, index_2, tolerance_pct, tolerance_ps):
    """Each midpoint check with the grid's interpolation, the direct result and the limit."""
    tables = grid_tables(figures, index_1, index_2)
    checks = []
    for (axis, lower, upper), entries in check_entries(index_1, index_2).items():
        for entry in entries:
            for key, table in tables.items():
                direct = figures[entry][key]
                interpolated = interpolate(table, *entry, name=str(key))
                checks.append({"axis": axis, "interval": (lower, upper), "entry": entry, "table": key,
                               "direct": direct, "interpolated": interpolated,
                               "error": abs(interpolated - direct),
                               "limit": max(tolerance_pct / 100 * abs(direct), tolerance_ps)})
    return checks


def misses(figures, index_1, index_2, tolerance_pct, tolerance_ps):
    """Midpoint checks where the interpolation is off the direct result by more than the limit."""
    return [check for check in judge(figures, index_1, index_2, tolerance_pct, tolerance_ps)
            if check["error"] > check["limit"]]


def worst_check(checks):
    """The check nearest its limit, or furthest past it."""
    if not checks:
        raise RefinementError("no midpoint checks to rank")
    return max(checks, key=lambda check: check["error"] / check["limit"])


def measure_missing(measure, figures, entries):
    """Measure the entries not yet measured and check that each came back with every figure."""
    missing = sorted(set(entries) - set(figures))
    if not missing:
        return 0
    measured = measure(missing)
    for entry in missing:
        if entry not in measured:
            raise RefinementError(f"measure returned no figures for entry {entry}")
        figures[entry] = measured[entry]
    expected = set(timing_keys(figures[missing[0]]))
    for entry in missing:
        if set(timing_keys(figures[entry])) != expected:
            raise RefinementError(f"entry {entry} holds timing figures {sorted(map(str, timing_keys(figures[entry])))}, "
                                  f"not {sorted(map(str, expected))}")
    return len(missing)


def refine(measure, index_1, index_2, tolerance_pct=TOLERANCE_PCT, tolerance_ps=TOLERANCE_PS, rounds=DEFAULT_ROUNDS):
    """Add interval midpoints until linear interpolation meets the limit everywhere.

    Returns the refined indices and the figures of every entry measured,
    the grid points and the midpoint checks of the last round among them.
    """
    index_1 = sorted(index_1)
    index_2 = sorted(index_2)
    check_axis(index_1, "index_1")
    check_axis(index_2, "index_2")
    figures = {}

    for round_number in range(1, rounds + 1):
        # Measure the grid and its midpoints
        checks = check_entries(index_1, index_2)
        entries = list(itertools.product(index_1, index_2))
        entries += [entry for check in checks.values() for entry in check]
        count = measure_missing(measure, figures, entries)

        # Judge every interval on every timing table
        found = misses(figures, index_1, index_2, tolerance_pct, tolerance_ps)
        split_1 = sorted({miss["interval"] for miss in found if miss["axis"] == 1})
        split_2 = sorted({miss["interval"] for miss in found if miss["axis"] == 2})
        print(f"round {round_number}: {len(index_1)} x {len(index_2)} grid, {count} entries measured, "
              f"{len(found)} misses, {len(split_1)} index_1 and {len(split_2)} index_2 intervals split", flush=True)
        if not found:
            return index_1, index_2, figures

        # Add the midpoints of the intervals that missed
        index_1 = sorted(index_1 + [midpoint(*interval) for interval in split_1])
        index_2 = sorted(index_2 + [midpoint(*interval) for interval in split_2])

    raise RefinementError(f"grid not settled after {rounds} rounds: the last round split "
                          f"{len(split_1)} index_1 and {len(split_2)} index_2 intervals")


# Grid files

def grid_path(cell, corner, root=None):
    return Path(root or GRIDS) / corner / f"{cell}.json"


def save_grid(cell, corner, index_1, index_2, meta, root=None):
    check_axis(index_1, f"{cell} {corner} index_1")
    check_axis(index_2, f"{cell} {corner} index_2")
    path = grid_path(cell, corner, root)
    data = {"generator": GENERATOR, "cell": cell, "corner": corner,
            "index_1": list(index_1), "index_2": list(index_2), "meta": meta}
    return files.write_text(path, grid_text(data))


def grid_text(data):
    """JSON with one top-level key a line, the generator first, and meta one key a line."""
    lines = []
    for key, value in data.items():
        if isinstance(value, dict) and value:
            inner = ",\n".join(f"  {json.dumps(name)}: {json.dumps(item)}" for name, item in value.items())
            lines.append(f"{json.dumps(key)}: {{\n{inner}}}")
        else:
            lines.append(f"{json.dumps(key)}: {json.dumps(value)}")
    return "{" + ",\n ".join(lines) + "}\n"


def load_grid(cell, corner, root=None):
    """Refined index_1, index_2 and meta of one cell at one corner."""
    path = grid_path(cell, corner, root)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise GridError(f"{path}: no grid file; run make grids") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GridError(f"{path}: not JSON: {error}") from None

    # Check the keys and what they hold
    if not isinstance(data, dict):
        raise GridError(f"{path}: holds a {type(data).__name__}, not an object")
    for key in ("generator", "cell", "corner", "index_1", "index_2", "meta"):
        if key not in data:
            raise GridError(f"{path}: no {key!r} key")
    if data["generator"] != GENERATOR:
        raise GridError(f"{path}: generator {data['generator']!r}, not {GENERATOR!r}")
    if (data["cell"], data["corner"]) != (cell, corner):
        raise GridError(f"{path}: holds {data['cell']} at {data['corner']}, not {cell} at {corner}")
    for key in ("index_1", "index_2"):
        if not isinstance(data[key], list):
            raise GridError(f"{path}: {key} is not a list")
        try:
            check_axis(data[key], key)
        except GridError as error:
            raise GridError(f"{path}: {error}") from None
    if not isinstance(data["meta"], dict):
        raise GridError(f"{path}: meta is not an object")
    return data["index_1"], data["index_2"], data["meta"]


# Cell refinement

def kit_index(cell, corner):
    """The one index_1 and index_2 that the kit's timing tables of the cell use."""
    kit = asap7.kit_cell(cell, corner)
    found = {(tuple(table.index_1), tuple(table.index_2))
             for pin in kit.pins for arc in pin.timing for table in arc.tables.values()}
    if len(found) != 1:
        raise GridError(f"{kit.source}: {cell} has {len(found)} timing-table indices, not one: {sorted(found)}")
    index_1, index_2 = found.pop()
    return list(index_1), list(index_2)


def cell_arcs(bench):
    """Every input, output and side state in which the input toggles the output."""
    table = measure.truth_table(bench)
    arcs = []
    for output in table["outputs"]:
        for pin in table["inputs"]:
            for side, _ in function.arc_senses(table["inputs"], table["rows"], output, pin):
                arcs.append((pin, output, side))
    return arcs


def arc_label(related_pin, output_pin, side):
    label = f"{related_pin}->{output_pin}"
    return f"{label} when {function.when_text(sorted(side.items()))}" if side else label


def cell_measure(bench, arcs, jobs=None):
    """A measure callable over every arc of the cell, keying figures by arc and table."""
    def measure_cell(entries):
        figures = {entry: {} for entry in entries}
        for related_pin, output_pin, side in arcs:
            label = arc_label(related_pin, output_pin, side)
            measured = measure.measure_entries(bench, related_pin, output_pin, side, entries, jobs=jobs)
            for entry in entries:
                key = (float(entry[0]), float(entry[1]))
                if key not in measured:
                    raise RefinementError(f"{bench.label()} {label}: no figures for entry {entry}")
                for name, value in measured[key].items():
                    figures[entry][(label, name)] = value
        measure_cell.transients += len(entries) * len(arcs)
        return figures

    measure_cell.transients = 0
    return measure_cell


def refine_cell(cell, corner, kind, rounds=DEFAULT_ROUNDS, jobs=None, root=None):
    # Read the kit's index and the cell's arcs
    kit_1, kit_2 = kit_index(cell, corner)
    bench = measure.Bench(cell, corner, kind)
    arcs = cell_arcs(bench)
    labels = [arc_label(*arc) for arc in arcs]
    print(f"grid: {cell} at {corner} with {kind} cards, kit index {len(kit_1)} x {len(kit_2)}, "
          f"arcs {', '.join(labels)}", flush=True)

    # Refine on every arc at once
    measure_cell = cell_measure(bench, arcs, jobs)
    started = time.monotonic()
    index_1, index_2, figures = refine(measure_cell, kit_1, kit_2, rounds=rounds)
    elapsed = time.monotonic() - started

    # Record the margins of the final grid
    worst = worst_check(judge(figures, index_1, index_2, TOLERANCE_PCT, TOLERANCE_PS))
    meta = {
        "kind": kind,
        "tolerance_pct": TOLERANCE_PCT,
        "tolerance_ps": TOLERANCE_PS,
        "rounds": rounds,
        "arcs": labels,
        "kit_index_1": kit_1,
        "kit_index_2": kit_2,
        "added_index_1": sorted(set(index_1) - set(kit_1)),
        "added_index_2": sorted(set(index_2) - set(kit_2)),
        "entries": len(index_1) * len(index_2),
        "transients": measure_cell.transients,
        "worst_check": {"arc": worst["table"][0], "table": worst["table"][1], "entry": list(worst["entry"]),
                        "direct_ps": round(worst["direct"], 4), "interpolated_ps": round(worst["interpolated"], 4),
                        "limit_ps": round(worst["limit"], 4)},
    }
    path = save_grid(cell, corner, index_1, index_2, meta, root)
    print(f"grid: {cell} at {corner}: {len(index_1)} x {len(index_2)} = {meta['entries']} entries a table, "
          f"{len(meta['added_index_1'])} slews and {len(meta['added_index_2'])} loads added, "
          f"{meta['transients']} transients in {elapsed:.0f} s; worst check {worst['error']:.3f} ps "
          f"against {worst['limit']:.3f} ps", flush=True)
    print(f"grid: wrote {path}", flush=True)
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m quvana.char.grid")
    parser.add_argument("cell")
    parser.add_argument("--kit", default="asap7")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--kind", default="vs", choices=("vs", "bsimcmg"))
    parser.add_argument("--rounds", type=int, default=DEFAULT_ROUNDS)
    parser.add_argument("--jobs", type=cli.positive_count)
    parser.add_argument("--root", type=Path, help=f"folder of corner folders, {GRIDS} unless given")
    options = parser.parse_args(arguments)

    try:
        kit.load(options.kit)
        refine_cell(options.cell, options.corner, options.kind, options.rounds, options.jobs, options.root)
    except (GridError, RefinementError, KitError, LibertyError, SpiceError, MeasureError, FunctionError,
            WaveformError) as error:
        print(f"grid: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("grid", main))
