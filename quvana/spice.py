"""ngspice runner and cache"""

import fcntl
import functools
import hashlib
import itertools
import json
import math
import os
import re
import shlex
import signal
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path
from typing import Iterable, Mapping

import jinja2

from quvana import paths


class SpiceError(Exception):
    """A failed, incomplete or unreadable ngspice run."""


# Output patterns
INCLUDE_LINE = re.compile(r"^\s*(\.include|\.inc|\.lib|pre_osdi|osdi)\s+(.*\S)", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_@][^\s=]*)\s*=\s*(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ERROR_LINE = re.compile(
    r"\berror\b|\bfatal\b|no such vector|not available or has zero length"
    r"|failed!|=\s*failed\b|timestep too small|aborted|interrupted",
    re.IGNORECASE,
)

# ngspice 45 answers a failed operating point by falling back to a transient operating point
# and printing its values anyway, even under strict_errorhandling, so these notes fail the run
FAILED_OPERATING_POINT = re.compile(
    r"singular matrix|gmin stepping failed|source stepping failed|transient op started",
    re.IGNORECASE,
)

# A cached result is keyed on the rules that accepted it, so a stricter rule runs the deck again
ACCEPTANCE = "\n".join((ERROR_LINE.pattern, FAILED_OPERATING_POINT.pattern))

# ngspice prints its accounting block on quitting in batch mode, and its
# "Stack = 0 bytes" line would read as a value, so parsing stops there.
ACCOUNTING_START = "Total elapsed time"

# The title line echoes the deck's first line, which may hold any word
TITLE_START = "Circuit:"


# Deck templates
@functools.cache
def _environment(folder: Path) -> jinja2.Environment:
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )

    # Print numbers with 12 digits, so 0.29e6 reads 290000 rather than 290000.00000000006
    environment.filters["number"] = lambda value: f"{value:.12g}"
    return environment


def render(template_name: str, **context) -> str:
    """Render a deck template from quvana/decks; a missing variable fails."""
    return _environment(paths.DECKS).get_template(template_name).render(**context)


# Simulator identity
@functools.cache
def ngspice_version() -> str:
    try:
        completed = subprocess.run(["ngspice", "--version"], capture_output=True, check=False)
    except FileNotFoundError as error:
        raise SpiceError("ngspice not found on PATH") from error
    if completed.returncode != 0:
        raise SpiceError(f"ngspice --version exited with {completed.returncode}")
    return completed.stdout.decode(errors="replace")


# Included files
def _included_paths(text: str, parent: Path | None, source: str) -> list[tuple[str, Path]]:
    found = []
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line)
        if not match:
            continue
        keyword = match.group(1).lower()
        try:
            words = shlex.split(match.group(2))
        except ValueError as error:
            raise SpiceError(f"{source}: unreadable line {line.strip()!r}") from error

        # Skip a library section header (.lib NAME) inside a library file
        if keyword == ".lib" and len(words) < 2:
            continue

        path = Path(words[0])
        if not path.is_absolute():
            if parent is None:
                raise SpiceError(
                    f"{source}: include {words[0]} is relative; decks run in a worker folder,"
                    " so they name every file by its absolute path"
                )
            path = parent / path
        found.append((keyword, path))
    return found


def input_files(deck: str, name: str) -> list[Path]:
    """Every file that a deck includes or loads, followed into included text files."""
    ordered: list[Path] = []
    seen: set[Path] = set()
    source = f"deck {name}"
    pending = [(keyword, path, source) for keyword, path in _included_paths(deck, None, source)]

    while pending:
        keyword, path, source = pending.pop(0)
        if path in seen:
            continue
        if not path.is_file():
            raise SpiceError(f"{source}: included file {path} not found")
        seen.add(path)
        ordered.append(path)

        # Follow text includes only; OSDI files are binaries
        if keyword in (".include", ".inc", ".lib"):
            text = path.read_text(encoding="latin-1")
            inner = _included_paths(text, path.parent, str(path))
            pending.extend((inner_keyword, inner_path, str(path)) for inner_keyword, inner_path in inner)
    return ordered


def deck_key(deck: str, name: str) -> str:
    """SHA-256 of the deck, every file it loads, the ngspice version and the rules that accept a run."""
    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    digest.update(ACCEPTANCE.encode())
    digest.update(deck.encode())
    for path in input_files(deck, name):
        digest.update(str(path).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


# Worker folders
@contextmanager
def _worker_folder():
    # Lock the folder with flock so that two processes sharing build/ never share a folder
    for index in itertools.count():
        folder = paths.BUILD / "run" / f"worker-{index}"
        folder.mkdir(parents=True, exist_ok=True)
        handle = open(folder / ".lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        try:
            (folder / ".spiceinit").write_text("set num_threads=1\n")
            yield folder
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()
        return


def _file_stem(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]", "_", name)


# Output parsing
def _error_lines(lines: list[str]) -> list[str]:
    # Keep the line after each error too, where ngspice names the card or file at fault
    found = []
    for index, line in enumerate(lines):
        if (ERROR_LINE.search(line) or FAILED_OPERATING_POINT.search(line)) and not line.startswith(TITLE_START):
            following = lines[index + 1].strip() if index + 1 < len(lines) else ""
            found.append(f"{line.strip()} {following}".strip())
    return found


def parse_output(stdout: str, stderr: str, where: str) -> dict[str, list[float]]:
    """Values printed as `name = number`, raising on error lines and unparsed values."""
    errors = _error_lines(stdout.splitlines()) + _error_lines(stderr.splitlines())
    if errors:
        shown = "; ".join(list(dict.fromkeys(errors))[:5])
        raise SpiceError(f"{where}: ngspice reported {len(errors)} error line(s): {shown}")

    values: dict[str, list[float]] = {}
    for line in stdout.splitlines():
        if line.startswith(ACCOUNTING_START):
            break
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        words = match.group(2).split()
        text = words[0] if words else ""
        number = float(text) if NUMBER.fullmatch(text) else math.nan
        if not math.isfinite(number):
            raise SpiceError(f"{where}: unparsed value {text!r} for {name} in line {line.strip()!r}")
        values.setdefault(name, []).append(number)
    return values


def _check_expected(values: dict, expect: Iterable[str], where: str) -> None:
    missing = [name for name in expect if name.lower() not in values]
    if missing:
        raise SpiceError(f"{where}: missing value(s) {', '.join(missing)}")


def signal_name(number: int) -> str:
    try:
        return signal.Signals(number).name
    except ValueError:
        return f"signal {number}"


# Single run
def run(deck: str, name: str, *, expect: Iterable[str] = (), cache: bool = True) -> dict[str, list[float]]:
    """Run one deck in batch mode and return its printed values, lower-cased names in print order."""
    expect = list(expect)
    key = deck_key(deck, name)
    cache_path = paths.BUILD / "cache" / f"{key}.json"

    # Return a cached result
    if cache and cache_path.is_file():
        try:
            values = json.loads(cache_path.read_text())
        except json.JSONDecodeError as error:
            raise SpiceError(f"deck {name}: cache file {cache_path} is unreadable: {error}") from error
        _check_expected(values, expect, f"deck {name} (cache {cache_path})")
        return values

    # Run ngspice in a worker folder
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with _worker_folder() as folder:
        deck_path = folder / f"{_file_stem(name)}.sp"
        deck_path.write_text(deck)
        completed = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, env=environment, check=False
        )
        stdout = completed.stdout.decode(errors="replace")
        stderr = completed.stderr.decode(errors="replace")
        deck_path.with_suffix(".log").write_text(stdout + "\n" + stderr)

    # Check the run
    where = f"deck {name} ({deck_path})"
    if completed.returncode < 0:
        raise SpiceError(f"{where}: ngspice was stopped by {signal_name(-completed.returncode)}")
    if completed.returncode != 0:
        lines = [line for line in stderr.splitlines() if line.strip()]
        shown = _error_lines(lines)[:5] or lines[-1:] or ["no message"]
        raise SpiceError(f"{where}: ngspice exited with {completed.returncode}: {'; '.join(shown)}")
    values = parse_output(stdout, stderr, where)
    _check_expected(values, expect, where)

    # Store only a passing run
    if cache:
        cache_path.parent.mkdir(parents=True, exist_ok=True)
        partial = cache_path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
        partial.write_text(json.dumps(values))
        os.replace(partial, cache_path)
    return values


# Many runs
def default_jobs() -> int:
    """Workers from QUVANA_JOBS, else the cores that this process may run on."""
    text = os.environ.get("QUVANA_JOBS")
    if text is None:
        return len(os.sched_getaffinity(0))
    if not text.strip().isdigit() or int(text) < 1:
        raise SpiceError(f"QUVANA_JOBS={text!r} is not a positive whole number")
    return int(text)


def run_all(
    decks: Mapping[str, str],
    jobs: int | None = None,
    expect: Iterable[str] = (),
    cache: bool = True,
) -> dict[str, dict[str, list[float]]]:
    """Run many decks, one ngspice process a worker; every failure is named in one error."""
    expect = list(expect)
    jobs = jobs or default_jobs()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run, deck, name, expect=expect, cache=cache) for name, deck in decks.items()}

    # Collect results and failures
    results = {}
    failures = []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except SpiceError as error:
            failures.append(str(error))
    if failures:
        raise SpiceError(f"{len(failures)} of {len(decks)} decks failed:\n" + "\n".join(failures))
    return results
