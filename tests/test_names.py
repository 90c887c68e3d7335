"""Shared names"""

import ast

import pytest

from quvana import paths

# Names that one module defines and the others import
SHARED = ("PICOSECOND", "INITIAL_ALLOWANCE_PS", "REFERENCE_KIND", "ROOT", "BIAS_MATCH", "DRAWN_LENGTH", "INTRINSIC",
          "LEVEL_MATCH", "FigureError")


def definitions(name: str) -> list[str]:
    """Modules of quvana that assign name or define it as a class at their top level."""
    found = []
    for path in sorted((paths.ROOT / "quvana").rglob("*.py")):
        for node in ast.parse(path.read_text(), str(path)).body:
            if isinstance(node, ast.Assign):
                defined = [target.id for target in node.targets if isinstance(target, ast.Name)]
            elif isinstance(node, ast.AnnAssign) and isinstance(node.target, ast.Name):
                defined = [node.target.id]
            elif isinstance(node, ast.ClassDef):
                defined = [node.name]
            else:
                continue
            if name in defined:
                found.append(str(paths.shown(path)))
    return found


@pytest.mark.parametrize("name", SHARED)
def test_a_shared_name_is_defined_in_one_module(name):
    found = definitions(name)
    print(f"{name}: defined in {', '.join(found) or 'no module'}")
    assert len(found) == 1, f"{name} is defined in {len(found)} modules: {', '.join(found)}"
