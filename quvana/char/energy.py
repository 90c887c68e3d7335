"""Full-cycle energy check."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from quvana import cli, kit, spice
from quvana.char import function, measure
from quvana.char.characterise import library_path
from quvana.char.function import FunctionError
from quvana.char.grid import GridError, interpolate
from quvana.char.measure import FEMTO, INITIAL_ALLOWANCE_PS, MeasureError
from quvana.char.waveform import PICOSECOND, WaveformError, driver_pwl
from quvana.kit import KitError
from quvana.kit.asap7 import REFERENCE_KIND
from quvana.liberty.cell import Table
from quvana.liberty.header import LibertyError, indices, parse_text, table_values
from quvana.spice import SpiceError

# The bound of the timing arcs. It catches C * VDD^2 taken off a falling edge and a factor
# of 2 in internal energy at the smallest slew and load.
ENERGY_LIMIT = 0.05

# Window doublings, of which INVx8 took two at 320 ps and 368.64 fF
RERUNS = 4

FAILURES = (KitError, LibertyError, SpiceError, MeasureError, FunctionError, WaveformError, GridError)


class EnergyError(ValueError):
    pass


@dataclass
class EnergyPoint:
    related_pin: str
    output_pin: str
    when: str | None
    slew: float
    load: float
    rise_power: float
    fall_power: float
    load_energy: float
    cycle: float

    @property
    def total(self):
        return self.rise_power + self.fall_power + self.load_energy

    @property
    def error(self):
        return abs(self.total - self.cycle) / self.cycle

    @property
    def passed(self):
        return self.error <= ENERGY_LIMIT

    def label(self):
        arc = f"{self.related_pin}->{self.output_pin}"
        if self.when:
            arc += f" when {self.when}"
        return f"{arc} slew {self.slew:g} ps load {self.load:g} fF"


# Full-cycle transient

def default_side_state(bench, related_pin, output_pin):
    """The one side state in which related_pin toggles output_pin, as a plain internal_power group has it."""
    truth = measure.truth_table(bench)
    if related_pin not in truth["inputs"]:
        raise MeasureError(f"{bench.label()}: {related_pin} is not an input; inputs are {truth['inputs']}")
    if output_pin not in truth["outputs"]:
        raise MeasureError(f"{bench.label()}: {output_pin} is not an output; outputs are {truth['outputs']}")
    senses = function.arc_senses(truth["inputs"], truth["rows"], output_pin, related_pin)
    if len(senses) != 1:
        raise MeasureError(
            f"{bench.label()}: {related_pin} toggles {output_pin} in {len(senses)} side states; name one"
        )
    return senses[0][0]


def cycle_deck(bench, related_pin, output_pin, side_state, slew_ps, load_ff, window_ps):
    """Deck of one full cycle, the input rising at the start and falling at the half."""
    pwl = driver_pwl(bench.header, slew_ps, "rise", bench.vdd, 0.0)
    pwl += driver_pwl(bench.header, slew_ps, "fall", bench.vdd, window_ps)
    halves = [dict(start=index * window_ps * PICOSECOND, end=(index + 1) * window_ps * PICOSECOND) for index in (0, 1)]
    step = measure.step_limit(slew_ps)
    side = [(pin, bit * bench.vdd) for pin, bit in side_state.items()]
    context = bench.context(related_pin=related_pin, output_pin=output_pin, slew_ps=slew_ps, load_ff=load_ff,
                            pwl=pwl, side=side, halves=halves, stop=(2 * window_ps + step) * PICOSECOND,
                            step=step * PICOSECOND)
    return spice.render("cycle.sp", **context)


def bench_cycle_energy(bench, related_pin, output_pin, slew_ps, load_ff, side_state=None):
    """Supply energy (fJ) of one output rise and fall with the leakage of each half taken off."""
    if not (math.isfinite(slew_ps) and slew_ps > 0 and math.isfinite(load_ff) and load_ff >= 0):
        raise MeasureError(f"{bench.label()}: entry ({slew_ps}, {load_ff}) needs a positive slew and a load of zero or more")
    if side_state is None:
        side_state = default_side_state(bench, related_pin, output_pin)
    side_state = dict(side_state)
    first_edge = measure.output_edge(bench, related_pin, output_pin, side_state)

    # Find leakage after each edge
    inputs = measure.truth_table(bench)["inputs"]
    powers = measure.state_leakage(bench)
    leakages = [powers[function.state_of(inputs, related_pin, bit, side_state)] for bit in (1, 0)]

    # Run until both halves settle
    window = measure.edge_duration(bench, slew_ps) + INITIAL_ALLOWANCE_PS
    label = f"{bench.label()} cycle {related_pin}->{output_pin} slew {slew_ps:g} load {load_ff:g}"
    for attempt in range(RERUNS + 1):
        name = f"{label} window {window:.6g}"
        deck = cycle_deck(bench, related_pin, output_pin, side_state, slew_ps, load_ff, window)
        values = spice.run(deck, name, expect=["charge1", "charge2", "begin1", "begin2", "final1", "final2"])

        # Check both edges
        unsettled = []
        for index, edge in ((1, first_edge), (2, "fall" if first_edge == "rise" else "rise")):
            if not measure.edge_settled(bench, values, index, edge, name):
                unsettled.append(f"{output_pin} at {values[f'final{index}'][0]:.4g} V in half {index}")
        if not unsettled:
            break
        window *= 2
    else:
        raise MeasureError(f"{name}: {', '.join(unsettled)} after {RERUNS} reruns")

    # Take leakage off the energy
    charge = values["charge1"][-1] + values["charge2"][-1]
    leakage = sum(leakages) * window * PICOSECOND
    energy = (bench.vdd * charge - leakage) / FEMTO
    print(f"{label}: {energy:.4f} fJ in a {window:.6g} ps half-window, leakage {leakage / FEMTO:.4f} fJ "
          f"taken off, {attempt} reruns", flush=True)
    return energy


def cycle_energy(cell, corner, related_pin, output_pin, slew_ps, load_ff, side_state=None):
    """Supply energy (fJ) of a full output cycle of a kit cell with BSIM-CMG, leakage taken off."""
    bench = measure.Bench(cell, corner, REFERENCE_KIND)
    return bench_cycle_energy(bench, related_pin, output_pin, slew_ps, load_ff, side_state)


# Written Liberty

def cell_group(liberty_path, cell):
    """The cell group of a per-cell file or of a merged library."""
    path = Path(liberty_path)
    if not path.is_file():
        raise EnergyError(f"{path}: no such Liberty file")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise EnergyError(f"{path}: unreadable: {error}") from None
    top = parse_text(text, path)
    groups = top.subgroups("cell")
    for library in top.subgroups("library"):
        groups += library.subgroups("cell")
    found = [group for group in groups if group.names == [cell]]
    if len(found) != 1:
        raise EnergyError(f"{path}: {len(found)} cell groups named {cell}, expected one")
    return found[0]


def power_table(group, kind, source, where):
    tables = group.subgroups(kind)
    if len(tables) != 1:
        raise EnergyError(f"{source}: {where} has {len(tables)} {kind} tables, expected one")
    table = tables[0]
    axes = indices(table, source)
    if len(axes) != 2:
        raise EnergyError(f"{source}:{table.line}: {kind} of {where} lacks index_1 or index_2")
    return Table(axes[0], axes[1], table_values(table, source))


def side_state_of(when, inputs, related_pin, source):
    """Side state of a when condition written by function.when_text, e.g. "(!B * C)"."""
    literals = [text.strip() for text in when.strip().strip("()").split("*")]
    state = {}
    for text in literals:
        match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", text)
        if match is None or match.group(2) not in inputs or match.group(2) == related_pin:
            raise EnergyError(f"{source}: when {when!r} of {related_pin} is not a product of side inputs {inputs}")
        state[match.group(2)] = 0 if match.group(1) else 1
    return state


def power_groups(cell, source):
    """(related_pin, output_pin, when, side state, rise_power, fall_power) of each internal_power group of the outputs."""
    found = []
    pins = cell.subgroups("pin")
    directions = {pin.names[0]: (pin.attribute("direction") or (None, None))[1] for pin in pins}
    inputs = sorted(name for name, direction in directions.items() if direction == "input")
    for pin in pins:
        if directions[pin.names[0]] != "output":
            continue
        for group in pin.subgroups("internal_power"):
            related = group.attribute("related_pin")
            if related is None:
                raise EnergyError(f"{source}:{group.line}: internal_power of pin {pin.names[0]} has no related_pin")
            when = group.attribute("when")
            where = f"internal_power of {pin.names[0]} from {related[1]}" + (f" when {when[1]}" if when else "")
            rise = power_table(group, "rise_power", source, where)
            fall = power_table(group, "fall_power", source, where)
            side = side_state_of(when[1], inputs, related[1], source) if when else None
            found.append((related[1], pin.names[0], when[1] if when else None, side, rise, fall))
    if not found:
        raise EnergyError(f"{source}: cell {cell.names[0]} has no internal_power group on an output pin")
    return found


def corner_points(table):
    """The smallest slew and load, where internal energy is the largest share, and the largest of both."""
    return [(min(table.index_1), min(table.index_2)), (max(table.index_1), max(table.index_2))]


# Check

def check_units(bench):
    """Fail unless the header's units are ps, fF and V, the units of the tables as read."""
    units = {"time_unit": PICOSECOND, "capacitive_load_unit": FEMTO, "voltage_unit": 1.0}
    for name, size in units.items():
        if not math.isclose(bench.header.scale(name), size):
            raise EnergyError(f"{bench.header.source}: {name} is {bench.header.scale(name):g}, expected {size:g}")


def check_energy(liberty_path, cell, corner, points=None):
    """rise_power + fall_power + C * VDD^2 of the written Liberty against a full cycle, at each point of each group.

    points are (slew_ps, load_ff) pairs; by default the smallest and the largest
    entry of each table.
    """
    source = Path(liberty_path)
    group = cell_group(source, cell)
    bench = measure.Bench(cell, corner, REFERENCE_KIND)
    check_units(bench)

    results = []
    for related_pin, output_pin, when, side, rise, fall in power_groups(group, source):
        for slew, load in points or corner_points(rise):
            rise_power = interpolate(rise, slew, load, f"{source} rise_power")
            fall_power = interpolate(fall, slew, load, f"{source} fall_power")
            load_energy = load * bench.vdd ** 2
            cycle = bench_cycle_energy(bench, related_pin, output_pin, slew, load, side)
            if not cycle > 0:
                raise EnergyError(f"{bench.label()}: full cycle at slew {slew:g} load {load:g} gives {cycle:.4g} fJ")
            results.append(EnergyPoint(related_pin, output_pin, when, slew, load, rise_power, fall_power,
                                       load_energy, cycle))
    return results


def report(results, what):
    """Print one line a point and a verdict; True when every point is within the bound."""
    for point in results:
        verdict = "pass" if point.passed else "MISS"
        print(f"{what} {point.label()}: rise {point.rise_power:.4f} + fall {point.fall_power:.4f} "
              f"+ CV2 {point.load_energy:.4f} = {point.total:.4f} fJ against cycle {point.cycle:.4f} fJ, "
              f"{point.error:.2%} of {ENERGY_LIMIT:.0%}: {verdict}", flush=True)
    misses = sum(1 for point in results if not point.passed)
    worst = max(point.error for point in results)
    print(f"{what}: {len(results) - misses} of {len(results)} within {ENERGY_LIMIT:.0%}, worst {worst:.2%}", flush=True)
    return misses == 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m quvana.char.energy")
    parser.add_argument("cell")
    parser.add_argument("--kit", default="asap7")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", help="Liberty file to judge, build/lib/CORNER/CELL.lib unless given")
    options = parser.parse_args(arguments)

    path = Path(options.lib) if options.lib else library_path(options.cell, options.corner)
    what = f"energy {options.cell} {options.corner}"
    print(f"{what}: {path} against {REFERENCE_KIND} full cycles", flush=True)
    try:
        kit.load(options.kit)
        passed = report(check_energy(path, options.cell, options.corner), what)
    except (EnergyError, *FAILURES) as error:
        print(f"{what}: cannot run: {error}", flush=True)
        passed = False
    print("energy: PASS" if passed else "energy: FAIL", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(cli.run("energy", main))
