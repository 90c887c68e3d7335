"""Cell characterisation to Liberty."""

import itertools
import time
from pathlib import Path

from quvana import paths
from quvana.char import function, grid, measure
from quvana.kit import asap7
from quvana.liberty.cell import Cell, InternalPower, Pin, Table, TimingArc
from quvana.liberty.writer import write_cell


def library_path(cell, corner, kind="vs", shift=None):
    """build/lib/CORNER/CELL.lib for the VS cards, build/lib/KIND/CORNER/CELL.lib for another kind.

    A shifted card writes under build/lib/whatif/SHIFT instead, never over the nominal library.
    """
    folder = paths.BUILD / "lib"
    if shift is not None:
        folder = folder / "whatif" / shift
    if kind != "vs":
        folder = folder / kind
    return folder / corner / f"{cell}.lib"


def cell_index(cell, corner):
    """Refined index_1 (slews, ps) and index_2 (loads, fF), else the kit's with a notice."""
    if grid.grid_path(cell, corner).exists():
        index_1, index_2, _ = grid.load_grid(cell, corner)
        print(f"{cell} at {corner}: refined grid {len(index_1)} x {len(index_2)} from {grid.grid_path(cell, corner)}",
              flush=True)
        return index_1, index_2
    index_1, index_2 = grid.kit_index(cell, corner)
    print(f"{cell} at {corner}: notice: no refined grid at {grid.grid_path(cell, corner)}, "
          f"using the kit's {len(index_1)} x {len(index_2)} index", flush=True)
    return index_1, index_2


def table(figures, name, index_1, index_2):
    return Table(list(index_1), list(index_2), [[figures[(slew, load)][name] for load in index_2] for slew in index_1])


def side_order(inputs, side):
    return [(name, side[name]) for name in inputs if name in side]


def slowness(figures):
    return sum(entry["cell_rise"] + entry["cell_fall"] for entry in figures.values()) / len(figures)


def pin_groups(inputs, pin, measured, index_1, index_2):
    """Timing arcs and internal power of one input to one output from its side states.

    One side state gives one plain arc. Several give an arc with a when condition
    each, and a unate pair also gets a plain arc that carries its slowest state; a
    non-unate pair is split into positive and negative arcs by those conditions.
    """
    arcs = []
    powers = []
    conditional = len(measured) > 1
    for side, sense, figures in measured:
        assignment = side_order(inputs, side)
        when = function.when_text(assignment) if conditional else None
        sdf_cond = function.sdf_text(assignment) if conditional else None
        arcs.append(TimingArc(
            related_pin=pin,
            timing_sense=sense,
            cell_rise=table(figures, "cell_rise", index_1, index_2),
            cell_fall=table(figures, "cell_fall", index_1, index_2),
            rise_transition=table(figures, "rise_transition", index_1, index_2),
            fall_transition=table(figures, "fall_transition", index_1, index_2),
            when=when,
            sdf_cond=sdf_cond,
        ))
        powers.append(InternalPower(
            related_pin=pin,
            rise_power=table(figures, "rise_power", index_1, index_2),
            fall_power=table(figures, "fall_power", index_1, index_2),
            when=when,
        ))

    # Add the plain arc of a unate pair
    sense = function.pin_sense([(side, sense) for side, sense, _ in measured])
    if conditional and sense != "non_unate":
        slowest = max(range(len(measured)), key=lambda index: slowness(measured[index][2]))
        default = arcs[slowest]
        arcs.append(TimingArc(pin, sense, default.cell_rise, default.cell_fall, default.rise_transition,
                              default.fall_transition))
    return arcs, powers


def characterise(cell, corner, kind="vs", out=None, jobs=None, kit=asap7, card=None):
    """Measure one cell at one corner and write its Liberty cell group; returns the path.

    card replaces the kit's card of the cell's flavour, as a shifted what-if card does.
    """
    started = time.monotonic()
    path = Path(out) if out else library_path(cell, corner, kind)

    # Remove an earlier library first, so that a failed run leaves no file that make could take as current
    path.unlink(missing_ok=True)

    # Read the cell's function
    bench = measure.Bench(cell, corner, kind, card=card)
    truth = measure.truth_table(bench)
    inputs, outputs = truth["inputs"], truth["outputs"]
    functions = ", ".join(f"{output} = {truth['functions'][output]}" for output in outputs)
    print(f"{bench.label()}: inputs {', '.join(inputs)}; {functions}", flush=True)

    # Pick the index
    index_1, index_2 = cell_index(cell, bench.corner.name)
    entries = list(itertools.product(index_1, index_2))

    # Measure every arc of every output
    pins = []
    transients = 0
    for output in outputs:
        arcs = []
        powers = []
        for pin in inputs:
            senses = function.arc_senses(inputs, truth["rows"], output, pin)
            measured = []
            for side, sense in senses:
                figures = measure.measure_entries(bench, pin, output, side, entries, jobs=jobs)
                measured.append((side, sense, figures))
                transients += len(entries)
                print(f"{bench.label()}: {transients} entries done, {time.monotonic() - started:.1f} s", flush=True)
            if measured:
                pin_arcs, pin_powers = pin_groups(inputs, pin, measured, index_1, index_2)
                arcs += pin_arcs
                powers += pin_powers
        pins.append(Pin(output, "output", function=truth["functions"][output], max_capacitance=max(index_2),
                        timing=arcs, internal_power=powers))

    # Measure input capacitances
    for pin in inputs:
        rise, fall = measure.pin_capacitance(bench, pin)
        print(f"{bench.label()}: {pin} capacitance {rise:.4f} fF rising, {fall:.4f} fF falling", flush=True)
        pins.append(Pin(pin, "input", capacitance=max(rise, fall), rise_capacitance=rise, fall_capacitance=fall,
                        max_transition=max(index_1)))

    # Measure leakage
    states = measure.leakage(bench)
    for state in states:
        print(f"{bench.label()}: leakage {state.when} {state.value:.3f} pW", flush=True)

    # Write the cell
    result = Cell(cell, kit.cell_area(cell), pins, states, measure.mean_leakage(states))
    write_cell(result, path, bench.card, bench.header)
    print(f"{bench.label()}: wrote {path} after {transients} entries in {time.monotonic() - started:.1f} s", flush=True)
    return path
