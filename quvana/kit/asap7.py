"""ASAP7 kit facts"""

import functools
import gzip
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from quvana import paths
from quvana.kit import KitError, card_text
from quvana.liberty.cell import CONSTRAINT_TABLES, DELAY_TABLES
from quvana.liberty.header import LibertyError, Parser, indices, read_header

LIMITS = paths.SIGNOFF / "asap7.limits.toml"

FLAVOURS = {"R": "rvt", "L": "lvt", "SL": "slvt"}
THRESHOLD_TAGS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CELL_SUFFIX = "_ASAP7_75t_"

# Cell groups in search order
GROUPS = ("INVBUF", "SIMPLE", "AO", "OA", "SEQ")

TIMING_TABLES = DELAY_TABLES + CONSTRAINT_TABLES

# Card kinds
REFERENCE_KIND = "bsimcmg"
CARD_KINDS = ("vs", REFERENCE_KIND)

# Model files, one a process
PROCESSES = ("TT", "FF", "SS")
DEVICES = ("nmos", "pmos")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Card:
    path: Path
    osdi: Path
    nmos: str
    pmos: str
    kind: str


@dataclass(frozen=True)
class CellNetlist:
    name: str
    ports: list[str]
    text: str
    source: Path


@dataclass
class KitTable:
    kind: str
    template: str
    index_1: list[float]
    index_2: list[float]


@dataclass
class KitArc:
    related_pin: str
    timing_sense: str | None
    timing_type: str
    when: str | None
    sdf_cond: str | None
    tables: dict[str, KitTable]


@dataclass
class KitPin:
    name: str
    direction: str
    timing: list[KitArc] = field(default_factory=list)
    max_capacitance: float | None = None
    max_transition: float | None = None


@dataclass
class KitCell:
    name: str
    source: Path
    pins: list[KitPin]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KitError(f"{self.source}: cell {self.name} has no pin {name}")


# Kit locations

def environment_path(variable):
    value = os.environ.get(variable)
    if not value:
        raise KitError(f"environment variable {variable} is not set; it locates the ASAP7 kit")
    return Path(value)


def pdk_root():
    return environment_path("PDK_ROOT") / "asap7"


def platform_root():
    return environment_path("FLOW_HOME") / "platforms" / "asap7"


def require(path):
    path = Path(path)
    if not path.exists():
        raise KitError(f"missing file {path}")
    return path


# Corners and flavours

def corners(limits=LIMITS):
    limits = Path(limits)
    if not limits.exists():
        raise KitError(f"missing corner specification {limits}")
    try:
        with open(limits, "rb") as stream:
            specification = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{limits}: {error}") from None
    found = {}
    for entry in specification.get("corner", []):
        try:
            # The kit spells its processes in capitals (7nm_TT.pm, _TT_nldm_)
            corner = Corner(entry["name"], entry["process"].upper(), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise KitError(f"{limits}: corner {entry} is incomplete: {error}") from None
        found[corner.name] = corner
    if not found:
        raise KitError(f"{limits}: no [[corner]] entries")
    return found


def supply(process, limits=LIMITS):
    """VDD of the first corner of the limits file that runs a process."""
    for corner in corners(limits).values():
        if corner.process == process:
            return corner.vdd
    raise KitError(f"no corner of {limits.name} runs process {process}")


def corner_of(corner):
    if isinstance(corner, Corner):
        return corner
    known = corners()
    if corner not in known:
        raise KitError(f"unknown corner '{corner}'; known corners: {', '.join(known)}")
    return known[corner]


def flavour(cell):
    if CELL_SUFFIX not in cell:
        raise KitError(f"cell {cell} has no {CELL_SUFFIX} suffix")
    suffix = cell.rsplit(CELL_SUFFIX, 1)[1]
    if suffix not in FLAVOURS:
        raise KitError(f"cell {cell} has unknown flavour suffix _{suffix}; known: {', '.join(FLAVOURS)}")
    return suffix


def check_flavour(name):
    if name not in FLAVOURS:
        raise KitError(f"unknown flavour '{name}'; known flavours: {', '.join(FLAVOURS)}")
    return name


# Cards

def model_name(device, threshold):
    return f"{device}_{threshold}"


def model_names():
    """The logic cards of each model file, nmos and pmos of every threshold."""
    return tuple(model_name(device, threshold) for threshold in FLAVOURS.values() for device in DEVICES)


def kit_cards():
    """Every logic card of the kit as PROCESS/NAME."""
    return [f"{process}/{name}" for process in PROCESSES for name in model_names()]


def check_model(name):
    if name not in model_names():
        raise KitError(f"card {name!r} is not a logic card of the kit; the cards are {', '.join(model_names())}")
    return name


def card_file(process, kind="vs"):
    """Model file and OSDI module of the cards of one process."""
    if process not in PROCESSES:
        raise KitError(f"unknown process {process!r}; the kit has {', '.join(PROCESSES)}")
    if kind == "bsimcmg":
        models = pdk_root() / "models"
        return models / "ngspice" / f"7nm_{process}.pm", models / "osdi" / "bsimcmg.osdi"
    if kind == "vs":
        return paths.BUILD / "models" / "asap7" / f"7nm_{process}_vs.pm", paths.BUILD / "osdi" / "quvana_vs.osdi"
    raise KitError(f"unknown card kind '{kind}'; known kinds: {', '.join(CARD_KINDS)}")


def card(flavour_name, corner, kind="vs"):
    """Cards of a flavour at a corner; the kit's BSIM-CMG cards are read in full before any run loads them."""
    check_flavour(flavour_name)
    threshold = FLAVOURS[flavour_name]
    process = corner_of(corner).process
    path, osdi = card_file(process, kind)
    found = Card(path, osdi, model_name("nmos", threshold), model_name("pmos", threshold), kind)
    if kind == "bsimcmg":
        read_cards(found, process)
    return found


def read_cards(found, process):
    """Every value of the n and the p card of a card file; a VS card file that lacks one has not fitted it."""
    lines = require(found.path).read_text(encoding="latin-1").splitlines(keepends=True)
    if found.kind == "vs":
        defined = {match.group(1).lower() for line in lines if (match := card_text.MODEL_LINE.match(line))}
        unfitted = [f"{process}/{name}" for name in (found.nmos, found.pmos) if name.lower() not in defined]
        if unfitted:
            verb = "is" if len(unfitted) == 1 else "are"
            raise KitError(f"{found.path}: {' and '.join(unfitted)} {verb} not fitted")
    for name in (found.nmos, found.pmos):
        card_text.read_card(lines, name, found.path)


# Cell netlists

def netlist_path(flavour_name):
    check_flavour(flavour_name)
    return pdk_root() / "netlist" / f"asap7sc7p5t_28_{flavour_name}.sp"


@functools.lru_cache(maxsize=None)
def subcircuits(path):
    """Every .subckt of a kit netlist as logical lines, continuations joined."""
    require(path)
    found = {}
    current = None
    with open(path, encoding="utf-8") as stream:
        for number, raw in enumerate(stream, start=1):
            line = strip_annotation(raw)
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if current is None or not found[current]:
                    raise KitError(f"{path}:{number}: continuation line outside a subcircuit")
                continuation = line[1:].strip()
                if continuation:
                    found[current][-1] += " " + continuation
                continue
            lowered = line.lower()
            if lowered.startswith(".subckt"):
                words = line.split()
                if len(words) < 2:
                    raise KitError(f"{path}:{number}: .subckt without a name")
                current = words[1]
                found[current] = [line]
            elif lowered.startswith(".ends"):
                if current is None:
                    raise KitError(f"{path}:{number}: .ends outside a subcircuit")
                found[current].append(".ends")
                current = None
            elif current is not None:
                found[current].append(line)
    if current is not None:
        raise KitError(f"{path}: subcircuit {current} has no .ends")
    return found


def strip_annotation(line):
    # Drop the extractor's $X=, $Y= and $layer= notes here. ngspice 45 also reads them as
    # inline comments (INVx8 gave the same operating point with them kept), but a deck
    # without them does not depend on that.
    return re.sub(r"\s\$.*$", "", line.rstrip("\n")).strip()


def device_line(line):
    words = line.split()
    words[0] = "N" + words[0][1:]
    return " ".join(word for word in words if not word.lower().startswith("w="))


def cell_netlist(cell):
    path = netlist_path(flavour(cell))
    if not path.exists():
        raise KitError(f"missing kit netlist {path}")
    found = subcircuits(path)
    if cell not in found:
        raise KitError(f"cell {cell} is not in {path}")

    # Collect cell and parasitic subcircuits
    order = []
    pending = [cell]
    while pending:
        name = pending.pop()
        if name in order:
            continue
        if name not in found:
            raise KitError(f"{path}: subcircuit {name} called from {cell} is not defined")
        order.append(name)
        for line in found[name][1:]:
            if line[0] in "xX":
                pending.append(line.split()[-1])

    # Rename devices and drop W
    blocks = []
    for name in reversed(order):
        lines = [line if line[0] not in "mM" else device_line(line) for line in found[name]]
        blocks.append("\n".join(lines))
    ports = found[cell][0].split()[2:]
    text = f"* {cell} from {path.name}\n" + "\n\n".join(blocks) + "\n"
    return CellNetlist(cell, ports, text, path)


def bind_cards(netlist, card_of_cell):
    """The cell netlist with every device on the card's model of its type, so that the card function decides it."""
    lines = []
    for line in netlist.text.splitlines():
        if line.startswith(("n", "N")):
            words = line.split()
            model = words[5] if len(words) > 5 else ""
            if model not in model_names():
                raise KitError(f"{netlist.source}: device {words[0]} of {netlist.name} uses {model or 'no model'},"
                               f" which is no logic card of the kit")
            words[5] = card_of_cell.nmos if model.startswith("nmos") else card_of_cell.pmos
            line = " ".join(words)
        lines.append(line)
    return CellNetlist(netlist.name, netlist.ports, "\n".join(lines) + "\n", netlist.source)


# Kit Liberty

def liberty_path(flavour_name, corner, group):
    check_flavour(flavour_name)
    process = corner_of(corner).process
    folder = platform_root() / "lib" / "NLDM"
    pattern = f"asap7sc7p5t_{group}_{THRESHOLD_TAGS[flavour_name]}_{process}_nldm_*.lib*"
    candidates = sorted({path.resolve() for path in folder.glob(pattern)})
    if not candidates:
        raise KitError(f"missing kit Liberty {folder / pattern}")

    # Take the newest date where two exist. SIMPLE_RVT_FF has a 211120 name that is a
    # link to the 250407 file, the one the ORFS platform reads, so both names hold the
    # same text; the resolved path keeps messages naming the file actually read.
    def date(path):
        match = re.search(r"_nldm_(\d{6})\.lib", path.name)
        return match.group(1) if match else ""

    return max(candidates, key=date)


@functools.lru_cache(maxsize=6)
def liberty_text(path):
    opener = gzip.open if path.suffix == ".gz" else open
    try:
        with opener(path, "rt", encoding="utf-8") as stream:
            return stream.read()
    except (OSError, UnicodeDecodeError, EOFError) as error:
        raise KitError(f"{path}: unreadable: {error}") from None


@functools.lru_cache(maxsize=None)
def cell_spans(path):
    """Start, end and first line of every cell group in a kit Liberty."""
    text = liberty_text(path)
    starts = list(re.finditer(r"^[ \t]*cell[ \t]*\([ \t]*\"?([^\s\")]+)\"?[ \t]*\)", text, re.M))
    spans = {}
    line = 1
    previous = 0
    for position, match in enumerate(starts):
        line += text.count("\n", previous, match.start())
        previous = match.start()
        end = starts[position + 1].start() if position + 1 < len(starts) else len(text)
        spans[match.group(1)] = (match.start(), end, line)
    return spans


def cell_group(cell, corner):
    flavour_name = flavour(cell)
    searched = []
    for group in GROUPS:
        path = liberty_path(flavour_name, corner, group)
        searched.append(path.name)
        if cell in cell_spans(path):
            return group
    raise KitError(f"cell {cell} is in no kit Liberty of its corner: {', '.join(searched)}")


@functools.lru_cache(maxsize=None)
def header_of(path):
    return read_header(path)


def library_header(flavour_name, corner, cell=None):
    """Header of the kit Liberty of the group holding cell (INVBUF when no cell is given)."""
    if cell is not None and flavour(cell) != flavour_name:
        raise KitError(f"cell {cell} is not of flavour {flavour_name}")
    group = "INVBUF" if cell is None else cell_group(cell, corner)
    return header_of(liberty_path(flavour_name, corner, group))


def kit_cell(cell, corner):
    """Pins, directions and timing-table indices of a kit cell; no table values."""
    flavour_name = flavour(cell)
    path = liberty_path(flavour_name, corner, cell_group(cell, corner))
    header = header_of(path)
    start, end, line = cell_spans(path)[cell]
    parser = Parser(liberty_text(path)[start:end], path, line)
    try:
        group = parser.parse_one()
    except LibertyError as error:
        raise KitError(str(error)) from None

    pins = []
    for pin_group in group.subgroups("pin"):
        direction = pin_group.attribute("direction")
        if not pin_group.names or direction is None:
            raise KitError(f"{path}:{pin_group.line}: pin without a name or direction in {cell}")
        pin = KitPin(pin_group.names[0], direction[1])
        for timing in pin_group.subgroups("timing"):
            related = timing.attribute("related_pin")
            if related is None:
                raise KitError(f"{path}:{timing.line}: timing group without related_pin in {cell}")
            tables = {}
            for table in timing.groups:
                if table.kind in TIMING_TABLES:
                    tables[table.kind] = kit_table(table, header, path)
            pin.timing.append(
                KitArc(
                    related_pin=related[1],
                    timing_sense=value_or_none(timing, "timing_sense"),
                    timing_type=value_or_none(timing, "timing_type") or "combinational",
                    when=value_or_none(timing, "when"),
                    sdf_cond=value_or_none(timing, "sdf_cond"),
                    tables=tables,
                )
            )
        pins.append(pin)
    result = KitCell(cell, path, pins)

    # Derive limits from delay indices
    def delay_tables(arcs):
        return [table for arc in arcs for kind, table in arc.tables.items() if kind in DELAY_TABLES]

    for pin in pins:
        loads = [table.index_2[-1] for table in delay_tables(pin.timing)]
        if loads and pin.direction == "output":
            pin.max_capacitance = max(loads)
    for pin in pins:
        related = [arc for other in pins for arc in other.timing if arc.related_pin == pin.name]
        slews = [table.index_1[-1] for table in delay_tables(related)]
        if slews and pin.direction == "input":
            pin.max_transition = max(slews)
    return result


def value_or_none(group, name):
    entry = group.attribute(name)
    return entry[1] if entry else None


def kit_table(table, header, path):
    if not table.names:
        raise KitError(f"{path}:{table.line}: {table.kind} names no template")
    template_name = table.names[0]
    try:
        template = header.template(template_name)
        axes = indices(table, path)
    except LibertyError as error:
        raise KitError(str(error)) from None
    if not axes:
        axes = template.indices
    variables = template.variables
    if len(axes) == 1 and len(variables) == 1:
        return KitTable(table.kind, template_name, axes[0], [])
    if len(axes) != 2 or len(variables) != 2:
        raise KitError(f"{path}:{table.line}: {table.kind} ({template_name}) has {len(axes)} indices")

    # Put the input slew on index_1 whatever order the template uses
    slew_variables = ("input_net_transition", "constrained_pin_transition")
    if variables[0] not in slew_variables and variables[1] in slew_variables:
        axes = [axes[1], axes[0]]
    return KitTable(table.kind, template_name, axes[0], axes[1])


# Layout and Verilog views

def lef_path(flavour_name):
    check_flavour(flavour_name)
    folder = platform_root() / "lef"
    candidates = sorted(folder.glob(f"asap7sc7p5t_28_{flavour_name}_1x_*.lef"))
    if not candidates:
        raise KitError(f"missing kit LEF {folder}/asap7sc7p5t_28_{flavour_name}_1x_*.lef")
    return candidates[-1]


@functools.lru_cache(maxsize=None)
def lef_sizes(path):
    sizes = {}
    text = path.read_text(encoding="utf-8")
    for match in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.S | re.M):
        size = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", match.group(2), re.M)
        if size is None:
            raise KitError(f"{path}: MACRO {match.group(1)} has no SIZE")
        # Round away the binary residue of the product (0.54 x 0.27 gives 0.14580000000000001)
        sizes[match.group(1)] = round(float(size.group(1)) * float(size.group(2)), 9)
    return sizes


def cell_area(cell):
    """Area in square micrometres from the kit LEF's SIZE."""
    path = lef_path(flavour(cell))
    sizes = lef_sizes(path)
    if cell not in sizes:
        raise KitError(f"cell {cell} is not in {path}")
    return sizes[cell]


def verilog_model(cell):
    """The kit's Verilog file holding the cell's module.

    The kit ships Verilog for the R flavour only; an L or SL cell gets the file of its
    R twin, whose module has the same function under the _R name.
    """
    twin = cell.rsplit(CELL_SUFFIX, 1)[0] + CELL_SUFFIX + "R"
    flavour(cell)
    folder = platform_root() / "verilog" / "stdcell"
    pattern = re.compile(rf"^\s*module\s+{re.escape(twin)}\b", re.M)
    files = sorted(folder.glob("asap7sc7p5t_*.v"))
    if not files:
        raise KitError(f"missing kit Verilog {folder}/asap7sc7p5t_*.v")
    for path in files:
        if pattern.search(path.read_text(encoding="utf-8")):
            return path
    raise KitError(f"module {twin} is in no kit Verilog file under {folder}")
