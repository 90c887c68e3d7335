"""Make outputs after a failed step"""

import os
import shutil
import subprocess

import pytest

from quvana import paths

CELL = "INVx8_ASAP7_75t_R"
LIBRARY = "build/lib/quvana_asap7_R_tt.lib"
CELL_FILE = f"build/lib/tt/{CELL}.lib"
CARD_FILE = "build/models/asap7/7nm_TT_vs.pm"
COPIED = ("Makefile", "mk", "pyproject.toml", "quvana", "signoff", "models")

# Stands in for quvana.char and writes a cell file that merge cannot read
FAKE_CHARACTERISATION = '''import sys
from pathlib import Path

path = Path("build/lib") / sys.argv[sys.argv.index("--corner") + 1] / f"{sys.argv[1]}.lib"
path.parent.mkdir(parents=True, exist_ok=True)
path.write_text("cell (" + sys.argv[1] + ") {\\n")
print("fake char: wrote", path)
'''


@pytest.fixture
def project(tmp_path):
    """A copy of what make reads, so that its build folder is the test's own."""
    copy = tmp_path / "project"
    copy.mkdir()
    for name in COPIED:
        source = paths.ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    (copy / ".venv").symlink_to((paths.ROOT / ".venv").resolve())
    return copy


def earlier_build(project):
    """Files as a good build left them."""
    for name in (LIBRARY, CELL_FILE, CARD_FILE):
        path = project / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"earlier {path.name}\n")


def make(project, *arguments, unset=(), **environment):
    run_environment = {name: value for name, value in os.environ.items()
                       if not name.startswith("MAKE") and name not in unset}
    run_environment.update(environment)
    command = ["make", "-o", ".venv/installed", "-o", "build/osdi/quvana_vs.osdi", *arguments, "JOBS=1"]
    settings = [f"without {name}" for name in unset] + [f"{name}={value}" for name, value in environment.items()]
    print("running", " ".join(command), *settings)
    result = subprocess.run(command, cwd=project, capture_output=True, text=True, env=run_environment)
    print(result.stderr.strip())
    return result


@pytest.mark.parametrize("unset, environment", [
    (("PDK_ROOT",), {}),
    (("FLOW_HOME",), {}),
    ((), {"PDK_ROOT": "nokit"}),
])
def test_failed_characterisation_removes_the_merged_library(project, unset, environment):
    earlier_build(project)
    result = make(project, "liberty", f"CELLS={CELL}", "CORNERS=tt", unset=unset, **environment)
    assert result.returncode == 2
    assert "char: failed: " in result.stderr
    assert not (project / CELL_FILE).exists()
    assert not (project / LIBRARY).exists()


def test_failed_merge_removes_the_merged_library(project):
    earlier_build(project)
    (project / "quvana" / "char" / "__main__.py").write_text(FAKE_CHARACTERISATION)
    result = make(project, "liberty", f"CELLS={CELL}", "CORNERS=tt")
    assert result.returncode == 2
    assert "merge: failed: " in result.stderr and f"build/lib/tt/{CELL}.lib" in result.stderr
    assert not (project / LIBRARY).exists()


def test_failed_card_write_removes_the_card_file(project):
    earlier_build(project)
    (project / "models" / "asap7" / "TT" / "nmos_rvt.json").write_text("{garbled\n")
    result = make(project, "cards")
    assert result.returncode == 2
    assert "cards: failed: models/asap7/TT/nmos_rvt.json: not readable as JSON" in result.stderr
    assert not (project / CARD_FILE).exists()
