"""Command-line failures"""

import argparse
import os
import subprocess
import sys

import pytest

from quvana import cli, paths

CELL = "INVx8_ASAP7_75t_R"

# Each command reaches the build folder before anything else can stop it. The grid and checks
# commands run BSIM-CMG, since the VS cards lie in the build folder.
COMMANDS = {
    "char": ["-m", "quvana.char", CELL, "--corner", "tt", "-j", "1"],
    "grid": ["-m", "quvana.char.grid", CELL, "--corner", "tt", "--kind", "bsimcmg", "--jobs", "1", "--root",
             "{scratch}/grids"],
    "checks": ["-m", "quvana.char.checks", CELL, "--corner", "tt", "--kind", "bsimcmg", "--check", "capacitance"],
    "cards": ["-m", "quvana.model.cards", "--models", "models/asap7", "--out", "{build}/models/asap7"],
    "agreement": ["-m", "quvana.model.agreement", "--osdi", str(paths.ROOT / "build" / "osdi" / "quvana_vs.osdi")],
    "sweeps": ["-m", "quvana.fit.sweeps", "--process", "TT", "--card", "nmos_rvt", "-j", "1"],
    "merge": ["-m", "quvana.liberty.merge", "--flavour", "R", "--corner", "tt", "--cell", CELL],
    "threshold": ["-m", "quvana.fit.threshold", "--process", "TT", "--card", "nmos_rvt", "--models", "models/asap7",
                  "--shift", "0.03", "-j", "1"],
    "whatif": ["-m", "quvana.char.whatif", CELL, "--corner", "tt", "--dvt", "0.03", "-j", "1"],
    "char_shifted": ["-m", "quvana.char", CELL, "--corner", "tt", "--dvt-n", "0.03", "-j", "1"],
}

# Commands whose one line starts otherwise than NAME: failed:
PREFIXES = {"char_shifted": "char: failed: ", "whatif": f"what-if {CELL} tt: cannot run: "}


@pytest.mark.parametrize("name", sorted(COMMANDS))
def test_unwritable_build_folder_gives_one_line(tmp_path, name):
    # Make the build folder a plain file, which even root cannot write into
    build = tmp_path / "build"
    build.write_text("not a folder\n")
    words = [word.format(build=build, scratch=tmp_path) for word in COMMANDS[name]]
    environment = dict(os.environ, QUVANA_BUILD=str(build), QUVANA_JOBS="1")

    print("running", name, "with the build folder", build, "a plain file")
    result = subprocess.run([sys.executable, *words], cwd=paths.ROOT, capture_output=True, text=True,
                            env=environment)
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    print(lines)
    assert result.returncode == 1
    assert len(lines) == 1 and "Traceback" not in result.stderr
    assert lines[0].startswith(PREFIXES.get(name, f"{name}: failed: ") + str(build))
    assert build.read_text() == "not a folder\n"
    assert sorted(tmp_path.iterdir()) == [build]


def test_error_with_two_files():
    error = OSError(18, "Invalid cross-device link", "/a/part", None, "/b/whole")
    print(cli.describe(error))
    assert cli.describe(error) == "/a/part -> /b/whole: Invalid cross-device link"


def test_error_of_several_lines_is_one_line():
    error = ValueError("3 of 10 decks failed:\ndeck a: x\n\ndeck b: y")
    print(cli.describe(error))
    assert cli.describe(error) == "3 of 10 decks failed:; deck a: x; deck b: y"


def test_unlisted_error_is_not_caught():
    print("raising a KeyError, a fault of the code rather than of the input")

    def broken():
        raise KeyError("bug")

    with pytest.raises(KeyError):
        cli.run("case", broken)


@pytest.mark.parametrize("text, count", [("1", 1), ("12", 12)])
def test_positive_count(text, count):
    print("count", text)
    assert cli.positive_count(text) == count


@pytest.mark.parametrize("text", ["0", "-1", "2.5", "two", ""])
def test_count_that_is_not_positive(text):
    print("count", repr(text))
    with pytest.raises(argparse.ArgumentTypeError, match="is not a positive count"):
        cli.positive_count(text)
