"""Liberty header"""

import bisect
import gzip
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

# Unit attributes and their base units
UNITS = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "leakage_power_unit": "W",
    "pulling_resistance_unit": "ohm",
}

NOMINALS = ("nom_process", "nom_temperature", "nom_voltage")

TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")

UNIT_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}

# Python's float() also takes underscores, spaces, nan and inf, which no Liberty number holds
NUMBER = r"[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?"

UNIT = re.compile(rf"\s*({NUMBER})\s*([A-Za-z]+)\s*")

TOKEN = re.compile(
    r"""
      (?P<space>(?:\s|\\[ \t]*\r?\n)+)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"(?:[^"\\\n]|\\.)*")
    | (?P<punct>[(){}:;,])
    | (?P<word>[^\s(){}:;,"\\]+)
    """,
    re.S | re.X,
)


class LibertyError(Exception):
    pass


# Parsed groups

@dataclass
class Group:
    kind: str
    names: list[str]
    line: int
    attributes: list[tuple[str, str, int]] = field(default_factory=list)
    complex: list[tuple[str, list[str], int]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    def attribute(self, name):
        found = [entry for entry in self.attributes if entry[0] == name]
        return found[-1] if found else None

    def complex_attribute(self, name):
        found = [entry for entry in self.complex if entry[0] == name]
        return found[-1] if found else None

    def subgroups(self, kind):
        return [group for group in self.groups if group.kind == kind]


class Parser:
    def __init__(self, text, source, first_line=1):
        self.text = text
        self.source = source
        self.first_line = first_line
        self.newlines = [match.start() for match in re.finditer("\n", text)]
        self.tokens = self.tokenize()
        self.position = 0

    def line(self, offset):
        return self.first_line + bisect.bisect_left(self.newlines, offset)

    def fail(self, offset, message):
        raise LibertyError(f"{self.source}:{self.line(offset)}: {message}")

    def tokenize(self):
        tokens = []
        offset = 0
        while offset < len(self.text):
            match = TOKEN.match(self.text, offset)
            if match is None:
                self.fail(offset, f"unparsable text {self.text[offset:offset + 20]!r}")
            kind = match.lastgroup
            if kind == "string":
                tokens.append(("string", match.group()[1:-1], offset))
            elif kind in ("punct", "word"):
                tokens.append((kind, match.group(), offset))
            offset = match.end()
        return tokens

    def next(self):
        if self.position >= len(self.tokens):
            return None
        token = self.tokens[self.position]
        self.position += 1
        return token

    def peek(self):
        if self.position >= len(self.tokens):
            return None
        return self.tokens[self.position]

    def parse(self):
        top = Group("file", [], self.first_line)
        self.statements(top, closing=False)
        return top

    def parse_one(self):
        """The first group of the text; what follows it is not read."""
        top = Group("file", [], self.first_line)
        token = self.next()
        if token is None or token[0] != "word":
            raise LibertyError(f"{self.source}:{self.first_line}: expected a group")
        self.statement(top, token[1], token[2])
        if not top.groups:
            self.fail(token[2], f"{token[1]} is not a group")
        return top.groups[0]

    def statements(self, group, closing):
        while True:
            token = self.next()
            if token is None:
                if closing:
                    raise LibertyError(
                        f"{self.source}:{group.line}: unclosed group "
                        f"{group.kind} ({', '.join(group.names)})"
                    )
                return
            kind, text, offset = token
            if kind == "punct" and text == "}":
                if closing:
                    return
                self.fail(offset, "unexpected '}'")
            if kind != "word":
                self.fail(offset, f"expected a name, found {text!r}")
            self.statement(group, text, offset)

    def statement(self, group, name, offset):
        token = self.next()
        if token is None:
            self.fail(offset, f"statement {name} ends the file")
        kind, text, where = token

        # Read a simple attribute
        if kind == "punct" and text == ":":
            value = self.next()
            if value is None or value[0] == "punct":
                self.fail(where, f"attribute {name} has no value")
            group.attributes.append((name, value[1], self.line(value[2])))
            following = self.peek()
            if following is not None and following[:2] == ("punct", ";"):
                self.next()
            return

        if not (kind == "punct" and text == "("):
            self.fail(where, f"expected ':' or '(' after {name}, found {text!r}")

        # Read the arguments of a group or complex attribute
        arguments = []
        while True:
            token = self.next()
            if token is None:
                self.fail(where, f"unclosed argument list of {name}")
            kind, text, where = token
            if kind == "punct" and text == ")":
                break
            if kind == "punct" and text == ",":
                continue
            if kind == "punct":
                self.fail(where, f"unexpected {text!r} in the arguments of {name}")
            arguments.append(text)

        following = self.peek()
        if following is not None and following[:2] == ("punct", "{"):
            self.next()
            child = Group(name, arguments, self.line(offset))
            self.statements(child, closing=True)
            group.groups.append(child)
            return
        if following is not None and following[:2] == ("punct", ";"):
            self.next()
        group.complex.append((name, arguments, self.line(offset)))


def parse_text(text, source, first_line=1):
    return Parser(text, source, first_line).parse()


# Value conversion

def number(text, source, line, name):
    if re.fullmatch(NUMBER, text) is None:
        raise LibertyError(f"{source}:{line}: {name} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise LibertyError(f"{source}:{line}: {name} is not a finite number: {text!r}")
    return value


def number_list(text, source, line, name):
    return [number(item.strip(), source, line, name) for item in text.split(",") if item.strip()]


def required_number(group, name, source):
    entry = group.attribute(name)
    if entry is None:
        raise LibertyError(f"{source}:{group.line}: {group.kind} has no {name}")
    return number(entry[1], source, entry[2], name)


def required_text(group, name, source):
    entry = group.attribute(name)
    if entry is None:
        raise LibertyError(f"{source}:{group.line}: {group.kind} has no {name}")
    return entry[1]


def indices(group, source):
    found = []
    for position in (1, 2, 3):
        entry = group.complex_attribute(f"index_{position}")
        if entry is None:
            break
        name, arguments, line = entry
        if len(arguments) != 1:
            raise LibertyError(f"{source}:{line}: {name} of {group.kind} takes one string")
        found.append(number_list(arguments[0], source, line, name))
    return found


def unit_scale(text, base=None):
    """Size of a unit string such as "1ps", "1kohm" or "1pW" in SI units.

    base is the unit the string must be in; without it any of the UNITS bases will do.
    """
    match = UNIT.fullmatch(text)
    if match is None:
        raise LibertyError(f"unit {text!r} is not understood")
    size, word = match.groups()

    # Split the word into prefix and base
    bases = [base] if base else list(UNITS.values())
    found = [known for known in bases if word.endswith(known)]
    if not found:
        raise LibertyError(f"unit {text!r} is not in {' or '.join(bases)}")
    prefix = word[: -len(found[0])]
    if prefix not in UNIT_PREFIXES:
        raise LibertyError(f"unit {text!r} has an unknown prefix {prefix!r}")

    # Check the size
    scale = float(size) * UNIT_PREFIXES[prefix]
    if not (math.isfinite(scale) and scale > 0):
        raise LibertyError(f"unit {text!r} is not a positive size")
    return scale


# Header facts

@dataclass
class OperatingConditions:
    name: str
    process: float
    temperature: float
    voltage: float


@dataclass
class VoltageLevels:
    kind: str
    name: str
    levels: dict[str, float]


@dataclass
class Template:
    kind: str
    name: str
    variables: list[str]
    indices: list[list[float]]


@dataclass
class DriverWaveform:
    name: str | None
    template: str
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


@dataclass
class Header:
    source: Path
    library: str
    thresholds: dict[str, float]
    units: dict[str, str]
    capacitive_load_unit: tuple[float, str]
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions: list[OperatingConditions]
    default_operating_conditions: str
    voltage_map: dict[str, float]
    input_voltage: list[VoltageLevels]
    output_voltage: list[VoltageLevels]
    templates: list[Template]
    driver_waveforms: list[DriverWaveform]

    def threshold(self, name):
        if name not in self.thresholds:
            raise LibertyError(f"{self.source}: no threshold {name}")
        return self.thresholds[name]

    def template(self, name):
        for template in self.templates:
            if template.name == name:
                return template
        raise LibertyError(f"{self.source}: no template {name}")

    def driver_waveform(self, name=None):
        """The waveform called name; None gives the unnamed one, the library's default."""
        for waveform in self.driver_waveforms:
            if waveform.name == name:
                return waveform
        label = "unnamed" if name is None else repr(name)
        raise LibertyError(f"{self.source}: no {label} normalized_driver_waveform")

    def default_conditions(self):
        for conditions in self.operating_conditions:
            if conditions.name == self.default_operating_conditions:
                return conditions
        raise LibertyError(f"{self.source}: no operating_conditions {self.default_operating_conditions}")

    def scale(self, unit):
        """Seconds, volts, amperes, watts or ohms in one library unit."""
        if unit == "capacitive_load_unit":
            size, name = self.capacitive_load_unit
            return size * UNIT_PREFIXES[name[:-1].lower()]
        return unit_scale(self.units[unit], UNITS[unit])


def header_text(path):
    """The text of a Liberty file up to its first cell, with the library group closed."""
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"{path}: no such Liberty file")
    opener = gzip.open if path.suffix == ".gz" else open
    lines = []
    cell = re.compile(r"^\s*cell\s*\(")
    try:
        with opener(path, "rt", encoding="utf-8") as stream:
            for line in stream:
                if cell.match(line):
                    lines.append("}\n")
                    break
                lines.append(line)
    except (OSError, UnicodeDecodeError, EOFError) as error:
        raise LibertyError(f"{path}: unreadable: {error}") from None
    return "".join(lines)


def read_header(path):
    path = Path(path)
    top = parse_text(header_text(path), path)
    libraries = top.subgroups("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path}: expected one library group, found {len(libraries)}")
    return header_from_group(libraries[0], path)


def header_from_group(library, source):
    if not library.names:
        raise LibertyError(f"{source}:{library.line}: library group has no name")

    # Read thresholds
    thresholds = {name: required_number(library, name, source) for name in THRESHOLDS}
    for name, value in thresholds.items():
        line = library.attribute(name)[2]
        if name == "slew_derate_from_library":
            if not 0 < value <= 1:
                raise LibertyError(f"{source}:{line}: {name} {value:g} is not in (0, 1]")
        elif not 0 < value < 100:
            raise LibertyError(f"{source}:{line}: {name} {value:g} is not between 0 and 100")
    for edge in ("rise", "fall"):
        lower = f"slew_lower_threshold_pct_{edge}"
        upper = f"slew_upper_threshold_pct_{edge}"
        if not thresholds[lower] < thresholds[upper]:
            raise LibertyError(
                f"{source}:{library.attribute(upper)[2]}: {upper} {thresholds[upper]:g} is not above "
                f"{lower} {thresholds[lower]:g} (line {library.attribute(lower)[2]})"
            )

    # Read units
    units = {name: required_text(library, name, source) for name in UNITS}
    for name, text in units.items():
        try:
            unit_scale(text, UNITS[name])
        except LibertyError as error:
            line = library.attribute(name)[2]
            raise LibertyError(f"{source}:{line}: {name}: {error}") from None
    load_unit = library.complex_attribute("capacitive_load_unit")
    if load_unit is None:
        raise LibertyError(f"{source}:{library.line}: library has no capacitive_load_unit")
    if len(load_unit[1]) != 2 or load_unit[1][1].lower() not in ("ff", "pf"):
        raise LibertyError(f"{source}:{load_unit[2]}: capacitive_load_unit is not understood: {load_unit[1]}")
    capacitive_load_unit = (
        number(load_unit[1][0], source, load_unit[2], "capacitive_load_unit"),
        load_unit[1][1],
    )
    if not capacitive_load_unit[0] > 0:
        raise LibertyError(
            f"{source}:{load_unit[2]}: capacitive_load_unit {capacitive_load_unit[0]:g} is not a positive size"
        )

    # Read nominal conditions
    nominals = {name: required_number(library, name, source) for name in NOMINALS}
    if not nominals["nom_voltage"] > 0:
        line = library.attribute("nom_voltage")[2]
        raise LibertyError(f"{source}:{line}: nom_voltage {nominals['nom_voltage']:g} is not positive")

    # Read operating conditions and voltages
    operating_conditions = []
    for group in library.subgroups("operating_conditions"):
        conditions = OperatingConditions(
            group.names[0] if group.names else "",
            required_number(group, "process", source),
            required_number(group, "temperature", source),
            required_number(group, "voltage", source),
        )
        if not conditions.voltage > 0:
            raise LibertyError(
                f"{source}:{group.attribute('voltage')[2]}: operating_conditions {conditions.name} "
                f"voltage {conditions.voltage:g} is not positive"
            )
        operating_conditions.append(conditions)
    if not operating_conditions:
        raise LibertyError(f"{source}:{library.line}: library has no operating_conditions")
    default_operating_conditions = required_text(library, "default_operating_conditions", source)
    if default_operating_conditions not in [conditions.name for conditions in operating_conditions]:
        raise LibertyError(
            f"{source}: default_operating_conditions {default_operating_conditions} names no operating_conditions"
        )

    voltage_map = {}
    for name, arguments, line in library.complex:
        if name != "voltage_map":
            continue
        if len(arguments) != 2:
            raise LibertyError(f"{source}:{line}: voltage_map takes a name and a voltage")
        voltage_map[arguments[0]] = number(arguments[1], source, line, "voltage_map")
    if not voltage_map:
        raise LibertyError(f"{source}:{library.line}: library has no voltage_map")

    levels = {}
    for kind in ("input_voltage", "output_voltage"):
        levels[kind] = [
            VoltageLevels(
                kind,
                group.names[0] if group.names else "",
                {name: number(value, source, line, name) for name, value, line in group.attributes},
            )
            for group in library.subgroups(kind)
        ]

    # Read templates
    templates = []
    for kind in TEMPLATE_KINDS:
        for group in library.subgroups(kind):
            if not group.names:
                raise LibertyError(f"{source}:{group.line}: {kind} has no name")
            variables = []
            for position in (1, 2, 3):
                entry = group.attribute(f"variable_{position}")
                if entry is None:
                    break
                variables.append(entry[1])
            if not variables:
                raise LibertyError(f"{source}:{group.line}: {kind} {group.names[0]} has no variable_1")
            templates.append(Template(kind, group.names[0], variables, indices(group, source)))

    # Read driver waveforms
    waveforms = []
    for group in library.subgroups("normalized_driver_waveform"):
        if not group.names:
            raise LibertyError(f"{source}:{group.line}: normalized_driver_waveform has no template")
        name = group.attribute("driver_waveform_name")
        axes = indices(group, source)
        if len(axes) != 2:
            raise LibertyError(f"{source}:{group.line}: normalized_driver_waveform needs index_1 and index_2")
        rows = table_values(group, source)
        if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
            raise LibertyError(
                f"{source}:{group.line}: normalized_driver_waveform values do not match "
                f"{len(axes[0])}x{len(axes[1])} indices"
            )
        waveforms.append(DriverWaveform(name[1] if name else None, group.names[0], axes[0], axes[1], rows))
    names = [waveform.name for waveform in waveforms]
    if None not in names:
        raise LibertyError(f"{source}: library has no unnamed normalized_driver_waveform")
    if len(set(names)) != len(names):
        raise LibertyError(f"{source}: normalized_driver_waveform names repeat: {names}")

    return Header(
        source=Path(source),
        library=library.names[0],
        thresholds=thresholds,
        units=units,
        capacitive_load_unit=capacitive_load_unit,
        nom_process=nominals["nom_process"],
        nom_temperature=nominals["nom_temperature"],
        nom_voltage=nominals["nom_voltage"],
        operating_conditions=operating_conditions,
        default_operating_conditions=default_operating_conditions,
        voltage_map=voltage_map,
        input_voltage=levels["input_voltage"],
        output_voltage=levels["output_voltage"],
        templates=templates,
        driver_waveforms=waveforms,
    )


def table_values(group, source):
    entry = group.complex_attribute("values")
    if entry is None:
        raise LibertyError(f"{source}:{group.line}: {group.kind} has no values")
    name, arguments, line = entry
    return [number_list(row, source, line, "values") for row in arguments]


# Header text

def format_number(value, digits=6):
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def format_list(values, digits=10):
    return ", ".join(format_number(value, digits) for value in values)


def format_header(header, library_name, templates=(), comment=None):
    """The library group's opening and header attributes, built from read values."""
    lines = []
    if comment:
        lines.append(f"/* {comment} */")
    lines.append(f"library ({library_name}) {{")

    # Write units
    lines.append("  delay_model : table_lookup;")
    size, name = header.capacitive_load_unit
    lines.append(f"  capacitive_load_unit ({format_number(size, 10)},{name});")
    for unit in UNITS:
        lines.append(f'  {unit} : "{header.units[unit]}";')

    # Write thresholds and nominal conditions
    for name in THRESHOLDS:
        lines.append(f"  {name} : {format_number(header.thresholds[name], 10)};")
    lines.append(f"  nom_process : {format_number(header.nom_process, 10)};")
    lines.append(f"  nom_temperature : {format_number(header.nom_temperature, 10)};")
    lines.append(f"  nom_voltage : {format_number(header.nom_voltage, 10)};")
    for name, voltage in header.voltage_map.items():
        lines.append(f"  voltage_map ({name}, {format_number(voltage, 10)});")

    # Write operating conditions
    for conditions in header.operating_conditions:
        lines.append(f"  operating_conditions ({conditions.name}) {{")
        lines.append(f"    process : {format_number(conditions.process, 10)};")
        lines.append(f"    temperature : {format_number(conditions.temperature, 10)};")
        lines.append(f"    voltage : {format_number(conditions.voltage, 10)};")
        lines.append("  }")
    lines.append(f"  default_operating_conditions : {header.default_operating_conditions};")

    # Write templates
    for template in list(header.templates) + list(templates):
        lines.append(f"  {template.kind} ({template.name}) {{")
        for position, variable in enumerate(template.variables, start=1):
            lines.append(f"    variable_{position} : {variable};")
        for position, values in enumerate(template.indices, start=1):
            lines.append(f'    index_{position} ("{format_list(values)}");')
        lines.append("  }")

    # Write input and output voltages
    for group in header.input_voltage + header.output_voltage:
        lines.append(f"  {group.kind} ({group.name}) {{")
        for name, value in group.levels.items():
            lines.append(f"    {name} : {format_number(value, 10)};")
        lines.append("  }")

    # Write driver waveforms
    for waveform in header.driver_waveforms:
        lines.append(f"  normalized_driver_waveform ({waveform.template}) {{")
        if waveform.name is not None:
            lines.append(f'    driver_waveform_name : "{waveform.name}";')
        lines.append(f'    index_1 ("{format_list(waveform.index_1)}");')
        lines.append(f'    index_2 ("{format_list(waveform.index_2)}");')
        lines.append("    values ( \\")
        rows = [f'      "{format_list(row)}"' for row in waveform.values]
        lines.append(", \\\n".join(rows) + " \\")
        lines.append("    );")
        lines.append("  }")

    return "\n".join(lines) + "\n"
