"""NumPy against Verilog-A agreement and Gummel symmetry"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from quvana import cli, paths, spice
from quvana.fit.sweeps import BIAS_MATCH, CURRENTS, DRAWN_LENGTH, DRIVE_RESISTANCE, TOLERANCES
from quvana.model import cards, parameters, vs

# Bounds of the agreement check
RELATIVE_BOUND = 1e-6
CURRENT_FLOOR = 1e-18
CHARGE_FLOOR = 1e-24
CHARGES = ("qg", "qd", "qs", "qb")

# Agreement grid, n-device frame
TEMPERATURES = (-40.0, 25.0, 125.0)
GATE_VOLTAGES = (-0.3, -0.1, 0.1, 0.3, 0.5, 0.7, 0.8)
DRAIN_VOLTAGES = (-0.8, -0.35, -0.05, 0.0, 0.05, 0.35, 0.8)
SOURCE_VOLTAGES = (0.0, 0.35)
NFIN = 2

# Gummel symmetry samples and bounds
# Samples 50 uV apart lie well inside the 5 mV smoothing of |V_dsi|, so the one-sided differences of a
# smooth current agree to about 1e-6 of the slope, while a kink shifts them by its full size.
GUMMEL_STEP = 5e-5
GUMMEL_SIDE_POINTS = 3
ODD_BOUND = 1e-6
SLOPE_BOUND = 1e-4
CURVATURE_BOUND = 1e-4

OSDI = paths.BUILD / "osdi" / "quvana_vs.osdi"
VERILOG = paths.ROOT / "va" / "quvana_vs.va"

# Solver tolerances of the sweep decks, and limits
# Each rung of ngspice's operating-point ladder gets a count: itl1 Newton iterations, then GMIN_STEPS
# and SOURCE_STEPS fixed steps of at most itl2 iterations each. A stalled point then fails with
# "The operating point could not be simulated successfully" instead of running on.
TOLERANCE_OPTIONS = ".options " + " ".join(f"{name}={value}" for name, value in TOLERANCES.items())
ITERATION_LIMITS = ".options itl1=100 itl2=100"
GMIN_STEPS = 10
SOURCE_STEPS = 10

# The optran command overrides the gminsteps and srcsteps options, so it carries both counts. Its step
# of 0 deselects the transient operating point, which otherwise follows a failed source stepping: it
# runs a fixed simulated time whose end need not be a DC solution, and ngspice reports it only as a note.
STEPPING = f"optran 1 {GMIN_STEPS} {SOURCE_STEPS} 0 1e-6 0"

# Terminal drives
# Each terminal is a current source across 1 uOhm rather than a voltage source, as in the sweep decks:
# at these tolerances a voltage source's branch current can fail to settle, and agreement-n--40C
# stalled that way with the fitted cards. A terminal then sits I*R from its set value, up to a few
# 1e-10 V on this grid, so the deck prints the node voltages reached and NumPy is evaluated at those.
TERMINALS = (("drain", "d"), ("gate", "g"), ("source", "s"), ("body", "b"))

DECK = jinja2.Template(
    """* {{ name }}
{{ tolerances }}
{{ limits }}
.temp {{ celsius }}
{{ card }}
{% for terminal, node in terminals %}
i{{ terminal }} 0 {{ node }} dc 0
r{{ terminal }} {{ node }} 0 {{ drive_resistance }}
{% endfor %}
N1 d g s b {{ model }} L={{ length }} nfin={{ nfin }}
.control
pre_osdi {{ osdi }}
{{ stepping }}
set numdgt=15
{% for drives in points %}
{% for terminal, current in drives %}
alter i{{ terminal }} dc={{ current }}
{% endfor %}
op
print {{ voltages }}
print {{ printed }}
{% endfor %}
.endc
.end
""",
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
)


class AgreementError(Exception):
    """A comparison that cannot be made: a missing, short or non-finite quantity."""


@dataclass(frozen=True)
class Worst:
    quantity: str
    index: int
    numpy_value: float
    device_value: float
    bound: float

    @property
    def ratio(self) -> float:
        return abs(self.numpy_value - self.device_value) / self.bound

    @property
    def passed(self) -> bool:
        return self.ratio <= 1.0


# Point-by-point comparison
def floor_of(quantity: str) -> float:
    if quantity in CURRENTS:
        return CURRENT_FLOOR
    if quantity in CHARGES:
        return CHARGE_FLOOR
    raise AgreementError(f"no agreement floor for quantity '{quantity}'")


def compare(numpy_values: dict, device_values: dict, quantities, where: str) -> list[Worst]:
    """The worst point of each quantity against 1e-6 of the larger value or the quantity's floor."""
    worst = []
    for quantity in quantities:
        # Check both sides' quantity
        for side, values in (("NumPy", numpy_values), ("device", device_values)):
            if quantity not in values:
                raise AgreementError(f"{where}: {side} values have no '{quantity}'")
        ours = np.asarray(numpy_values[quantity], dtype=float)
        theirs = np.asarray(device_values[quantity], dtype=float)
        if ours.shape != theirs.shape:
            raise AgreementError(f"{where}: '{quantity}' has {ours.size} NumPy and {theirs.size} device values")
        if ours.size == 0:
            raise AgreementError(f"{where}: '{quantity}' has no values")
        if not (np.all(np.isfinite(ours)) and np.all(np.isfinite(theirs))):
            raise AgreementError(f"{where}: '{quantity}' holds a value that is not finite")

        # Pick the worst point
        bound = np.maximum(RELATIVE_BOUND * np.maximum(np.abs(ours), np.abs(theirs)), floor_of(quantity))
        ratio = np.abs(ours - theirs) / bound
        index = int(np.argmax(ratio))
        worst.append(Worst(quantity, index, float(ours[index]), float(theirs[index]), float(bound[index])))
    return worst


# Grid and decks
def grid_points(device_type: int) -> np.ndarray:
    """Terminal voltages (vd, vg, vs, vb) of the agreement grid, mirrored for a p device."""
    points = [
        (vd, vg, vs, 0.0) for vs in SOURCE_VOLTAGES for vg in GATE_VOLTAGES for vd in DRAIN_VOLTAGES
    ]
    return device_type * np.array(points)


def agreement_deck(name: str, device_type: int, values: dict, celsius: float, points, osdi=OSDI) -> str:
    model = "nmos_agreement" if device_type == 1 else "pmos_agreement"
    drives = [
        [(terminal, float(voltage) / DRIVE_RESISTANCE) for (terminal, _), voltage in zip(TERMINALS, point)]
        for point in points
    ]
    return DECK.render(
        name=name,
        tolerances=TOLERANCE_OPTIONS,
        limits=ITERATION_LIMITS,
        celsius=celsius,
        card=cards.model_text(model, device_type, values, name),
        terminals=TERMINALS,
        drive_resistance=DRIVE_RESISTANCE,
        model=model,
        length=DRAWN_LENGTH,
        nfin=NFIN,
        osdi=Path(osdi).resolve(),
        stepping=STEPPING,
        points=drives,
        voltages=" ".join(f"v({node})" for _, node in TERMINALS),
        printed=" ".join(f"@n1[{quantity}]" for quantity in CURRENTS + CHARGES),
    )


def device_values(result: dict, where: str) -> dict:
    """Operating-point values of N1 under their plain names."""
    values = {}
    for quantity in CURRENTS + CHARGES:
        key = f"@n1[{quantity}]"
        if key not in result:
            raise AgreementError(f"{where}: ngspice printed no {key}")
        values[quantity] = result[key]
    return values


def reached_voltages(result: dict, points, where: str) -> np.ndarray:
    """Node voltages (vd, vg, vs, vb) that the device saw, each within BIAS_MATCH of its set value."""
    points = np.asarray(points, dtype=float)
    columns = []
    for _, node in TERMINALS:
        key = f"v({node})"
        if key not in result:
            raise AgreementError(f"{where}: ngspice printed no {key}")
        if len(result[key]) != len(points):
            raise AgreementError(f"{where}: {len(result[key])} values of {key} for {len(points)} points")
        columns.append(result[key])
    reached = np.array(columns, dtype=float).T

    # Check every drive held
    offset = np.abs(reached - points)
    index, column = np.unravel_index(int(np.argmax(offset)), offset.shape)
    if offset[index, column] > BIAS_MATCH:
        raise AgreementError(
            f"{where}: point {index} reached v({TERMINALS[column][1]}) = {reached[index, column]:.12g} V"
            f" for {points[index, column]:.12g} V"
        )
    return reached


def check_osdi(osdi) -> Path:
    osdi = Path(osdi)
    if not osdi.is_file():
        raise AgreementError(f"compiled module {osdi} not found; run make osdi")
    return osdi


def run_agreement(by_type: dict[int, dict], osdi=OSDI, temperatures=TEMPERATURES, jobs=None) -> dict[str, list[Worst]]:
    """Worst points of every quantity for each device type and temperature."""
    osdi = check_osdi(osdi)
    decks = {}
    cases = {}
    for device_type, values in by_type.items():
        for celsius in temperatures:
            name = f"agreement-{'n' if device_type == 1 else 'p'}-{celsius:g}C"
            points = grid_points(device_type)
            decks[name] = agreement_deck(name, device_type, values, celsius, points, osdi)
            cases[name] = (device_type, values, celsius, points)

    # Run the compiled module
    print(f"running {len(decks)} agreement decks")
    results = spice.run_all(decks, jobs=jobs)

    # Evaluate NumPy at seen voltages
    report = {}
    for name, (device_type, values, celsius, points) in cases.items():
        drain, gate, source, body = reached_voltages(results[name], points, name).T
        ours = vs.evaluate(values, drain, gate, source, body, celsius, NFIN, DRAWN_LENGTH, device_type)
        report[name] = compare(ours, device_values(results[name], name), CURRENTS + CHARGES, name)
    return report


# Gummel symmetry
@dataclass(frozen=True)
class Symmetry:
    oddness: float
    slope_jump: float
    curvature_jump: float

    @property
    def passed(self) -> bool:
        return self.oddness <= ODD_BOUND and self.slope_jump <= SLOPE_BOUND and self.curvature_jump <= CURVATURE_BOUND


def gummel_offsets(step=GUMMEL_STEP, side_points=GUMMEL_SIDE_POINTS) -> np.ndarray:
    return step * np.arange(-side_points, side_points + 1)


def gummel_symmetry(offsets, currents, where: str) -> Symmetry:
    """Oddness and the jumps of the first two derivatives at V_x = 0 from one-sided differences."""
    offsets = np.asarray(offsets, dtype=float)
    currents = np.asarray(currents, dtype=float)
    side = (offsets.size - 1) // 2
    step = offsets[side + 1] - offsets[side] if offsets.size > 1 else 0.0
    expected = step * np.arange(-side, side + 1)
    if side < 3 or offsets.size != currents.size or not np.allclose(offsets, expected, rtol=0, atol=1e-3 * step):
        raise AgreementError(f"{where}: Gummel samples need at least 3 even steps each side of V_x = 0")
    if not np.all(np.isfinite(currents)):
        raise AgreementError(f"{where}: a Gummel current is not finite")

    # Compare the two sides
    right = currents[side : side + 4]
    left = currents[side::-1][:4]
    scale = np.max(np.abs(currents))
    oddness = np.max(np.abs(currents + currents[::-1])) / scale if scale > 0 else 0.0

    # Estimate one-sided derivatives at zero
    def slope(samples):
        return (-11 * samples[0] + 18 * samples[1] - 9 * samples[2] + 2 * samples[3]) / (6 * step)

    def curvature(samples):
        return (2 * samples[0] - 5 * samples[1] + 4 * samples[2] - samples[3]) / step**2

    slope_right, slope_left = slope(right), -slope(left)
    mean_slope = 0.5 * abs(slope_right + slope_left)
    if mean_slope == 0.0:
        raise AgreementError(f"{where}: the current has no slope at V_x = 0")
    slope_jump = abs(slope_right - slope_left) / mean_slope
    curvature_jump = abs(curvature(right) - curvature(left)) * step / mean_slope
    return Symmetry(float(oddness), float(slope_jump), float(curvature_jump))


GUMMEL_DECK = jinja2.Template(
    """* {{ name }}
{{ tolerances }}
{{ limits }}
.temp {{ celsius }}
{{ card }}
vd d 0 0
vg g 0 {{ gate }}
vs s 0 0
N1 d g s 0 {{ model }} L={{ length }} nfin=1
.control
pre_osdi {{ osdi }}
{{ stepping }}
set numdgt=15
{% for offset in offsets %}
alter vd dc={{ offset }}
alter vs dc={{ -offset }}
op
print i(vd)
{% endfor %}
.endc
.end
""",
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
)


def gummel_currents_numpy(values, gate, celsius=25.0, device_type=1, offsets=None) -> np.ndarray:
    offsets = gummel_offsets() if offsets is None else np.asarray(offsets)
    result = vs.evaluate(values, offsets, gate, -offsets, 0.0, celsius, 1, DRAWN_LENGTH, device_type)
    return result["id"]


def gummel_deck(name: str, device_type: int, values: dict, gate: float, celsius: float, offsets, osdi=OSDI) -> str:
    model = "nmos_gummel" if device_type == 1 else "pmos_gummel"
    return GUMMEL_DECK.render(
        name=name,
        tolerances=TOLERANCE_OPTIONS,
        limits=ITERATION_LIMITS,
        celsius=celsius,
        card=cards.model_text(model, device_type, values, name),
        gate=gate,
        model=model,
        length=DRAWN_LENGTH,
        osdi=Path(check_osdi(osdi)).resolve(),
        stepping=STEPPING,
        offsets=[float(offset) for offset in offsets],
    )


def gummel_currents_device(values, gate, celsius=25.0, device_type=1, offsets=None, osdi=OSDI) -> np.ndarray:
    offsets = gummel_offsets() if offsets is None else np.asarray(offsets)
    name = f"gummel-{'n' if device_type == 1 else 'p'}-{gate:g}V-{celsius:g}C"
    deck = gummel_deck(name, device_type, values, gate, celsius, offsets, osdi)
    result = spice.run(deck, name, expect=["i(vd)"])

    # ngspice gives the current into the source's positive node
    currents = -np.array(result["i(vd)"])
    if currents.size != len(offsets):
        raise AgreementError(f"{name}: {currents.size} currents for {len(offsets)} offsets")
    return currents


# Verilog-A declarations
DECLARATION = re.compile(
    r"(?:\(\*(?P<attributes>(?:[^*]|\*(?!\)))*)\*\)\s*)?"
    r"parameter\s+(?P<kind>real|integer)\s+(?P<name>\w+)\s*=\s*(?P<default>[^;\s]+)\s+"
    r"from\s+(?P<open>[\[(])(?P<lower>[^:]+):(?P<upper>[^\])]+)(?P<close>[\])])\s*(?:exclude\s+[^;]+)?;"
)
ATTRIBUTE = re.compile(r'(\w+)\s*=\s*"([^"]*)"')
MODULE_PARAMETERS = ("type", "L", "nfin")
INCLUDE = re.compile(r'^[ \t]*`include[ \t]+"(?P<name>[^"]+)"[ \t]*$', re.MULTILINE)
COMPILER_HEADERS = ("disciplines.vams", "constants.vams")


def compiled_text(path=VERILOG) -> str:
    """The module source with each of its own includes written in, as OpenVAF reads them beside it."""
    path = Path(path)

    def included(match):
        name = match.group("name")
        if name in COMPILER_HEADERS:
            return match.group(0)
        header = path.parent / name
        if not header.is_file():
            raise AgreementError(f"{paths.shown(path)}: included file {name} not found beside it")
        return header.read_text()

    return INCLUDE.sub(included, path.read_text())


def declaration_mismatches(text: str, source: str) -> list[str]:
    """Differences between the Verilog-A parameter declarations and the table, one line each."""
    declared = {}
    for match in DECLARATION.finditer(text):
        declared[match.group("name")] = match
    statements = len(re.findall(r"^\s*parameter\b", text, re.MULTILINE))
    if statements != len(declared):
        raise AgreementError(f"{source}: {statements} parameter statements but {len(declared)} readable ones")

    # Compare names
    mismatches = []
    table_names = [entry.name for entry in parameters.PARAMETERS]
    for name in table_names:
        if name not in declared:
            mismatches.append(f"{source}: table parameter {name} is not declared")
    for name in declared:
        if name not in table_names and name not in MODULE_PARAMETERS:
            mismatches.append(f"{source}: declared parameter {name} is not in the table")

    # Compare declarations with entries
    for entry in parameters.PARAMETERS:
        match = declared.get(entry.name)
        if match is None:
            continue
        attributes = dict(ATTRIBUTE.findall(match.group("attributes") or ""))
        found = {
            "kind": match.group("kind"),
            "default": float(match.group("default")),
            "range": (match.group("open"), float(match.group("lower")), float(match.group("upper")), match.group("close")),
            "units": attributes.get("units"),
            "desc": attributes.get("desc"),
        }
        wanted = {
            "kind": "real",
            "default": entry.default,
            "range": ("[", entry.lower, entry.upper, "]"),
            "units": entry.unit,
            "desc": entry.description,
        }
        for field, value in wanted.items():
            if found[field] != value:
                mismatches.append(f"{source}: {entry.name} {field} is {found[field]!r}, the table has {value!r}")
    return mismatches


# Report
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Compare the NumPy VS model with the compiled Verilog-A module")
    parser.add_argument("--nmos", help="fitted n card (JSON); table defaults without it")
    parser.add_argument("--pmos", help="fitted p card (JSON); table defaults without it")
    parser.add_argument("--osdi", default=str(OSDI))
    arguments = parser.parse_args(argv)

    # Read the cards
    by_type = {}
    for device_type, path in ((1, arguments.nmos), (-1, arguments.pmos)):
        label = "n" if device_type == 1 else "p"
        print(f"{label} card: {path or 'table defaults'}")
        by_type[device_type] = cards.read_fitted(path) if path else parameters.defaults()

    try:
        report = run_agreement(by_type, arguments.osdi)
    except (AgreementError, spice.SpiceError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    # Print each quantity's worst point
    failed = 0
    for name, rows in report.items():
        for row in rows:
            failed += not row.passed
            verdict = "pass" if row.passed else "FAIL"
            print(
                f"{name} {row.quantity}: worst point {row.index} NumPy {row.numpy_value:.9e}"
                f" device {row.device_value:.9e} at {row.ratio:.3g} of the bound, {verdict}"
            )
    print(f"agreement: {failed} quantities past the bound")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(cli.run("agreement", main, (cards.CardError,)))
