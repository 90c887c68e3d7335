"""Characterisation to Liberty."""

import itertools
import os
import re
import subprocess
import sys

import pytest

from quvana import paths
from quvana.char import characterise, measure
from quvana.char.__main__ import main
from quvana.liberty.header import Parser
from quvana.liberty.writer import model_comment
from quvana.paths import shown
from tests.test_kit import fitted_cards, garbled_run, refuse_ngspice

INVERTER = "INVx8_ASAP7_75t_R"
INDEX_1 = [10.0, 40.0]
INDEX_2 = [5.76, 23.04]


@pytest.fixture(autouse=True)
def build_folder(tmp_path_factory, monkeypatch):
    folder = tmp_path_factory.getbasetemp() / "char-build"
    monkeypatch.setattr(paths, "BUILD", folder)
    return folder


def entry_figures(delay):
    """Figures of every entry of the test index, with all delays at delay."""
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    return {entry: {name: delay for name in names} for entry in itertools.product(INDEX_1, INDEX_2)}


# Arcs from side states

def test_one_side_state_gives_a_plain_arc():
    measured = [({"B": 1}, "negative_unate", entry_figures(10.0))]
    arcs, powers = characterise.pin_groups(["A", "B"], "A", measured, INDEX_1, INDEX_2)
    print(f"NAND2-like A: {[(arc.timing_sense, arc.when) for arc in arcs]}")
    assert [(arc.timing_sense, arc.when, arc.sdf_cond) for arc in arcs] == [("negative_unate", None, None)]
    assert [power.when for power in powers] == [None]


@pytest.mark.parametrize("slow_first", [True, False])
def test_plain_arc_carries_the_slowest_state(slow_first):
    slow = ({"B1": 1, "B2": 0}, "negative_unate", entry_figures(30.0))
    fast = ({"B1": 0, "B2": 1}, "negative_unate", entry_figures(20.0))
    measured = [slow, fast] if slow_first else [fast, slow]
    arcs, powers = characterise.pin_groups(["A", "B1", "B2"], "A", measured, INDEX_1, INDEX_2)
    print(f"slow state first: {slow_first}; arcs {[(arc.when, arc.cell_rise.values[0][0]) for arc in arcs]}")

    # Write one arc a state, then the plain arc with the slow state's tables
    assert [arc.when for arc in arcs[:2]] == [
        "(B1 * !B2)" if slow_first else "(!B1 * B2)",
        "(!B1 * B2)" if slow_first else "(B1 * !B2)",
    ]
    assert arcs[2].when is None and arcs[2].timing_sense == "negative_unate"
    assert arcs[2].cell_rise.values == [[30.0, 30.0], [30.0, 30.0]]
    assert [power.when for power in powers] == [arc.when for arc in arcs[:2]]


def test_non_unate_pair_splits_without_a_plain_arc():
    measured = [({"B": 0}, "positive_unate", entry_figures(20.0)), ({"B": 1}, "negative_unate", entry_figures(25.0))]
    arcs, _ = characterise.pin_groups(["A", "B"], "A", measured, INDEX_1, INDEX_2)
    print(f"XOR-like A: {[(arc.timing_sense, arc.when, arc.sdf_cond) for arc in arcs]}")
    assert [(arc.timing_sense, arc.when, arc.sdf_cond) for arc in arcs] == [
        ("positive_unate", "!B", "~B"),
        ("negative_unate", "B", "B"),
    ]


def test_table_rows_follow_index_1():
    figures = {(slew, load): {"cell_rise": slew + load / 100} for slew, load in itertools.product(INDEX_1, INDEX_2)}
    table = characterise.table(figures, "cell_rise", INDEX_1, INDEX_2)
    print(f"table rows {table.values}")
    assert table.values == [[10.0576, 10.2304], [40.0576, 40.2304]]


# Whole cell

def read_cell(path):
    return Parser(path.read_text(), path).parse_one()


def test_inverter_library(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "cell_index", lambda cell, corner: (INDEX_1, INDEX_2))
    path = characterise.characterise(INVERTER, "tt", "bsimcmg", tmp_path / "INVx8.lib")
    print(f"wrote {path}")
    cell = read_cell(path)

    # Compare the written figures with the measurements themselves
    bench = measure.Bench(INVERTER, "tt", "bsimcmg")
    figures = measure.measure_entries(bench, "A", "Y", {}, list(itertools.product(INDEX_1, INDEX_2)))
    rise, fall = measure.pin_capacitance(bench, "A")
    pins = {pin.names[0]: pin for pin in cell.subgroups("pin")}
    output = pins["Y"]
    assert output.attribute("function")[1] == "!A"
    timing = output.subgroups("timing")
    assert len(timing) == 1
    assert timing[0].attribute("timing_sense")[1] == "negative_unate"
    written = timing[0].subgroups("cell_rise")[0].complex_attribute("values")[1]
    print(f"cell_rise rows {written}")
    measured = [[figures[(slew, load)]["cell_rise"] for load in INDEX_2] for slew in INDEX_1]
    for row, expected in zip(written, measured):
        assert [float(value) for value in row.split(",")] == pytest.approx(expected, rel=1e-5)
    assert float(pins["A"].attribute("rise_capacitance")[1]) == pytest.approx(rise, rel=1e-5)
    assert float(pins["A"].attribute("fall_capacitance")[1]) == pytest.approx(fall, rel=1e-5)
    whens = [group.attribute("when")[1] for group in cell.subgroups("leakage_power")]
    assert whens == ["(A * !Y)", "(!A * Y)"]


def test_bsimcmg_library_has_its_own_folder(monkeypatch):
    monkeypatch.setattr(characterise, "cell_index", lambda cell, corner: (INDEX_1, INDEX_2))
    vs_path = characterise.library_path(INVERTER, "tt")
    vs_path.unlink(missing_ok=True)
    path = characterise.characterise(INVERTER, "tt", "bsimcmg")
    print(f"bsimcmg wrote {path}; VS path {vs_path}")
    assert path == paths.BUILD / "lib" / "bsimcmg" / "tt" / f"{INVERTER}.lib"
    assert not vs_path.exists()

    # Name the model on the first line
    card = measure.Bench(INVERTER, "tt", "bsimcmg").card
    first = path.read_text().splitlines()[0]
    print(first)
    assert first == model_comment(card)
    assert first == f"/* model: bsimcmg, cards {shown(card.path)}, module {shown(card.osdi)} */"


# Command line

def test_unknown_cell_leaves_no_file(tmp_path, capsys):
    out = tmp_path / "stale.lib"
    out.write_text("stale\n")
    print("cell nokit_ASAP7_75t_R over a stale file")
    assert main(["nokit_ASAP7_75t_R", "--corner", "tt", "--kind", "bsimcmg", "--out", str(out)]) == 1
    assert "nokit_ASAP7_75t_R" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_corner_is_named(tmp_path, capsys):
    out = tmp_path / "INVx8.lib"
    print("corner nocorner")
    assert main([INVERTER, "--corner", "nocorner", "--kind", "bsimcmg", "--out", str(out)]) == 1
    assert "nocorner" in capsys.readouterr().err
    assert not out.exists()


def test_missing_vs_cards_are_named(tmp_path, capsys):
    out = tmp_path / "INVx8.lib"
    print(f"vs cards under {paths.BUILD}, where none are built")
    assert main([INVERTER, "--corner", "tt", "--kind", "vs", "--out", str(out)]) == 1
    assert f"missing card file {paths.BUILD}" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_kit_writes_nothing(tmp_path, capsys):
    out = tmp_path / "INVx8.lib"
    before = sorted(paths.BUILD.rglob("*")) if paths.BUILD.exists() else []
    print("kit nokit")
    assert main([INVERTER, "--kit", "nokit", "--corner", "tt", "--kind", "bsimcmg", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "nokit" in error and len(error.splitlines()) == 1
    assert not list(tmp_path.iterdir())
    assert (sorted(paths.BUILD.rglob("*")) if paths.BUILD.exists() else []) == before


def test_unwritable_build_folder_gives_one_line(tmp_path):
    build = tmp_path / "build"
    build.write_text("a plain file where the build folder should be\n")
    path = build / "lib" / "bsimcmg" / "tt" / f"{INVERTER}.lib"
    print(f"build folder {build} is a plain file")
    result = subprocess.run(
        [sys.executable, "-m", "quvana.char", INVERTER, "--corner", "tt", "--kind", "bsimcmg"],
        capture_output=True, text=True, cwd=paths.ROOT,
        env={**os.environ, "QUVANA_BUILD": str(build), "PYTHONPATH": str(paths.ROOT)},
    )
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stderr.splitlines() == [f"char: failed: {path}: Not a directory"]
    assert [entry.name for entry in tmp_path.iterdir()] == ["build"] and build.is_file()


# Cards read before ngspice

def test_garbled_kit_card_stops_a_bsimcmg_run(tmp_path, monkeypatch, capsys):
    fault = garbled_run(tmp_path, monkeypatch, "nmos_rvt")
    out = tmp_path / "INVx8.lib"
    print(f"char {INVERTER} at tt with BSIM-CMG")
    assert main([INVERTER, "--corner", "tt", "--kind", "bsimcmg", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert re.fullmatch(f"char: failed: {fault}\n", error)
    assert not out.exists()


def test_cards_not_fitted_stop_a_vs_run(tmp_path, monkeypatch, capsys):
    written = fitted_cards(paths.BUILD)
    refuse_ngspice(monkeypatch)
    cell = "INVx8_ASAP7_75t_SL"
    out = tmp_path / "INVx8.lib"
    card = paths.BUILD / "models" / "asap7" / "7nm_FF_vs.pm"
    print(f"char {cell} at ff, where {card} holds {card.read_text().count('.model')} cards")
    assert card in written
    assert main([cell, "--corner", "ff", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert error.splitlines() == [f"char: failed: {cell} (vs at ff): {card}: {unfitted('slvt')}"]
    assert not out.exists()


def unfitted(threshold: str) -> str:
    """The message that names the FF cards of a threshold without a committed fitted file."""
    missing = [f"FF/{card}" for card in (f"nmos_{threshold}", f"pmos_{threshold}")
               if not (paths.ROOT / "models" / "asap7" / "FF" / f"{card}.json").exists()]
    assert missing, f"both FF {threshold} cards are fitted, so no ff run lacks its cards"
    return " and ".join(missing) + (" are" if len(missing) > 1 else " is") + " not fitted"
