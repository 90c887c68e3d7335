"""Command-line failures"""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import threading

from pathlib import Path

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
    "playback": ["-m", "quvana.char.playback", "--build", "tt:INVx8_ASAP7_75t_SL", "--build", "ss:INVx8_ASAP7_75t_SL",
                 "-j", "1"],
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


def command_environment(build, **extra):
    return dict(os.environ, QUVANA_BUILD=str(build), QUVANA_JOBS="1", PYTHONPATH=str(paths.ROOT), **extra)


def half_written(folder):
    """Temporary files of files.write_text and partial files under folder."""
    return sorted(path for path in Path(folder).rglob("*")
                  if re.fullmatch(r"\..+\.[0-9a-f]{12}", path.name) or path.suffix == ".part")


def test_shifted_failure_is_one_line(tmp_path):
    # Shift the VS cards so far that the first delay deck never crosses its thresholds
    build = tmp_path / "build"
    (build / "osdi").mkdir(parents=True)
    shutil.copy(paths.ROOT / "build" / "osdi" / "quvana_vs.osdi", build / "osdi")
    words = ["-m", "quvana.char", CELL, "--corner", "tt", "--dvt-n", "0.4", "--dvt-p", "0.4", "-j", "1"]

    print("running", " ".join(words))
    result = subprocess.run([sys.executable, *words], cwd=paths.ROOT, capture_output=True, text=True,
                            env=command_environment(build))
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    print(lines)
    assert result.returncode == 1
    assert len(lines) == 1 and lines[0].startswith("char: failed: 1 of 1 decks failed: deck ")


# A command under cli.run that stops in the check of a whole-file write until its standard input gives a line
WRITER = """
import sys
from quvana import cli, files


def wait(temporary):
    print("writing", temporary, flush=True)
    sys.stdin.readline()


sys.exit(cli.run("write", lambda: files.write_text(sys.argv[1], "whole text\\n", wait) and 0))
"""


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT], ids=["SIGTERM", "SIGINT"])
def test_stop_signal_during_a_write(tmp_path, number):
    folder = tmp_path / "out"
    target = folder / "whole.txt"
    print("starting a write of", target)
    process = subprocess.Popen([sys.executable, "-c", WRITER, str(target)], cwd=paths.ROOT, text=True,
                               stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               env=command_environment(tmp_path / "build"))
    line = process.stdout.readline()
    print(line.strip())
    assert line.startswith("writing ")

    print("sending", number.name, "while the temporary file is open")
    process.send_signal(number)
    process.wait()
    stderr = process.stderr.read()
    process.stdin.close()
    process.stdout.close()
    process.stderr.close()
    print(repr(stderr), process.returncode)
    assert stderr == f"write: stopped by {number.name}\n"
    assert process.returncode == 128 + number
    assert sorted(folder.iterdir()) == []


# An ngspice on PATH that writes its process number to a FIFO, then becomes the real ngspice
NGSPICE = """#!/bin/sh
if [ "$1" = "-b" ]; then
  echo "$$ $2" > {marker}
fi
exec {ngspice} "$@"
"""


def test_stop_signal_ends_a_characterisation(tmp_path):
    build = tmp_path / "build"
    marker = tmp_path / "started.fifo"
    os.mkfifo(marker)
    folder = tmp_path / "bin"
    folder.mkdir()
    wrapper = folder / "ngspice"
    wrapper.write_text(NGSPICE.format(marker=marker, ngspice=shutil.which("ngspice")))
    wrapper.chmod(0o755)
    environment = command_environment(build, PATH=f"{folder}:{os.environ['PATH']}")

    # Hold the FIFO open for reading and writing, so that the wrapper's echo never waits for a reader
    with os.fdopen(os.open(marker, os.O_RDWR), "r") as reader:
        words = ["-m", "quvana.char", CELL, "--corner", "tt", "--kind", "bsimcmg", "-j", "1"]
        print("running", " ".join(words), "with an empty build folder")
        process = subprocess.Popen([sys.executable, *words], cwd=paths.ROOT, text=True, stdout=subprocess.DEVNULL,
                                   stderr=subprocess.PIPE, env=environment)

        # Write a last line once the command ends, in case it ends before its first delay deck
        def mark_end():
            process.wait()
            descriptor = os.open(marker, os.O_WRONLY | os.O_NONBLOCK)
            os.write(descriptor, b"0 ended\n")
            os.close(descriptor)

        watcher = threading.Thread(target=mark_end)
        watcher.start()

        # Skip the truth, capacitance and leakage decks, which run in the main thread
        for line in reader:
            number, deck = line.split()
            if "_slew_" in deck or deck == "ended":
                break
        print("ngspice", number, "runs", deck, "in a worker thread; sending SIGTERM to", process.pid)
        assert deck != "ended"
        process.send_signal(signal.SIGTERM)
        stderr = process.communicate()[1]
        watcher.join()

    print(repr(stderr), process.returncode)
    assert stderr == "char: stopped by SIGTERM\n"
    assert process.returncode == 128 + signal.SIGTERM
    assert not Path(f"/proc/{number}").exists()
    assert half_written(build) == []
    assert list((build / "cache").glob("*.bad")) == []


def test_stop_signal_handlers_are_restored():
    before = {number: signal.getsignal(number) for number in cli.STOP_SIGNALS}
    print("running a command in this process")
    assert cli.run("case", lambda: 0) == 0
    assert {number: signal.getsignal(number) for number in cli.STOP_SIGNALS} == before


def test_failed_card_copy_is_removed(tmp_path):
    # A phig of 1e300 has no operating point, so the copy's read-back fails
    build = tmp_path / "build"
    words = ["-m", "quvana.char", CELL, "--corner", "tt", "--kind", "bsimcmg", "--dvt-n", "1e300", "-j", "1"]
    print("running", " ".join(words), "with an empty build folder")
    result = subprocess.run([sys.executable, *words], cwd=paths.ROOT, capture_output=True, text=True,
                            env=command_environment(build))
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    print(lines)
    assert result.returncode == 1
    assert len(lines) == 1 and "phig_1e+300" in lines[0] and "reading the set values back" in lines[0]
    assert not (build / "cards").exists()
    assert half_written(build) == []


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
