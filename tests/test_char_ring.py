"""Ring oscillator check."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from quvana import paths, spice
from quvana.char import ring
from quvana.kit.asap7 import Card, CellNetlist
from quvana.model import cards
from tests.test_kit import fitted_cards, garbled_run, refuse_ngspice

CASES = Path(__file__).parent / "cases"
CORNER = "tt"
FIXTURE_CARD = Card(None, None, "none", "none", "fixture")

# Pulse of tests/cases/pulse_cell.sp, seconds
PULSE_PERIOD = 400e-12
PULSE_FIRST_RISE = 12.5e-12
PULSE_FIRST_FALL = 139.5e-12

# RC of tests/cases/rc_inverter.sp
RC_SECONDS = 5e3 * 10e-15


@pytest.fixture(autouse=True)
def build_folder(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setattr(paths, "BUILD", folder)
    return folder


def fixture_netlist(file_name, cell):
    path = CASES / file_name
    return CellNetlist(cell, ["VSS", "VDD", "A", "Y"], path.read_text(), path)


def fixture_deck(file_name, cell):
    return ring.ring_deck(CORNER, "fixture", fixture_netlist(file_name, cell), FIXTURE_CARD)


def result(**changes):
    """A result of 500 ps against 498 ps, with changes applied after its verdict."""
    written = {"corner": CORNER, "cell": ring.CELL, "stages": 17, "fanout": 3, "vdd": 0.7, "temperature": 25.0,
               "period_vs": 500e-12, "period_bsimcmg": 498e-12, "error": 2 / 498, "limit": 0.05,
               "passed": True, "command": "python -m quvana.char.ring --corner tt"}
    written.update(changes)
    return written


# Measurement against known periods

def test_pulse_period_and_edge():
    values = spice.run(fixture_deck("pulse_cell.sp", "PULSECELL"), "ring PULSECELL")
    period = ring.period_of(values, "ring PULSECELL")
    first = values["first"][0]

    # Skip the settling rises; a falling edge would start 127 ps later
    expected_first = PULSE_FIRST_RISE + ring.SETTLE_PERIODS * PULSE_PERIOD
    print(f"pulse: period {period:.6e} s against {PULSE_PERIOD:.6e} s, first rise {first:.6e} s "
          f"against {expected_first:.6e} s")
    assert period == pytest.approx(PULSE_PERIOD, rel=1e-6)
    assert first == pytest.approx(expected_first, rel=1e-6)
    assert abs(first - (PULSE_FIRST_FALL + ring.SETTLE_PERIODS * PULSE_PERIOD)) > 100e-12


def test_rc_ring_period_is_twice_the_stage_delays():
    period = ring.measure_periods({"ring RCINV": fixture_deck("rc_inverter.sp", "RCINV")}, jobs=1)["ring RCINV"]

    # Each stage crosses VDD/2 R * C * ln 2 after its input, once on each edge
    hand = 2 * ring.STAGES * RC_SECONDS * math.log(2)
    print(f"RC ring: period {period:.6e} s against {hand:.6e} s by hand, {period / hand - 1:+.3%}")
    assert period == pytest.approx(hand, rel=5e-3)


# Deck

def test_deck_has_17_stages_at_fanout_3():
    deck = ring.ring_deck(CORNER, "bsimcmg")
    instances = [line.split() for line in deck.splitlines() if line.startswith("X") and line.endswith(ring.CELL)]
    ring_nodes = {words[3] for words in instances if words[0].startswith("XSTAGE")}
    print(f"{len(instances)} instances of {ring.CELL}, {len(ring_nodes)} ring nodes")

    # Count stages, and follow the ring from node to node back to the start
    stages = {words[3]: words[4] for words in instances if words[0].startswith("XSTAGE")}
    assert len(stages) == 17
    node, visited = "ring0", []
    while node not in visited:
        visited.append(node)
        node = stages[node]
    assert node == "ring0" and len(visited) == 17

    # Count the inputs on each ring node and check that the extra outputs stay open
    inputs = {node: sum(1 for words in instances if words[3] == node) for node in ring_nodes}
    assert set(inputs.values()) == {3}
    open_outputs = [words[4] for words in instances if not words[0].startswith("XSTAGE")]
    assert len(open_outputs) == 34 and len(set(open_outputs)) == 34
    assert not set(open_outputs) & {words[3] for words in instances}
    assert all(words[1:3] == ["vss", "vdd"] for words in instances)


def test_deck_takes_the_corner_supply_and_temperature():
    deck = ring.ring_deck("ss", "bsimcmg")
    print(re.findall(r"^(?:VDD|\.temp|\.measure).*$", deck, re.M))
    assert re.search(r"^VDD vdd 0 0\.63$", deck, re.M)
    assert re.search(r"^\.temp 100(\.0)?$", deck, re.M)
    assert re.search(r"^\.measure tran first when v\(ring0\)=0\.315 rise=3$", deck, re.M)
    assert "7nm_SS.pm" in deck


# Settling

@pytest.mark.parametrize("change, settled", [(0.00099, True), (0.00101, False), (-0.00099, True), (-0.00101, False)])
def test_settle_limit(change, settled):
    late = 500e-12
    early = late * (1 + change)
    values = {"first": [1e-9], "middle": [1e-9 + 2 * early], "last": [1e-9 + 2 * early + 2 * late]}
    print(f"halves of {early / 1e-12:.4f} and {late / 1e-12:.4f} ps")
    if settled:
        assert ring.period_of(values, "ring settled") == pytest.approx((early + late) / 2)
    else:
        with pytest.raises(ring.RingError, match="not settled"):
            ring.period_of(values, "ring unsettled")


def test_crossings_out_of_order_fail():
    values = {"first": [2.0e-9], "middle": [1.5e-9], "last": [3.0e-9]}
    print(f"crossings {values}")
    with pytest.raises(ring.RingError, match="out of order"):
        ring.period_of(values, "ring disordered")


# Limit

@pytest.mark.parametrize("factor, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_limit(factor, passed):
    error, verdict = ring.judge(factor * 498e-12, 498e-12)
    print(f"factor {factor}: error {error:+.4%}, passed {verdict}")
    assert error == pytest.approx(factor - 1)
    assert verdict is passed


@pytest.mark.parametrize("period", [0.0, -1e-12, float("nan"), None])
def test_garbled_period_fails(period):
    print(f"bsimcmg period {period!r}")
    with pytest.raises(ring.RingError, match="bsimcmg period"):
        ring.judge(500e-12, period)


# Missing cards

def test_missing_card_is_named(build_folder, capsys):
    card = build_folder / "models" / "asap7" / "7nm_TT_vs.pm"
    stale = ring.result_path(CORNER)
    stale.parent.mkdir(parents=True)
    stale.write_text(json.dumps(result()))
    print(f"vs cards under {build_folder}, where none are built")

    # Fail before any run, and leave no result from an earlier run
    assert ring.main(["--corner", CORNER]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert error.splitlines() == [f"ring: failed: ring vs at tt: missing card file {card}"]
    assert not stale.exists()


def test_missing_card_from_the_command_line(tmp_path):
    build = tmp_path / "command-build"
    command = [sys.executable, "-m", "quvana.char.ring", "--kit", "asap7", "--corner", "ff", "-j", "1"]
    completed = subprocess.run(command, capture_output=True, text=True, cwd=paths.ROOT,
                               env={**os.environ, "QUVANA_BUILD": str(build), "PYTHONPATH": str(paths.ROOT)})
    print(completed.stderr.strip())
    assert completed.returncode == 1
    card = build / "models" / "asap7" / "7nm_FF_vs.pm"
    assert completed.stderr.splitlines() == [f"ring: failed: ring vs at ff: missing card file {card}"]
    assert not (build / "ring").exists()


def test_unknown_kit_is_named(capsys):
    print("kit nokit")
    assert ring.main(["--kit", "nokit", "--corner", CORNER]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and "nokit" in error


# Result file

def test_result_round_trip(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(result()))
    read = ring.read_result(path)
    print(f"read {read}")
    assert read["passed"] and read["error"] == pytest.approx(2 / 498)


def test_missing_result_is_named(tmp_path):
    path = tmp_path / "absent.json"
    print(f"reading {path}")
    with pytest.raises(ring.RingError, match=re.escape(f"{path}: no such ring result")):
        ring.read_result(path)


@pytest.mark.parametrize("text, fault", [
    (json.dumps(result())[:60], "unreadable"),
    ("[]", "not a JSON object"),
    (json.dumps({key: value for key, value in result().items() if key != "period_vs"}), "missing period_vs"),
    (json.dumps(result(period_bsimcmg="498 ps")), "period_bsimcmg is '498 ps'"),
    (json.dumps(result(passed="yes")), "passed is 'yes'"),
    (json.dumps(result(stages=16)), "stages is 16"),
    (json.dumps(result(period_bsimcmg=0.0)), "bsimcmg period 0.0"),
    (json.dumps(result(passed=False)), "do not follow from the periods"),
    (json.dumps(result(error=-2 / 498)), "do not follow from the periods"),
    (json.dumps(result(period_vs=530e-12, period_bsimcmg=500e-12, error=0.06)), "do not follow from the periods"),
])
def test_garbled_result_is_named(tmp_path, text, fault):
    path = tmp_path / "tt.json"
    path.write_text(text)
    print(f"{path}: {text[:80]}")
    with pytest.raises(ring.RingError, match=re.escape(f"{path}: ") + ".*" + re.escape(fault)):
        ring.read_result(path)


# Whole check on the kit

def test_check_at_tt_writes_a_readable_result(osdi, build_folder, capsys):
    (build_folder / "osdi").mkdir(parents=True)
    shutil.copy(osdi, build_folder / "osdi" / "quvana_vs.osdi")
    cards.write_kit_cards(paths.MODELS / "asap7", build_folder / "models" / "asap7")
    print("running both rings at tt")

    code = ring.main(["--corner", CORNER, "-j", "2"])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    written = ring.read_result(ring.result_path(CORNER))
    assert code == (0 if written["passed"] else 1)
    assert written["command"] == "python -m quvana.char.ring --kit asap7 --corner tt"
    assert (written["vdd"], written["temperature"]) == (0.7, 25.0)

    # Print a line a model, each period as written, and the verdict last
    for kind in ring.KINDS:
        assert f"ring tt {kind}: period {written[f'period_{kind}'] / 1e-12:.3f} ps" in lines
    verdict = "pass" if written["passed"] else "MISS"
    assert lines[-1] == f"ring tt: vs {written['error']:+.2%} from bsimcmg, limit 5%: {verdict}"
    assert not [path for path in (build_folder / "ring").iterdir() if path.name != "tt.json"]


# Cards read before ngspice

def test_garbled_kit_card_stops_the_ring(build_folder, tmp_path, monkeypatch, capsys):
    fitted_cards(build_folder)
    fault = garbled_run(tmp_path, monkeypatch, "nmos_rvt")
    print(f"rings at {CORNER} with the committed VS cards and a garbled BSIM-CMG card")
    assert ring.main(["--corner", CORNER]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert re.fullmatch(f"ring: failed: {fault}\n", error)
    assert not ring.result_path(CORNER).exists()


def test_cards_not_fitted_stop_the_vs_ring(build_folder, tmp_path, monkeypatch, capsys):
    # Write the card files from a copy of the committed cards without FF/pmos_rvt
    models = tmp_path / "models"
    shutil.copytree(paths.MODELS / "asap7", models, ignore=shutil.ignore_patterns("grids"))
    (models / "FF" / "pmos_rvt.json").unlink()
    fitted_cards(build_folder, models)

    refuse_ngspice(monkeypatch)
    card = build_folder / "models" / "asap7" / "7nm_FF_vs.pm"
    print(f"rings at ff, where {card} holds {card.read_text().count('.model')} cards")
    assert ring.main(["--corner", "ff"]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert error.splitlines() == [f"ring: failed: ring vs at ff: {card}: FF/pmos_rvt is not fitted"]
