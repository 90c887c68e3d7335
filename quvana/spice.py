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
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path
from typing import Iterable, Mapping

import jinja2

from quvana import files, paths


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

# Key entries on their format too, so that entries written before the content check are never read
ENTRY_FORMAT = "key, values and the SHA-256 of both"

# ngspice prints its accounting block on quitting in batch mode, and its
# "Stack = 0 bytes" line would read as a value, so parsing stops there.
ACCOUNTING_START = "Total elapsed time"

# The title line echoes the deck's first line, which may hold any word
TITLE_START = "Circuit:"

# Suffix of a cache entry that failed its check, kept beside the entries for a look
SET_ASIDE = ".bad"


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
    digest.update(ENTRY_FORMAT.encode())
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


# Cache entries
def _entry_digest(key: str, values: dict) -> str:
    canonical = json.dumps(values, separators=(",", ":"), allow_nan=False)
    return hashlib.sha256(f"{key}\n{canonical}".encode()).hexdigest()


def entry_text(key: str, values: dict) -> str:
    """A cache entry: the deck's key, its values and a SHA-256 of both."""
    return json.dumps({"key": key, "values": values, "sha256": _entry_digest(key, values)}) + "\n"


def _values_fault(values) -> str | None:
    if not isinstance(values, dict):
        return "holds no table of values"
    for name, numbers in values.items():
        if not (isinstance(numbers, list) and numbers):
            return f"holds no list of numbers for {name!r}"
        if not all(type(number) is float and math.isfinite(number) for number in numbers):
            return f"holds a value of {name!r} that is not a finite floating-point number"
    return None


def read_entry(path: Path, key: str) -> tuple[dict | None, str]:
    """The values of a cache entry, or None and why the entry fails its check."""
    try:
        entry = json.loads(path.read_bytes().decode("utf-8"))
    except OSError as error:
        return None, f"cannot be read: {error.strerror or type(error).__name__}"
    except UnicodeDecodeError as error:
        return None, f"is not UTF-8 text: {error.reason} at byte {error.start}"
    except (ValueError, RecursionError) as error:
        return None, f"is not JSON: {error}"

    # Check the shape, then the digest
    if not isinstance(entry, dict):
        return None, f"holds a JSON {type(entry).__name__}, not a table of key, values and sha256"
    if "sha256" not in entry:
        return None, "has no SHA-256 of its content"
    if set(entry) != {"key", "values", "sha256"}:
        return None, f"holds fields {sorted(entry)}, not key, values and sha256"
    if entry["key"] != key:
        return None, "holds the entry of another deck"
    fault = _values_fault(entry["values"])
    if fault:
        return None, fault
    if entry["sha256"] != _entry_digest(key, entry["values"]):
        return None, "fails its SHA-256 check"
    return entry["values"], ""


def _set_aside(path: Path, name: str, reason: str) -> None:
    # Rename the entry rather than delete it, so that it can be looked at
    aside = path.with_name(path.name + SET_ASIDE)
    try:
        os.replace(path, aside)
    except FileNotFoundError:
        return
    except OSError as error:
        raise SpiceError(
            f"deck {name}: cache file {path} {reason}, and it cannot be set aside: {error.strerror}"
        ) from error
    print(f"deck {name}: cache file {path} {reason}; set aside as {aside.name}, running the deck again",
          file=sys.stderr, flush=True)


# Live runs
# Only the main thread takes a stop signal, so a stopped command kills the ngspice runs of its
# worker threads from here and waits for those runs to end. Python 3.11 marks a pool thread as
# ended when a signal interrupts its join, and exits without it, so the wait keeps a run from
# being cut short in the middle of a cache write.
_runs = threading.Condition()
_live: set[subprocess.Popen] = set()
_running: set[int] = set()
_stops: list[str] = []


def stop(reason: str) -> None:
    """Kill every ngspice of this process, refuse new runs with reason, and wait for the runs under way to end."""
    this_thread = threading.get_ident()
    with _runs:
        _stops.append(reason)
        for process in _live:
            process.kill()
        _runs.wait_for(lambda: not _running - {this_thread})


@contextmanager
def _counted(name: str):
    this_thread = threading.get_ident()
    with _runs:
        if _stops:
            raise SpiceError(f"deck {name}: not started, {_stops[0]}")
        _running.add(this_thread)
    try:
        yield
    finally:
        with _runs:
            _running.discard(this_thread)
            _runs.notify_all()


def _ngspice(deck_path: Path, where: str) -> tuple[int, str, str]:
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with _runs:
        if _stops:
            raise SpiceError(f"{where}: not started, {_stops[0]}")
        process = subprocess.Popen(
            ["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=subprocess.PIPE,
            stderr=subprocess.PIPE, env=environment,
        )
        _live.add(process)
    try:
        stdout, stderr = process.communicate()
    except BaseException:
        process.kill()
        process.wait()
        raise
    finally:
        with _runs:
            _live.discard(process)
    if process.returncode < 0 and _stops:
        raise SpiceError(f"{where}: ngspice ended, {_stops[0]}")
    return process.returncode, stdout.decode(errors="replace"), stderr.decode(errors="replace")


def signal_name(number: int) -> str:
    try:
        return signal.Signals(number).name
    except ValueError:
        return f"signal {number}"


# Single run
def run(deck: str, name: str, *, expect: Iterable[str] = (), cache: bool = True) -> dict[str, list[float]]:
    """Run one deck in batch mode and return its printed values, lower-cased names in print order."""
    with _counted(name):
        return _run(deck, name, list(expect), cache)


def _run(deck: str, name: str, expect: list[str], cache: bool) -> dict[str, list[float]]:
    key = deck_key(deck, name)
    cache_path = paths.BUILD / "cache" / f"{key}.json"

    # Return a cached result that passes its check, else set the entry aside
    if cache and cache_path.is_file():
        values, fault = read_entry(cache_path, key)
        if values is not None:
            _check_expected(values, expect, f"deck {name} (cache {cache_path})")
            return values
        _set_aside(cache_path, name, fault)

    # Run ngspice in a worker folder
    with _worker_folder() as folder:
        deck_path = folder / f"{_file_stem(name)}.sp"
        where = f"deck {name} ({deck_path})"
        files.write_text(deck_path, deck)
        returncode, stdout, stderr = _ngspice(deck_path, where)
        files.write_text(deck_path.with_suffix(".log"), stdout + "\n" + stderr)

    # Check the run
    if returncode < 0:
        raise SpiceError(f"{where}: ngspice was stopped by {signal_name(-returncode)}")
    if returncode != 0:
        lines = [line for line in stderr.splitlines() if line.strip()]
        shown = _error_lines(lines)[:5] or lines[-1:] or ["no message"]
        raise SpiceError(f"{where}: ngspice exited with {returncode}: {'; '.join(shown)}")
    values = parse_output(stdout, stderr, where)
    _check_expected(values, expect, where)

    # Store only a passing run
    if cache:
        files.write_text(cache_path, entry_text(key, values))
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
        raise SpiceError(f"{len(failures)} of {len(decks)} decks failed: " + "; ".join(failures))
    return results
