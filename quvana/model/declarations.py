"""Verilog-A parameter declarations"""

import argparse
import ast
import io
import math
import sys
import tokenize
from pathlib import Path

from quvana import cli, files, paths
from quvana.model import parameters

GENERATOR = "python -m quvana.model.declarations"
OUTPUT = paths.ROOT / "va" / "quvana_vs_parameters.vams"
TABLE = Path(parameters.__file__)


class DeclarationError(ValueError):
    """A table whose entries or group comments cannot be written as declarations."""


# Group comments of the table
def group_titles(source: str, names, where: str) -> list[str]:
    """The group title of each PARAMETERS entry: the comment line after the nearest blank line above it."""
    tree = ast.parse(source)
    table = None
    for node in tree.body:
        if isinstance(node, ast.Assign) and [getattr(target, "id", None) for target in node.targets] == ["PARAMETERS"]:
            table = node.value
    if not isinstance(table, ast.Tuple):
        raise DeclarationError(f"{where}: no PARAMETERS tuple")

    # Read the entry names and lines
    entries = []
    for element in table.elts:
        if not (isinstance(element, ast.Call) and element.args and isinstance(element.args[0], ast.Constant)):
            raise DeclarationError(f"{where}: line {element.lineno} of PARAMETERS is not a Parameter(\"name\", ...)")
        entries.append((element.args[0].value, element.lineno))
    if [name for name, _ in entries] != list(names):
        raise DeclarationError(f"{where}: the PARAMETERS entries are not those of the loaded table")

    # Take each comment that follows a blank line or the opening line as a title
    lines = source.splitlines()
    titles = []
    for token in tokenize.generate_tokens(io.StringIO(source).readline):
        row = token.start[0]
        if token.type != tokenize.COMMENT or not table.lineno < row <= table.end_lineno:
            continue
        if row - 1 == table.lineno or not lines[row - 2].strip():
            titles.append((row, token.string.lstrip("#").strip()))

    # Give each entry the last title above it
    grouped = []
    for name, row in entries:
        above = [title for title_row, title in titles if title_row < row]
        if not above:
            raise DeclarationError(f"{where}: table parameter {name} has no group comment above it")
        grouped.append(above[-1])
    return grouped


# Declarations
def number(value, name: str) -> str:
    """The shortest decimal that reads back as the same double."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DeclarationError(f"table parameter {name} holds {value!r}, not a finite number")
    return repr(float(value))


def attribute(text: str, field: str, name: str) -> str:
    if '"' in text or "\n" in text or "*)" in text:
        raise DeclarationError(f"table parameter {name} has a {field} that a Verilog-A attribute cannot hold: {text!r}")
    return text


def declaration(entry: parameters.Parameter) -> str:
    desc = attribute(entry.description, "description", entry.name)
    units = attribute(entry.unit, "unit", entry.name)
    default, lower, upper = (number(value, entry.name) for value in (entry.default, entry.lower, entry.upper))
    return (
        f'(* desc="{desc}", units="{units}" *)\n'
        f"parameter real {entry.name} = {default} from [{lower}:{upper}];\n"
    )


def declarations_text(table=None, source=None) -> str:
    """Every table parameter's declaration under its group comment, after a line naming the generator."""
    table = parameters.PARAMETERS if table is None else table
    source = TABLE.read_text() if source is None else source
    titles = group_titles(source, [entry.name for entry in table], str(paths.shown(TABLE)))

    text = [f"// Generated file: written by {GENERATOR} from {paths.shown(TABLE)} (make osdi). Do not edit.\n"]
    previous = None
    for entry, title in zip(table, titles):
        if title != previous:
            text.append(f"\n// {title}\n")
            previous = title
        text.append(declaration(entry))
    return "".join(text)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the VS parameter declarations of the Verilog-A module.")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)

    text = declarations_text()
    files.write_text(arguments.out, text)
    print(f"wrote {paths.shown(arguments.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("declarations", main, (DeclarationError, SyntaxError)))
