"""Interpolation, refinement and grid files."""

import json
import math

import pytest

from quvana.char import grid
from quvana.char.grid import (GridError, RefinementError, interpolate, kit_index, load_grid, main, misses, refine,
                               save_grid, worst_check)
from quvana.kit import asap7
from quvana.liberty.cell import Table

KIT_SLEWS = [5, 10, 20, 40, 80, 160, 320]
KIT_LOADS = [5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]

# Corners all differ and no row or column is linear, so a swapped axis or a wrong interval shows
UNEVEN = Table(index_1=[10, 20, 40],
               index_2=[1, 2, 4, 8],
               values=[[1, 3, 8, 9],
                       [2, 7, 15, 20],
                       [6, 11, 30, 41]])


# Interpolation

@pytest.mark.parametrize("x1, x2, expected", [
    (30, 3, 15.75),
    (35, 6, 31.0),
    (80, 16, 129.0),
    (5, 0.5, 0.25),
    (5, 16, 1.5),
])
def test_interpolate_uneven_table(x1, x2, expected):
    print(f"interpolating at ({x1}, {x2})")
    assert interpolate(UNEVEN, x1, x2) == pytest.approx(expected, rel=1e-12, abs=1e-12)


def test_interpolate_swapped_axes_differ():
    print("interpolating at (30, 3) and at (3, 30)")
    assert interpolate(UNEVEN, 3, 30) != pytest.approx(interpolate(UNEVEN, 30, 3))


def test_interpolate_grid_points():
    for row, x1 in enumerate(UNEVEN.index_1):
        for column, x2 in enumerate(UNEVEN.index_2):
            print(f"grid point ({x1}, {x2})")
            assert interpolate(UNEVEN, x1, x2) == UNEVEN.values[row][column]


def test_interpolate_single_row():
    table = Table(index_1=[20], index_2=[1, 2, 4], values=[[3, 5, 11]])
    print("single-row table at (7, 3) and (90, 6)")
    assert interpolate(table, 7, 3) == pytest.approx(8.0)
    assert interpolate(table, 90, 6) == pytest.approx(17.0)


@pytest.mark.parametrize("table, message", [
    (Table([10, 20, 40], [1, 2, 4, 8], [[1, 3, 8, 9], [2, 7, 15, 20]]), "2 rows of values for 3 index_1 points"),
    (Table([10, 20, 40], [1, 2, 4, 8], [[1, 3, 8, 9], [2, 7, 15], [6, 11, 30, 41]]), "row 1 has 3 values"),
    (Table([10, 40, 20], [1, 2, 4, 8], UNEVEN.values), "index_1 is not increasing"),
    (Table([10, 20, 40], [], [[], [], []]), "index_2 is empty"),
    (Table([10, 20, 40], [1, 2, 4, 8], [[1, 3, 8, 9], [2, math.nan, 15, 20], [6, 11, 30, 41]]), "not a finite number"),
])
def test_interpolate_garbled_table_fails(table, message):
    print(f"garbled table: {message}")
    with pytest.raises(GridError, match=f"cell_rise.*{message}"):
        interpolate(table, 15, 3, name="cell_rise")


# Refinement on analytic functions

def analytic(function):
    calls = []

    def measure(entries):
        calls.append(list(entries))
        figures = {}
        for slew, load in entries:
            value = function(slew, load)
            figures[(slew, load)] = {"cell_rise": value, "cell_fall": 0.8 * value,
                                     "rise_transition": 1.5 * value, "fall_transition": 1.2 * value,
                                     "rise_power": 0.1, "fall_power": 0.1}
        return figures

    measure.calls = calls
    return measure


def test_refine_needs_nothing():
    measure = analytic(lambda slew, load: 3 + 0.5 * slew + 2 * load + 0.01 * slew * load)
    index_1, index_2, figures = refine(measure, KIT_SLEWS, KIT_LOADS, rounds=4)
    print(f"bilinear function: {len(index_1)} x {len(index_2)}, {len(figures)} entries measured")
    assert index_1 == KIT_SLEWS
    assert index_2 == KIT_LOADS
    assert len(measure.calls) == 1
    assert len(figures) == 49 + 84


def test_refine_along_slew_only():
    measure = analytic(lambda slew, load: 10 + 2 * load + 0.002 * slew ** 2)
    index_1, index_2, figures = refine(measure, KIT_SLEWS, KIT_LOADS, rounds=8)
    print(f"quadratic in slew: index_1 {index_1}, index_2 unchanged")
    assert index_2 == KIT_LOADS
    assert set(KIT_SLEWS) < set(index_1)
    assert misses(figures, index_1, index_2, 1.0, 0.4) == []


def test_refine_along_both_axes():
    measure = analytic(lambda slew, load: 10 + 0.002 * slew ** 2 + 0.004 * load ** 2)
    index_1, index_2, figures = refine(measure, KIT_SLEWS, KIT_LOADS, rounds=8)
    print(f"quadratic in both: {len(index_1)} x {len(index_2)}")
    assert set(KIT_SLEWS) < set(index_1)
    assert set(KIT_LOADS) < set(index_2)
    assert misses(figures, index_1, index_2, 1.0, 0.4) == []


def test_refine_measures_each_entry_once():
    measure = analytic(lambda slew, load: 10 + 0.002 * slew ** 2 + 0.004 * load ** 2)
    refine(measure, KIT_SLEWS, KIT_LOADS, rounds=8)
    measured = [entry for call in measure.calls for entry in call]
    print(f"{len(measured)} entries over {len(measure.calls)} calls")
    assert len(measured) == len(set(measured))


# Refinement at the limit

def step(grid_value, midpoint_value, table="cell_rise"):
    """Every figure at grid_value except one table at the slew midpoint 20."""
    def measure(entries):
        figures = {}
        for slew, load in entries:
            values = dict.fromkeys(grid.DELAY_TABLES, grid_value)
            if slew == 20:
                values[table] = midpoint_value
            figures[(slew, load)] = values
        return figures
    return measure


@pytest.mark.parametrize("grid_value, midpoint_value, split", [
    (101.01, 100.0, True),
    (100.99, 100.0, False),
    (98.99, 100.0, True),
    (99.01, 100.0, False),
    (10.41, 10.0, True),
    (10.39, 10.0, False),
    (9.59, 10.0, True),
    (9.61, 10.0, False),
])
def test_refine_limit(grid_value, midpoint_value, split):
    print(f"grid at {grid_value}, midpoint at {midpoint_value}: split expected {split}")
    index_1, index_2, _ = refine(step(grid_value, midpoint_value), [10, 30], [1, 3], rounds=3)
    assert index_1 == ([10, 20, 30] if split else [10, 30])
    assert index_2 == [1, 3]


@pytest.mark.parametrize("table", grid.DELAY_TABLES)
def test_refine_judges_every_timing_table(table):
    print(f"miss in {table} only")
    index_1, _, _ = refine(step(101.5, 100.0, table), [10, 30], [1, 3], rounds=3)
    assert index_1 == [10, 20, 30]


def test_refine_ignores_power():
    def measure(entries):
        return {(slew, load): {**dict.fromkeys(grid.DELAY_TABLES, 50.0), "rise_power": 9.0 if slew == 20 else 1.0}
                for slew, load in entries}
    print("miss in rise_power only")
    index_1, _, _ = refine(measure, [10, 30], [1, 3], rounds=3)
    assert index_1 == [10, 30]


def test_refine_judges_keyed_arcs():
    def measure(entries):
        figures = {}
        for slew, load in entries:
            figures[(slew, load)] = {("A", "Y", "B", "cell_fall"): 100.0 if slew == 20 else 102.0,
                                     ("B", "Y", "A", "cell_fall"): 100.0}
        return figures
    print("miss in one of two arcs")
    index_1, _, _ = refine(measure, [10, 30], [1, 3], rounds=3)
    assert index_1 == [10, 20, 30]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_check_in_both_orders(order):
    near = {"error": 0.39, "limit": 0.4, "name": "near"}
    far = {"error": 0.9, "limit": 1.0, "name": "far"}
    print(f"worst of two checks, order {order}")
    assert worst_check([near, far][::order])["name"] == "near"


# Refinement failures

def test_refine_rounds_run_out():
    measure = analytic(lambda slew, load: 10 + 0.002 * slew ** 2 + 0.004 * load ** 2)
    print("one round for a grid that needs several")
    with pytest.raises(RefinementError, match="not settled after 1 rounds"):
        refine(measure, KIT_SLEWS, KIT_LOADS, rounds=1)


def test_refine_missing_entry_fails():
    def measure(entries):
        return {entry: dict.fromkeys(grid.DELAY_TABLES, 1.0) for entry in entries if entry != (20, 3)}
    print("measure drops entry (20, 3)")
    with pytest.raises(RefinementError, match=r"no figures for entry \(20\.0, 3\)"):
        refine(measure, [10, 30], [1, 3, 5])


def test_refine_missing_table_fails():
    def measure(entries):
        figures = {entry: dict.fromkeys(grid.DELAY_TABLES, 1.0) for entry in entries}
        del figures[(30, 3)]["fall_transition"]
        return figures
    print("measure drops fall_transition at (30, 3)")
    with pytest.raises(RefinementError, match=r"entry \(30, 3\) holds timing figures"):
        refine(measure, [10, 30], [1, 3])


def test_refine_garbled_index_fails():
    print("index_1 with a repeated point")
    with pytest.raises(GridError, match="index_1 is not increasing"):
        refine(analytic(lambda slew, load: 1.0), [10, 10, 30], [1, 3])


# Grid files

def test_grid_file_round_trip(tmp_path):
    meta = {"kind": "bsimcmg", "entries_measured": 133}
    path = save_grid("INVx8_ASAP7_75t_R", "tt", [5, 7.5, 10], [5.76, 11.52], meta, root=tmp_path)
    print(f"wrote {path}")
    assert path == tmp_path / "tt" / "INVx8_ASAP7_75t_R.json"
    assert "make grids (quvana.char.grid)" in path.read_text().splitlines()[0]
    assert load_grid("INVx8_ASAP7_75t_R", "tt", root=tmp_path) == ([5, 7.5, 10], [5.76, 11.52], meta)


def test_grid_file_missing_fails(tmp_path):
    print("no grid file")
    with pytest.raises(GridError, match="tt/INVx8_ASAP7_75t_R.json: no grid file"):
        load_grid("INVx8_ASAP7_75t_R", "tt", root=tmp_path)


GOOD = {"generator": grid.GENERATOR, "cell": "INVx8_ASAP7_75t_R", "corner": "tt",
        "index_1": [5, 10], "index_2": [5.76, 11.52], "meta": {}}


@pytest.mark.parametrize("text, message", [
    ('{"generator": "make grids (quvana.char.grid)", "cell": ', "not JSON"),
    (json.dumps({key: value for key, value in GOOD.items() if key != "index_2"}), "no 'index_2' key"),
    (json.dumps({**GOOD, "index_1": [10, 5]}), "index_1 is not increasing"),
    (json.dumps({**GOOD, "index_2": "5.76, 11.52"}), "index_2 is not a list"),
    (json.dumps({**GOOD, "index_2": [5.76, "11.52"]}), "not a finite number"),
    (json.dumps({**GOOD, "cell": "INVx4_ASAP7_75t_R"}), "holds INVx4_ASAP7_75t_R at tt"),
    (json.dumps({**GOOD, "generator": "by hand"}), "generator 'by hand'"),
    (json.dumps([5, 10]), "holds a list"),
    (json.dumps({**GOOD, "meta": []}), "meta is not an object"),
])
def test_grid_file_garbled_fails(tmp_path, text, message):
    path = tmp_path / "tt" / "INVx8_ASAP7_75t_R.json"
    path.parent.mkdir()
    path.write_text(text)
    print(f"garbled grid file: {message}")
    with pytest.raises(GridError, match=f"INVx8_ASAP7_75t_R.json: .*{message}"):
        load_grid("INVx8_ASAP7_75t_R", "tt", root=tmp_path)


# Command line and kit index

def test_kit_index_of_inverter():
    index_1, index_2 = kit_index("INVx8_ASAP7_75t_R", "tt")
    print(f"kit index {index_1} by {index_2}")
    assert index_1 == KIT_SLEWS
    assert index_2 == KIT_LOADS


def test_kit_index_that_differs_fails(monkeypatch):
    kit = asap7.kit_cell("INVx8_ASAP7_75t_R", "tt")
    kit.pins[0].timing[0].tables["cell_fall"].index_2 = [1.0, 2.0]
    monkeypatch.setattr(asap7, "kit_cell", lambda cell, corner: kit)
    print("kit tables with two indices")
    with pytest.raises(GridError, match="asap7sc7p5t_INVBUF_RVT_TT.*2 timing-table indices"):
        kit_index("INVx8_ASAP7_75t_R", "tt")


@pytest.mark.parametrize("arguments, message", [
    (["INVx8_ASAP7_75t_R", "--corner", "nocorner", "--kind", "bsimcmg"], "unknown corner 'nocorner'"),
    (["INVx8_ASAP7_75t_nokit", "--corner", "tt", "--kind", "bsimcmg"], "unknown flavour suffix _nokit"),
])
def test_command_fails_with_name(capsys, tmp_path, arguments, message):
    print(f"command {' '.join(arguments)}")
    assert main(arguments + ["--root", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.json"))
