"""Liberty cell writer"""

import math

from quvana import files, paths
from quvana.liberty.cell import DELAY_TABLES, POWER_TABLES
from quvana.liberty.header import LibertyError, format_number

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")


def template_name(kind, table):
    """Template named by a table's size, e.g. delay_template_9x8."""
    prefix = "delay_template" if kind in DELAY_TABLES else "power_template"
    return f"{prefix}_{len(table.index_1)}x{len(table.index_2)}"


def waveform_names(header):
    """Names of the header's rise and fall driver waveforms, or None where it names none.

    The characteriser drives inputs with the unnamed waveform, so a named one is only
    written on the pins when its points equal the unnamed one's.
    """
    if header is None:
        return None, None
    default = header.driver_waveform(None)
    found = {}
    for waveform in header.driver_waveforms:
        if waveform.name is None:
            continue
        edge = "rise" if waveform.name.endswith("rise") else "fall" if waveform.name.endswith("fall") else None
        if edge is None:
            continue
        same = (waveform.index_1, waveform.index_2, waveform.values) == (
            default.index_1,
            default.index_2,
            default.values,
        )
        if not same:
            raise LibertyError(
                f"{header.source}: driver waveform {waveform.name} differs from the unnamed one that drives the inputs"
            )
        found[edge] = waveform.name
    return found.get("rise"), found.get("fall")


def value(number, where):
    if number is None or not math.isfinite(number):
        raise LibertyError(f"{where}: no finite value ({number})")
    return format_number(number)


def format_table(kind, table, where, indent):
    where = f"{where} {kind}"
    if not table.index_1 or not table.index_2:
        raise LibertyError(f"{where}: empty index")
    if len(table.values) != len(table.index_1) or any(len(row) != len(table.index_2) for row in table.values):
        raise LibertyError(
            f"{where}: values are not {len(table.index_1)}x{len(table.index_2)} as the indices say"
        )
    pad = " " * indent
    index_1 = ", ".join(value(number, where) for number in table.index_1)
    index_2 = ", ".join(value(number, where) for number in table.index_2)
    rows = [", ".join(value(number, where) for number in row) for row in table.values]
    lines = [f"{pad}{kind} ({template_name(kind, table)}) {{"]
    lines.append(f'{pad}  index_1 ("{index_1}");')
    lines.append(f'{pad}  index_2 ("{index_2}");')
    lines.append(f"{pad}  values ( \\")
    lines.append(", \\\n".join(f'{pad}    "{row}"' for row in rows) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def format_pin(pin, cell, rise_waveform, fall_waveform):
    where = f"cell {cell.name} pin {pin.name}"
    if pin.direction not in ("input", "output", "inout"):
        raise LibertyError(f"{where}: direction {pin.direction!r} is not a Liberty direction")
    lines = [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};"]
    if pin.function is not None:
        lines.append(f'      function : "{pin.function}";')
    lines.append("      related_power_pin : VDD;")
    lines.append("      related_ground_pin : VSS;")

    # Write capacitances and limits
    for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition"):
        number = getattr(pin, name)
        if number is not None:
            lines.append(f"      {name} : {value(number, f'{where} {name}')};")

    # Name the driver waveforms of inputs
    if pin.direction == "input":
        rise = pin.driver_waveform_rise or rise_waveform
        fall = pin.driver_waveform_fall or fall_waveform
        if rise:
            lines.append(f'      driver_waveform_rise : "{rise}";')
        if fall:
            lines.append(f'      driver_waveform_fall : "{fall}";')

    # Write timing arcs
    for arc in pin.timing:
        lines.append("      timing () {")
        lines.append(f'        related_pin : "{arc.related_pin}";')
        lines.append(f"        timing_sense : {arc.timing_sense};")
        lines.append(f"        timing_type : {arc.timing_type};")
        if arc.when is not None:
            lines.append(f'        when : "{arc.when}";')
        if arc.sdf_cond is not None:
            lines.append(f'        sdf_cond : "{arc.sdf_cond}";')
        for kind in DELAY_TABLES:
            lines += format_table(kind, getattr(arc, kind), f"{where} arc from {arc.related_pin}", 8)
        lines.append("      }")

    # Write internal power
    for power in pin.internal_power:
        lines.append("      internal_power () {")
        lines.append(f'        related_pin : "{power.related_pin}";')
        if power.when is not None:
            lines.append(f'        when : "{power.when}";')
        for kind in POWER_TABLES:
            lines += format_table(kind, getattr(power, kind), f"{where} power from {power.related_pin}", 8)
        lines.append("      }")

    lines.append("    }")
    return lines


def format_cell(cell, header=None):
    """One Liberty cell group; header, when given, supplies the inputs' driver waveform names."""
    where = f"cell {cell.name}"
    rise_waveform, fall_waveform = waveform_names(header)
    lines = [f"  cell ({cell.name}) {{", f"    area : {value(cell.area, f'{where} area')};"]
    if cell.cell_leakage_power is not None:
        lines.append(f"    cell_leakage_power : {value(cell.cell_leakage_power, f'{where} cell_leakage_power')};")

    # Write power pins
    lines += [
        "    pg_pin (VDD) {",
        "      pg_type : primary_power;",
        '      voltage_name : "VDD";',
        "    }",
        "    pg_pin (VSS) {",
        "      pg_type : primary_ground;",
        '      voltage_name : "VSS";',
        "    }",
    ]

    # Write leakage states
    for leakage in cell.leakage:
        lines.append("    leakage_power () {")
        if leakage.when is not None:
            lines.append(f'      when : "{leakage.when}";')
        lines.append(f"      value : {value(leakage.value, f'{where} leakage_power {leakage.when}')};")
        lines.append("    }")

    # Write pins
    names = [pin.name for pin in cell.pins]
    if len(set(names)) != len(names):
        raise LibertyError(f"{where}: pin names repeat: {names}")
    for pin in cell.pins:
        lines += format_pin(pin, cell, rise_waveform, fall_waveform)

    lines.append("  }")
    return "\n".join(lines) + "\n"


def model_comment(card):
    """Liberty comment naming the kind, cards and module that made a cell."""
    return f"/* model: {card.kind}, cards {paths.shown(card.path)}, module {paths.shown(card.osdi)} */"


def write_cell(cell, path, card, header=None):
    """Write one cell group to path under a comment naming the model that made it."""
    text = model_comment(card) + "\n" + format_cell(cell, header)
    return files.write_text(path, text)
