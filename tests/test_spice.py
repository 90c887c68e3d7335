"""ngspice runner tests"""

import os
import shutil
import signal
import threading
from pathlib import Path

import pytest

from quvana import paths, spice

DIVIDER = """* divider
.options noacct
.include {card}
V1 top 0 1
R1 top middle 1k
.control
op
let middle = v(middle)
print middle
{extra}
.endc
.end
"""


@pytest.fixture(autouse=True)
def build_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    return tmp_path / "build"


def divider(tmp_path, lower_ohms=1000.0, extra=""):
    card = tmp_path / "lower.inc"
    if not card.exists():
        card.write_text(f"R2 middle 0 {lower_ohms}\n")
    return DIVIDER.format(card=card, extra=extra)


def cached_files(build):
    return sorted((build / "cache").glob("*.json")) if (build / "cache").is_dir() else []


def test_values_in_print_order(tmp_path):
    print("running a divider with two prints")
    deck = divider(tmp_path, extra="let twice = 2 * v(middle)\nprint twice\nprint middle")
    values = spice.run(deck, "order")

    print("checking names and order", values)
    assert values["middle"] == pytest.approx([0.5, 0.5])
    assert values["twice"] == pytest.approx([1.0])


def test_cache_hit(tmp_path, build_folder):
    print("running once to fill the cache")
    deck = divider(tmp_path)
    first = spice.run(deck, "hit", expect=["middle"])
    assert len(cached_files(build_folder)) == 1

    print("running again with the run folders removed")
    shutil.rmtree(build_folder / "run")
    second = spice.run(deck, "hit", expect=["middle"])
    assert second == first
    assert not (build_folder / "run").exists()


def test_cache_miss_after_include_changes(tmp_path, build_folder):
    print("running with a 1k lower resistor")
    deck = divider(tmp_path)
    assert spice.run(deck, "include")["middle"] == pytest.approx([0.5])

    print("changing the included card to 3k")
    (tmp_path / "lower.inc").write_text("R2 middle 0 3000\n")
    assert spice.run(deck, "include")["middle"] == pytest.approx([0.75])
    assert len(cached_files(build_folder)) == 2


def test_nested_include_is_hashed(tmp_path):
    print("including the card through a second file")
    inner = tmp_path / "inner.inc"
    inner.write_text("R2 middle 0 1000\n")
    (tmp_path / "lower.inc").write_text(".include inner.inc\n")
    deck = divider(tmp_path)
    key = spice.deck_key(deck, "nested")

    print("changing the inner file")
    inner.write_text("R2 middle 0 2000\n")
    assert spice.deck_key(deck, "nested") != key
    assert spice.input_files(deck, "nested") == [tmp_path / "lower.inc", inner]


def test_failed_run_names_deck_and_is_not_cached(tmp_path, build_folder):
    print("running a deck that reads an unknown vector")
    deck = divider(tmp_path, extra="let broken = nosuchnode + 1\nprint broken")
    with pytest.raises(spice.SpiceError) as failure:
        spice.run(deck, "broken_vector")

    print("checking the message and the cache", failure.value)
    message = str(failure.value)
    assert "broken_vector" in message
    deck_path = build_folder / "run" / "worker-0" / "broken_vector.sp"
    assert str(deck_path) in message
    assert deck_path.is_file()
    assert cached_files(build_folder) == []


def test_failed_run_is_retried(tmp_path, build_folder):
    print("running a failing deck twice")
    deck = divider(tmp_path, extra="print nosuchvector")
    for _ in range(2):
        with pytest.raises(spice.SpiceError, match="retry"):
            spice.run(deck, "retry")
    assert cached_files(build_folder) == []


def test_nonzero_exit(tmp_path):
    print("running a device with no model")
    deck = divider(tmp_path).replace("R1 top middle 1k", "R1 top middle 1k\nD1 middle 0 nomodel")
    with pytest.raises(spice.SpiceError, match="no_model.*nomodel"):
        spice.run(deck, "no_model")


def test_failed_measure(tmp_path, build_folder):
    print("measuring a crossing that never happens")
    deck = divider(tmp_path).replace(
        ".control\nop\n",
        ".control\ntran 1n 10n\nmeas tran never when v(middle)=2 rise=1\n",
    )
    with pytest.raises(spice.SpiceError, match="never_crosses.*failed"):
        spice.run(deck, "never_crosses")
    assert cached_files(build_folder) == []


def test_missing_value(tmp_path):
    print("expecting a value the deck never prints")
    with pytest.raises(spice.SpiceError, match="missing_value.*missing value.*absent"):
        spice.run(divider(tmp_path), "missing_value", expect=["middle", "absent"])


# Cache entries that fail their check
# Each garbling takes the entry's text and key and returns the bytes to store
GARBLINGS = {
    "changed_digit": lambda text, key: text.replace("[0.5]", "[0.6]").encode(),
    "not_utf8": lambda text, key: b"\xff\xfe" + text.encode(),
    "list": lambda text, key: b"[1, 2]",
    "stray_name": lambda text, key: b'{"input1": "x"}',
    "truncated": lambda text, key: text[:len(text) // 2].encode(),
    "empty": lambda text, key: b"",
    "without_check": lambda text, key: b'{"middle": [0.5]}',
    "checked_list": lambda text, key: spice.entry_text(key, [1, 2]).encode(),
    "checked_stray_name": lambda text, key: spice.entry_text(key, {"input1": "x"}).encode(),
    "checked_whole_number": lambda text, key: spice.entry_text(key, {"middle": [1]}).encode(),
    "not_finite": lambda text, key: text.replace("[0.5]", "[Infinity]").encode(),
    "empty_list": lambda text, key: text.replace("[0.5]", "[]").encode(),
    "other_deck": lambda text, key: spice.entry_text("0" * 64, {"middle": [0.5]}).encode(),
    "extra_field": lambda text, key: text.replace('{"key"', '{"note": 1, "key"').encode(),
    "deep": lambda text, key: b"[" * 100000,
}


@pytest.mark.parametrize("garbling", sorted(GARBLINGS))
def test_failed_cache_entry_is_set_aside_and_run_again(tmp_path, build_folder, capsys, garbling):
    print("caching a divider")
    deck = divider(tmp_path)
    key = spice.deck_key(deck, "checked_cache")
    assert spice.run(deck, "checked_cache")["middle"] == [0.5]
    (cache_file,) = cached_files(build_folder)
    text = cache_file.read_text()

    print("garbling the entry:", garbling)
    garbled = GARBLINGS[garbling](text, key)
    cache_file.write_bytes(garbled)
    (log,) = (build_folder / "run").glob("worker-*/checked_cache.log")
    log.unlink()
    capsys.readouterr()
    assert spice.run(deck, "checked_cache")["middle"] == [0.5]

    messages = capsys.readouterr().err.splitlines()
    print(messages)
    aside = cache_file.with_name(cache_file.name + ".bad")
    assert len(messages) == 1
    assert str(cache_file) in messages[0] and "set aside as" in messages[0] and "running the deck again" in messages[0]
    assert aside.read_bytes() == garbled
    assert log.is_file()
    assert cache_file.read_text() == text
    assert spice.read_entry(cache_file, key) == ({"middle": [0.5]}, "")

    print("running a third time from the new entry")
    log.unlink()
    assert spice.run(deck, "checked_cache")["middle"] == [0.5]
    assert capsys.readouterr().err == ""
    assert not log.exists()


def test_cache_entry_digest_covers_order_and_key(tmp_path):
    print("checking entries that differ in name order or key")
    values = {"first": [1.0], "second": [2.0]}
    entry = tmp_path / "entry.json"
    entry.write_text(spice.entry_text("a" * 64, values))
    assert spice.read_entry(entry, "a" * 64) == (values, "")
    assert spice.read_entry(entry, "b" * 64)[1] == "holds the entry of another deck"
    swapped = entry.read_text().replace('"first": [1.0], "second": [2.0]', '"second": [2.0], "first": [1.0]')
    entry.write_text(swapped)
    assert spice.read_entry(entry, "a" * 64) == (None, "fails its SHA-256 check")


def test_missing_value_on_cache_hit(tmp_path):
    print("filling the cache, then expecting more")
    deck = divider(tmp_path)
    spice.run(deck, "cached_missing")
    with pytest.raises(spice.SpiceError, match="cached_missing.*absent"):
        spice.run(deck, "cached_missing", expect=["absent"])


@pytest.mark.parametrize("echo", ["level = nan", "level = ", "level = 1.0e-3x", "level = inf"])
def test_garbled_value(tmp_path, build_folder, echo):
    print("echoing", repr(echo))
    deck = divider(tmp_path, extra=f'echo "{echo}"')
    with pytest.raises(spice.SpiceError, match="garbled.*unparsed value.*level"):
        spice.run(deck, "garbled")
    assert cached_files(build_folder) == []


def test_missing_include(tmp_path):
    print("including a file that does not exist")
    deck = DIVIDER.format(card=tmp_path / "nokit.inc", extra="")
    with pytest.raises(spice.SpiceError, match=r"missing_include.*nokit\.inc"):
        spice.run(deck, "missing_include")


def test_missing_nested_include(tmp_path):
    print("including a file whose own include is missing")
    (tmp_path / "lower.inc").write_text(".include nokit.inc\n")
    with pytest.raises(spice.SpiceError, match=r"lower\.inc.*nokit\.inc"):
        spice.run(divider(tmp_path), "missing_nested")


def test_missing_osdi(tmp_path):
    print("loading an OSDI file that does not exist")
    deck = divider(tmp_path).replace(".control\n", f".control\npre_osdi {tmp_path / 'nokit.osdi'}\n")
    with pytest.raises(spice.SpiceError, match=r"nokit\.osdi"):
        spice.run(deck, "missing_osdi")


def test_relative_include(tmp_path):
    print("including a relative path from a deck")
    deck = DIVIDER.format(card="lower.inc", extra="")
    with pytest.raises(spice.SpiceError, match="relative_include.*relative"):
        spice.run(deck, "relative_include")


def test_title_with_error_word(tmp_path):
    print("running a deck whose title holds the word error")
    deck = divider(tmp_path).replace("* divider", "* error budget divider")
    assert spice.run(deck, "title_word")["middle"] == pytest.approx([0.5])


def test_warnings_are_not_errors():
    print("parsing a kit-card warning and the accounting block")
    stderr = (
        "Warning: Model issue on line 99 :\n"
        "unrecognized parameter (version) - ignored\n"
        "Note: Starting dynamic gmin stepping\n"
        "Note: Dynamic gmin stepping completed\n"
    )
    stdout = "ids = 1.5e-06\nTotal elapsed time (seconds) = 0.02\nStack = 0 bytes.\n"
    assert spice.parse_output(stdout, stderr, "deck warnings") == {"ids": [1.5e-06]}


@pytest.mark.parametrize(
    "line",
    [
        "Error: measure  x  when(WHEN) : out of interval",
        "ERROR: fatal error in ngspice, exit(1)",
        " meas tran x when v(a)=3 rise=1 failed!",
        "Warning from checkvalid: vector zz is not available or has zero length.",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
        "Warning: singular matrix:  check node a",
        "Warning: Dynamic gmin stepping failed",
        "Warning: True gmin stepping failed",
        "Warning: source stepping failed",
        "Note: Transient op started",
    ],
)
def test_error_lines(line):
    print("parsing", repr(line))
    with pytest.raises(spice.SpiceError, match="deck errors"):
        spice.parse_output("ids = 1.0\n", line + "\n", "deck errors")


def test_run_all_names_every_failure(tmp_path):
    print("running two good and two bad decks")
    good = divider(tmp_path)
    bad = divider(tmp_path, extra="print nosuchvector")
    decks = {"good_one": good, "bad_one": bad, "good_two": good.replace("1k", "3k"), "bad_two": bad + "\n"}
    with pytest.raises(spice.SpiceError) as failure:
        spice.run_all(decks, jobs=2)
    message = str(failure.value)
    assert "2 of 4" in message and "bad_one" in message and "bad_two" in message

    print("checking that the good decks were cached")
    results = spice.run_all({name: deck for name, deck in decks.items() if name.startswith("good")}, jobs=2)
    assert results["good_two"]["middle"] == pytest.approx([0.25])


def test_run_all_failures_are_one_line(tmp_path):
    print("running two bad decks")
    bad = divider(tmp_path, extra="print nosuchvector")
    with pytest.raises(spice.SpiceError) as failure:
        spice.run_all({"bad_one": bad, "bad_two": bad + "\n"}, jobs=2)
    message = str(failure.value)
    print(message)
    assert message.startswith("2 of 2 decks failed: deck bad_")
    assert "\n" not in message and "; deck bad_" in message


def test_run_all_worker_folders(tmp_path, build_folder):
    print("running eight decks on four workers")
    decks = {f"point_{index}": divider(tmp_path).replace("V1 top 0 1", f"V1 top 0 {index}") for index in range(8)}
    results = spice.run_all(decks, jobs=4, cache=False)
    assert [results[f"point_{index}"]["middle"][0] for index in range(8)] == pytest.approx([i / 2 for i in range(8)])

    print("checking one .spiceinit a worker")
    folders = sorted((build_folder / "run").iterdir())
    assert 1 <= len(folders) <= 4
    for folder in folders:
        assert (folder / ".spiceinit").read_text() == "set num_threads=1\n"


@pytest.mark.parametrize("text", ["0", "-2", "four", "2.5"])
def test_garbled_jobs(monkeypatch, text):
    print("setting QUVANA_JOBS to", repr(text))
    monkeypatch.setenv("QUVANA_JOBS", text)
    with pytest.raises(spice.SpiceError, match="QUVANA_JOBS"):
        spice.default_jobs()


def test_jobs_from_environment(monkeypatch):
    print("setting QUVANA_JOBS to 3")
    monkeypatch.setenv("QUVANA_JOBS", "3")
    assert spice.default_jobs() == 3


def test_empty_home(tmp_path, monkeypatch):
    print("running with an empty HOME")
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    assert spice.run(divider(tmp_path), "empty_home", cache=False)["middle"] == pytest.approx([0.5])


# Failed operating points
# Each deck has no DC solution. ngspice 45 steps gmin and the sources, fails, falls back to a
# transient operating point, prints a value and exits 0, with strict_errorhandling set or not.
NO_SOLUTION = """* no solution
Bx a 0 V=v(a)+1
Rx a 0 1k
.control
op
print v(a)
.endc
.end
"""

CAPACITORS_ONLY = """* node held by capacitors
V1 in 0 1
C1 in a 1p
C2 a 0 1p
.control
pre_set strict_errorhandling
op
print v(a)
.endc
.end
"""


@pytest.mark.parametrize(
    "name, deck",
    [("no_solution", NO_SOLUTION), ("capacitors_only", CAPACITORS_ONLY)],
    ids=["no_solution", "capacitors_only"],
)
def test_failed_operating_point(build_folder, name, deck):
    print("running", name)
    with pytest.raises(spice.SpiceError, match=f"{name}.*(singular matrix|stepping failed)") as failure:
        spice.run(deck, name)
    print(failure.value)
    assert cached_files(build_folder) == []


def test_result_accepted_by_older_rules_runs_again(build_folder, monkeypatch):
    print("caching the no-solution deck under rules without the operating-point check")
    monkeypatch.setattr(spice, "FAILED_OPERATING_POINT", spice.re.compile("(?!)"))
    monkeypatch.setattr(spice, "ACCEPTANCE", spice.ERROR_LINE.pattern)
    assert spice.run(NO_SOLUTION, "older_rules")["v(a)"] == [-1e15]
    assert len(cached_files(build_folder)) == 1
    monkeypatch.undo()
    monkeypatch.setattr(paths, "BUILD", build_folder)

    print("running it again under the current rules")
    (log,) = (build_folder / "run").glob("worker-*/older_rules.log")
    log.unlink()
    with pytest.raises(spice.SpiceError, match="older_rules.*singular matrix"):
        spice.run(NO_SOLUTION, "older_rules")
    assert log.is_file()


# Killed runs
# The deck writes a line to a FIFO after its operating point, which the test waits for
LONG_RUN = """* long run
V1 a 0 sin(0 1 1g)
R1 a b 1k
C1 b 0 1p
.control
op
echo started > {marker}
tran 1p 10u
print v(b)[0]
.endc
.end
"""


def ngspice_processes(deck_name):
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            words = (entry / "cmdline").read_bytes().split(b"\0")
        except OSError:
            continue
        if words[0] == b"ngspice" and deck_name.encode() in b" ".join(words):
            found.append(int(entry.name))
    return found


def start_long_run(tmp_path, name):
    """A thread running LONG_RUN, its outcome, and the first line of the FIFO once ngspice or the thread writes it."""
    marker = tmp_path / f"{name}.fifo"
    os.mkfifo(marker)

    # Hold the FIFO open for reading and writing, so that neither end waits for the other to open
    reader = os.fdopen(os.open(marker, os.O_RDWR), "r")
    outcome = {}

    def target():
        try:
            outcome["values"] = spice.run(LONG_RUN.format(marker=marker), name, cache=False)
        except spice.SpiceError as error:
            outcome["error"] = str(error)
        finally:
            # Wake the reader in case ngspice ended before its echo
            try:
                descriptor = os.open(marker, os.O_WRONLY | os.O_NONBLOCK)
            except OSError:
                return
            os.write(descriptor, b"ended\n")
            os.close(descriptor)

    thread = threading.Thread(target=target)
    thread.start()
    with reader:
        line = reader.readline().strip()
    return thread, outcome, line


def test_killed_run_names_the_signal(tmp_path, build_folder):
    print("starting a long transient")
    thread, outcome, line = start_long_run(tmp_path, "killed_run")
    assert line == "started", outcome

    print("killing ngspice after its operating point")
    (process,) = ngspice_processes("killed_run.sp")
    os.kill(process, signal.SIGKILL)
    thread.join()

    print(outcome)
    assert "stopped by SIGKILL" in outcome["error"]
    assert "gmin" not in outcome["error"]


def test_stop_ends_runs_and_refuses_new_ones(tmp_path, build_folder, monkeypatch):
    monkeypatch.setattr(spice, "_stops", [])
    print("starting a long transient")
    thread, outcome, line = start_long_run(tmp_path, "stopped_run")
    assert line == "started", outcome

    print("stopping the runs of this process")
    spice.stop("case was stopped by SIGTERM")
    thread.join()
    print(outcome)
    assert outcome["error"].endswith("stopped_run.sp): ngspice ended, case was stopped by SIGTERM")
    assert ngspice_processes("stopped_run.sp") == []

    print("starting a run after the stop")
    with pytest.raises(spice.SpiceError, match="after_stop.*not started, case was stopped by SIGTERM"):
        spice.run(divider(tmp_path), "after_stop")
    assert cached_files(build_folder) == []
