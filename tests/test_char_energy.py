"""Full-cycle energy check."""

import re
from pathlib import Path

import pytest

from quvana import paths
from quvana.char import characterise, energy, measure
from quvana.kit.asap7 import Card, CellNetlist
from quvana.liberty.cell import Table
from quvana.liberty.header import LibertyError
from tests.test_kit import garbled_run

CASES = Path(__file__).parent / "cases"
INVERTER = "INVx8_ASAP7_75t_R"
CORNER = "tt"
VDD = 0.7

# Internal capacitance of tests/cases/switch_inverter.sp
INTERNAL_FF = 2.0

TABLE = re.compile(
    r'(?P<head>(?P<kind>rise_power|fall_power) \(\w+\) \{\s*index_1 \("(?P<index_1>[^"]*)"\);\s*'
    r'index_2 \("(?P<index_2>[^"]*)"\);\s*values \()(?P<values>.*?)(?P<tail>\);\s*\})',
    re.S,
)


@pytest.fixture(scope="module", autouse=True)
def build_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("energy-build")
    original = paths.BUILD
    paths.BUILD = folder
    yield folder
    paths.BUILD = original


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """INVx8 at tt characterised with BSIM-CMG on the corners of its own index."""
    index_1, index_2 = characterise.cell_index(INVERTER, CORNER)
    corners = ([min(index_1), max(index_1)], [min(index_2), max(index_2)])
    print(f"characterising {INVERTER} with bsimcmg on slews {corners[0]} ps and loads {corners[1]} fF")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "cell_index", lambda cell, corner: corners)
        path = tmp_path_factory.mktemp("energy-lib") / f"{INVERTER}.lib"
        return characterise.characterise(INVERTER, CORNER, "bsimcmg", out=path)


@pytest.fixture(scope="module")
def small_point(library):
    group = energy.cell_group(library, INVERTER)
    _, _, _, _, rise, _ = energy.power_groups(group, library)[0]
    return energy.corner_points(rise)[0]


def numbers(text):
    return [float(word) for word in text.split(",")]


def patched(source, target, change):
    """Copy of a Liberty file with change(kind, slew, load, value) applied to every power entry."""
    def rewrite(match):
        slews = numbers(match["index_1"])
        loads = numbers(match["index_2"])
        rows = [numbers(row) for row in re.findall(r'"([^"]*)"', match["values"])]
        values = [[change(match["kind"], slew, load, value) for load, value in zip(loads, row)]
                  for slew, row in zip(slews, rows)]
        lines = ", \\\n".join('            "' + ", ".join(f"{value:.9g}" for value in row) + '"' for row in values)
        return f"{match['head']} \\\n{lines} \\\n          {match['tail']}"

    text, count = TABLE.subn(rewrite, Path(source).read_text())
    assert count == 2, f"{source}: found {count} power tables"
    Path(target).write_text(text)
    return target


def errors(results):
    return [(point.slew, point.load, round(point.error, 4), point.passed) for point in results]


# Characterised library

def test_characterised_library_passes(library):
    results = energy.check_energy(library, INVERTER, CORNER)
    passed = energy.report(results, "bsimcmg library")
    assert len(results) == 2
    assert passed


def test_falling_edge_load_energy_is_caught(library, tmp_path):
    # Take C * VDD^2 off the falling edge too, as a writer that takes the load energy off both edges would
    def change(kind, slew, load, value):
        return value - load * VDD ** 2 if kind == "fall_power" else value

    path = patched(library, tmp_path / "fall_minus_load.lib", change)
    results = energy.check_energy(path, INVERTER, CORNER)
    passed = energy.report(results, "fall less CV2")
    assert not passed
    assert not any(point.passed for point in results)


def test_doubled_rise_power_is_caught(library, tmp_path, small_point):
    path = patched(library, tmp_path / "rise_doubled.lib",
                   lambda kind, slew, load, value: 2 * value if kind == "rise_power" else value)
    results = energy.check_energy(path, INVERTER, CORNER, points=[small_point])
    passed = energy.report(results, "rise doubled")
    assert not passed


@pytest.mark.parametrize("factor, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_energy_limit(library, tmp_path, small_point, factor, passed):
    slew, load = small_point
    cycle = energy.cycle_energy(INVERTER, CORNER, "A", "Y", slew, load)
    group = energy.cell_group(library, INVERTER)
    _, _, _, _, _, fall = energy.power_groups(group, library)[0]
    fall_power = fall.values[0][0]

    # Set rise_power so that the sum lands at factor times the cycle
    rise_power = factor * cycle - fall_power - load * VDD ** 2
    path = patched(library, tmp_path / f"limit_{factor}.lib",
                   lambda kind, entry_slew, entry_load, value:
                   rise_power if (kind, entry_slew, entry_load) == ("rise_power", slew, load) else value)
    results = energy.check_energy(path, INVERTER, CORNER, points=[small_point])
    print(f"factor {factor}: {errors(results)}")
    assert energy.report(results, f"factor {factor}") is passed


@pytest.mark.parametrize("worst_first", [True, False])
def test_report_names_the_worst_point(worst_first, capsys):
    points = [energy.EnergyPoint("A", "Y", None, 5.0, 5.76, 1.0, 0.0, 2.8224, 4.0),
              energy.EnergyPoint("A", "Y", None, 320.0, 368.64, 1.6, -0.3, 180.6336, 170.0)]
    points = points if worst_first else points[::-1]
    passed = energy.report(points, "order")
    out = capsys.readouterr().out
    print(out)
    assert not passed
    assert "1 of 2 within 5%, worst 7.02%" in out


def test_corner_points_take_least_and_greatest():
    table = Table([5.0, 40.0, 320.0], [5.76, 368.64], [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]])
    print(f"corners of {table.index_1} x {table.index_2}")
    assert energy.corner_points(table) == [(5.0, 5.76), (320.0, 368.64)]


# Cycle energy against hand calculations

def test_switch_inverter_cycle_is_its_capacitance():
    path = CASES / "switch_inverter.sp"
    netlist = CellNetlist("SWINV", ["VSS", "VDD", "A", "Y"], path.read_text(), path)
    card = Card(None, None, "none", "none", "fixture")
    bench = measure.Bench(INVERTER, CORNER, "bsimcmg", netlist=netlist, card=card)
    load = 20.0
    found = energy.bench_cycle_energy(bench, "A", "Y", 10.0, load)

    # Charge the internal and load capacitance from VDD once a cycle; the switches never overlap
    hand = (INTERNAL_FF + load) * VDD ** 2
    print(f"switch inverter: {found:.6f} fJ against {hand:.6f} fJ")
    assert found == pytest.approx(hand, rel=1e-3)


def test_kit_inverter_cycle_is_near_its_load():
    load = 368.64
    found = energy.cycle_energy(INVERTER, CORNER, "A", "Y", 320.0, load)

    # A large load's C * VDD^2 carries all but a little short-circuit and internal energy
    hand = load * VDD ** 2
    print(f"INVx8 at 320 ps and {load} fF: {found:.4f} fJ against C * VDD^2 {hand:.4f} fJ")
    assert hand < found < 1.02 * hand


# Missing and garbled input

def test_missing_liberty_is_named(tmp_path, capsys):
    missing = tmp_path / "absent.lib"
    code = energy.main([INVERTER, "--corner", CORNER, "--lib", str(missing)])
    out = capsys.readouterr().out
    print(out)
    assert code == 1
    assert f"{missing}: no such Liberty file" in out
    assert "energy: FAIL" in out


def test_missing_table_is_named(library, tmp_path):
    text = re.sub(r"fall_power \(\w+\) \{.*?\);\s*\}", "", library.read_text(), flags=re.S)
    path = tmp_path / "no_fall_power.lib"
    path.write_text(text)
    print(f"{path} without fall_power")
    with pytest.raises(energy.EnergyError, match=r"has 0 fall_power tables"):
        energy.check_energy(path, INVERTER, CORNER)


def test_missing_power_group_is_named(library, tmp_path):
    text = re.sub(r"internal_power \(\) \{.*?fall_power.*?\}\s*\}", "", library.read_text(), flags=re.S)
    path = tmp_path / "no_internal_power.lib"
    path.write_text(text)
    print(f"{path} without internal_power")
    with pytest.raises(energy.EnergyError, match=r"no internal_power group"):
        energy.check_energy(path, INVERTER, CORNER)


def test_missing_cell_is_named(library):
    print(f"{library} asked for INVx8_ASAP7_75t_SL")
    with pytest.raises(energy.EnergyError, match=r"0 cell groups named INVx8_ASAP7_75t_SL"):
        energy.check_energy(library, "INVx8_ASAP7_75t_SL", CORNER)


def test_garbled_liberty_is_named(library, tmp_path):
    path = tmp_path / "truncated.lib"
    path.write_text(library.read_text()[:2000])
    print(f"{path} cut at 2000 characters")
    with pytest.raises(LibertyError, match=re.escape(str(path))):
        energy.check_energy(path, INVERTER, CORNER)


@pytest.mark.parametrize("when, state", [("!B", {"B": 0}), ("(!B * C)", {"B": 0, "C": 1})])
def test_side_state_of_when(when, state):
    print(f"when {when}")
    assert energy.side_state_of(when, ["A", "B", "C"], "A", "cell.lib") == state


@pytest.mark.parametrize("when", ["(B + C)", "(A * !B)", "(!D)"])
def test_garbled_when_is_named(when):
    print(f"when {when}")
    with pytest.raises(energy.EnergyError, match=re.escape(f"cell.lib: when {when!r}")):
        energy.side_state_of(when, ["A", "B", "C"], "A", "cell.lib")


@pytest.mark.parametrize("slew, load", [(0.0, 5.76), (5.0, -1.0), (float("nan"), 5.76)])
def test_bad_entry_is_named(slew, load):
    print(f"cycle at slew {slew} load {load}")
    with pytest.raises(measure.MeasureError, match=re.escape(f"entry ({slew}, {load})")):
        energy.cycle_energy(INVERTER, CORNER, "A", "Y", slew, load)


def test_unknown_related_pin_is_named():
    print("cycle from pin Q")
    with pytest.raises(measure.MeasureError, match="Q is not an input"):
        energy.cycle_energy(INVERTER, CORNER, "Q", "Y", 5.0, 5.76)


# Garbled kit cards

def test_garbled_kit_card_stops_the_cycle_runs(tmp_path, monkeypatch, capsys):
    fault = garbled_run(tmp_path, monkeypatch, "pmos_rvt")
    monkeypatch.setattr(energy, "cell_group", lambda path, cell: None)
    print(f"energy of {INVERTER} at {CORNER}, its written cell taken as read")
    assert energy.main([INVERTER, "--corner", CORNER]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert re.fullmatch(f"energy {INVERTER} {CORNER}: cannot run: {fault}", lines[-2])
    assert lines[-1] == "energy: FAIL"
