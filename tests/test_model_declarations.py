"""Verilog-A parameter declaration tests"""

import dataclasses
import math
import subprocess
import sys

import pytest

from quvana import paths
from quvana.model import agreement, declarations, parameters

REWRITE = f"{declarations.GENERATOR} --out {paths.shown(declarations.OUTPUT)}"

# Table sources
GROUPED = '''PARAMETERS = (
    # First group
    Parameter("alpha", "V", 1.0, 0.0, 2.0, True, "alpha"),
    # Explanation of beta
    Parameter("beta", "V", 1.0, 0.0, 2.0, True, "beta"),

    # Second group
    # Explanation of gamma
    Parameter("gamma", "V", 1.0, 0.0, 2.0, True, "gamma"),
)
'''
UNGROUPED = '''PARAMETERS = (
    Parameter("alpha", "V", 1.0, 0.0, 2.0, True, "alpha"),

    # Second group
    Parameter("beta", "V", 1.0, 0.0, 2.0, True, "beta"),
)
'''


def entry(name, **changes):
    return dataclasses.replace(parameters.Parameter(name, "V", 1.0, 0.0, 2.0, True, name), **changes)


def test_committed_include_is_current(tmp_path):
    target = tmp_path / "quvana_vs_parameters.vams"
    print("writing the declarations to", target)
    assert declarations.main(["--out", str(target)]) == 0
    committed = declarations.OUTPUT.read_bytes()
    assert target.read_bytes() == committed, f"{paths.shown(declarations.OUTPUT)} differs from the table; rewrite it with {REWRITE}"


def test_first_line_names_the_generator():
    first = declarations.declarations_text().splitlines()[0]
    print(first)
    assert first.startswith("// Generated file") and declarations.GENERATOR in first


def test_generated_declarations_read_back_as_the_table():
    print("reading the generated declarations back against the table")
    assert agreement.declaration_mismatches(declarations.declarations_text(), "generated") == []


def test_groups_follow_the_table_comments():
    print("grouping the table's own entries")
    text = declarations.declarations_text()
    assert "\n// Charge, eqs. 1 and 2\n(* desc=\"quantum and centroid capacitance C_Q of the inversion layer\"" in text
    assert "\n// Card geometry\n(* desc=\"fin height of the kit card\"" in text
    assert "\n// Temperature, eq. 12\n(* desc=\"threshold temperature coefficient dvtt\"" in text
    assert "Bound vsatt" not in text

    print("taking titles only from comments after a blank line")
    titles = declarations.group_titles(GROUPED, ["alpha", "beta", "gamma"], "grouped")
    assert titles == ["First group", "First group", "Second group"]


@pytest.mark.parametrize("direction", [-math.inf, math.inf])
def test_one_ulp_change_of_a_bound_changes_the_include(monkeypatch, direction):
    original = parameters.parameter("vth")
    moved = dataclasses.replace(original, lower=math.nextafter(original.lower, direction))
    print(f"moving the lower bound of vth from {original.lower!r} to {moved.lower!r}")
    table = tuple(moved if other is original else other for other in parameters.PARAMETERS)
    monkeypatch.setattr(parameters, "PARAMETERS", table)
    text = declarations.declarations_text()
    assert text.encode() != declarations.OUTPUT.read_bytes()
    assert f"parameter real vth = 120000.0 from [{moved.lower!r}:" in text
    assert agreement.declaration_mismatches(text, "moved") == []


@pytest.mark.parametrize(
    "source, names, message",
    [
        (UNGROUPED, ["alpha", "beta"], "table parameter alpha has no group comment"),
        (GROUPED, ["alpha", "gamma", "beta"], "not those of the loaded table"),
        (GROUPED, ["alpha", "beta"], "not those of the loaded table"),
        ("VALUES = ()\n", [], "no PARAMETERS tuple"),
        ("PARAMETERS = (\n    # Group\n    make(),\n)\n", ["alpha"], "line 3 of PARAMETERS is not"),
    ],
)
def test_unreadable_table_source_fails(source, names, message):
    print("grouping a table source where", message)
    with pytest.raises(declarations.DeclarationError, match=f"nokit: .*{message}"):
        declarations.group_titles(source, names, "nokit")


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"upper": math.inf}, "beta holds inf, not a finite number"),
        ({"default": math.nan}, "beta holds nan, not a finite number"),
        ({"lower": "0.0"}, "beta holds '0.0', not a finite number"),
        ({"description": 'the "beta" term'}, "beta has a description that a Verilog-A attribute cannot hold"),
        ({"unit": "V*)"}, "beta has a unit that a Verilog-A attribute cannot hold"),
    ],
)
def test_garbled_entry_fails(changes, message):
    table = (entry("alpha"), entry("beta", **changes), entry("gamma"))
    print("writing an entry with", changes)
    with pytest.raises(declarations.DeclarationError, match=message):
        declarations.declarations_text(table, GROUPED)


def test_command_fails_on_a_garbled_table(tmp_path, monkeypatch):
    print("running the command on a table whose cq has an infinite upper bound")
    first = dataclasses.replace(parameters.PARAMETERS[0], upper=math.inf)
    monkeypatch.setattr(parameters, "PARAMETERS", (first,) + parameters.PARAMETERS[1:])
    target = tmp_path / "out.vams"
    with pytest.raises(declarations.DeclarationError, match="cq holds inf"):
        declarations.main(["--out", str(target)])
    assert not target.exists()


def test_command_line_writes_the_include(tmp_path):
    target = tmp_path / "quvana_vs_parameters.vams"
    print("running", declarations.GENERATOR, "--out", target)
    completed = subprocess.run(
        [sys.executable, "-m", "quvana.model.declarations", "--out", str(target)],
        capture_output=True, text=True, cwd=paths.ROOT, check=False,
    )
    print(completed.stdout, completed.stderr)
    assert completed.returncode == 0
    assert target.read_bytes() == declarations.OUTPUT.read_bytes(), f"rewrite the include with {REWRITE}"
