"""NumPy against Verilog-A agreement tests"""

import dataclasses
import math
import re

import numpy as np
import pytest

from quvana import paths, spice
from quvana.model import agreement, cards, parameters, vs

# Leakage prefactors at the lower bounds of their logarithms, a millionth of their fitted sizes or less
NO_LEAKAGE = {name: parameters.bounds(name)[0] for name in ("agidl", "aigc", "aigsd")}


# Declarations
def test_declarations_match_table():
    print("comparing", agreement.VERILOG, "and its include with the table")
    assert agreement.declaration_mismatches(agreement.compiled_text(), "va") == []


def test_changed_bound_is_caught_until_regenerated(monkeypatch):
    entry = parameters.parameter("bigc")
    print("moving the upper bound of bigc one ULP up in the table")
    changed = dataclasses.replace(entry, upper=math.nextafter(entry.upper, math.inf))
    table = tuple(changed if other is entry else other for other in parameters.PARAMETERS)
    monkeypatch.setattr(parameters, "PARAMETERS", table)
    mismatches = agreement.declaration_mismatches(agreement.compiled_text(), "va")
    print(mismatches)
    assert mismatches == [f"va: bigc range is ('[', -20.0, 20.0, ']'), the table has ('[', -20.0, {changed.upper!r}, ']')"]


def test_missing_include_fails(tmp_path):
    print("reading a module whose include is not beside it")
    source = tmp_path / "nokit.va"
    source.write_text('`include "disciplines.vams"\n`include "nokit_parameters.vams"\nmodule nokit(d);\n')
    with pytest.raises(agreement.AgreementError, match="nokit.va: included file nokit_parameters.vams not found"):
        agreement.compiled_text(source)

    print("writing in an include that is there")
    (tmp_path / "nokit_parameters.vams").write_text("parameter real nokit = 1.0 from [0.0:2.0];\n")
    assert agreement.compiled_text(source) == (
        '`include "disciplines.vams"\nparameter real nokit = 1.0 from [0.0:2.0];\n\nmodule nokit(d);\n'
    )


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("parameter real eta0 = 0.05 from", "parameter real eta0 = 0.06 from", "eta0 default"),
        ("parameter real bigc = 2.0 from [-20.0:20.0]", "parameter real bigc = 2.0 from [-20.0:21.0]", "bigc range"),
        ("parameter real bigc = 2.0 from [-20.0:20.0]", "parameter real bigc = 2.0 from [-20.0:20.0)", "bigc range"),
        ('units="1/V" *)\nparameter real bigc', 'units="V" *)\nparameter real bigc', "bigc units"),
        ("parameter real bigc", "parameter real bigcx", "table parameter bigc is not declared"),
        ("parameter real bigc", "parameter real nokit = 1.0 from [0:2];\nparameter real bigc", "nokit is not in the table"),
    ],
)
def test_planted_declaration_differences(old, new, message):
    text = agreement.compiled_text()
    assert old in text
    print("planting", repr(new))
    mismatches = agreement.declaration_mismatches(text.replace(old, new, 1), "planted.va")
    print(mismatches)
    assert any(message in line and line.startswith("planted.va") for line in mismatches)


def test_unreadable_declaration():
    print("reading a parameter statement with no range")
    text = agreement.compiled_text() + "\nparameter real broken = 1.0;\n"
    with pytest.raises(agreement.AgreementError, match="garbled.va: .* readable"):
        agreement.declaration_mismatches(text, "garbled.va")


# Comparison
def test_compare_just_past_and_inside_the_bound():
    print("comparing currents 1.01e-6 and 0.99e-6 apart, relative")
    ours = {"ids": np.array([1e-5, 1e-5])}
    assert agreement.compare(ours, {"ids": [1e-5 * (1 + 0.99e-6), 1e-5]}, ["ids"], "inside")[0].passed
    worst = agreement.compare(ours, {"ids": [1e-5, 1e-5 * (1 + 1.01e-6)]}, ["ids"], "past")[0]
    assert not worst.passed and worst.index == 1


def test_compare_floors():
    print("comparing values below the current and charge floors")
    assert agreement.compare({"igcs": [0.0]}, {"igcs": [0.99e-18]}, ["igcs"], "floor")[0].passed
    assert not agreement.compare({"igcs": [0.0]}, {"igcs": [1.01e-18]}, ["igcs"], "floor")[0].passed
    assert agreement.compare({"qb": [0.0]}, {"qb": [0.99e-24]}, ["qb"], "floor")[0].passed
    assert not agreement.compare({"qb": [0.0]}, {"qb": [1.01e-24]}, ["qb"], "floor")[0].passed


def test_compare_picks_the_worst_in_both_orders():
    print("placing the worst point first and then last")
    first = agreement.compare({"qg": [1.0, 1.0]}, {"qg": [1.1, 1.01]}, ["qg"], "first")[0]
    last = agreement.compare({"qg": [1.0, 1.0]}, {"qg": [1.01, 1.1]}, ["qg"], "last")[0]
    assert (first.index, last.index) == (0, 1)
    swapped = agreement.compare({"qg": [1.01, 1.1]}, {"qg": [1.0, 1.0]}, ["qg"], "swapped")[0]
    assert swapped.index == 1 and swapped.ratio == pytest.approx(last.ratio)


@pytest.mark.parametrize(
    "ours, theirs, message",
    [
        ({"ids": [1.0]}, {}, "device values have no 'ids'"),
        ({}, {"ids": [1.0]}, "NumPy values have no 'ids'"),
        ({"ids": [1.0, 2.0]}, {"ids": [1.0]}, "2 NumPy and 1 device values"),
        ({"ids": [1.0]}, {"ids": [float("nan")]}, "not finite"),
        ({"ids": []}, {"ids": []}, "no values"),
    ],
)
def test_compare_refuses_missing_or_garbled_values(ours, theirs, message):
    print("comparing with", message)
    with pytest.raises(agreement.AgreementError, match=f"case-x: .*{message}"):
        agreement.compare(ours, theirs, ["ids"], "case-x")


# Parameter sets for the compiled module
# The second set turns on every term that the ASAP7 cards hold at zero, with FF's fin and oxide and a
# C-V length apart from the I-V length, so each line of both implementations is compared.
EVERY_TERM = {
    "cdsb": 2e-17, "ctr": 0.05, "phitr": 0.0604, "phitail": 0.005, "nq": 1.3, "dvt0": 0.05, "deta": 0.1,
    "dn0": 0.1, "dnd": 0.05, "nd": 0.05, "kbody": 0.1, "lambdasat": 5e-9, "theta": 0.5, "tgidl": -0.005,
    "igt": 2.0, "cigc": 1.0, "dvtt": 0.05, "vsatt": 1e4, "beta2t": 0.5, "rs": 3000.0, "rd": 2000.0,
    "thetasat": 16.0, "aigsd": 1e-8, "bigsd": 0.5, "cigsd": -0.5, "vfbsd": 0.1,
    "ud": 0.3, "ucs": 0.6, "ptwg": 40.0, "ptwgt": 0.006,
    "hfin": 34e-9, "tfin": 7e-9, "eot": 0.75e-9, "xl": -0.5e-9, "lint": -2.5e-9, "dlc": 0.5e-9,
}
PARAMETER_SETS = {"defaults": {}, "every term": EVERY_TERM}


def assert_agreement(report):
    worst = max((row for rows in report.values() for row in rows), key=lambda row: row.ratio)
    for name, rows in report.items():
        print(name, " ".join(f"{row.quantity}:{row.ratio:.2g}" for row in rows))
    print(f"worst: {worst.quantity} at {worst.ratio:.3g} of the bound")
    assert len(report) == 6
    assert all(row.passed for rows in report.values() for row in rows)


@pytest.mark.parametrize("set_name", PARAMETER_SETS)
def test_agreement_with_compiled_module(osdi, set_name):
    values = parameters.check(PARAMETER_SETS[set_name], set_name)
    assert_agreement(agreement.run_agreement({1: values, -1: values}, osdi))


def test_agreement_with_committed_cards(osdi):
    by_type = {}
    for device_type, file_name in ((1, "nmos_rvt.json"), (-1, "pmos_rvt.json")):
        path = paths.ROOT / "models" / "asap7" / "TT" / file_name
        print("reading", path)
        by_type[device_type] = cards.read_fitted(path)
    assert_agreement(agreement.run_agreement(by_type, osdi))


def test_planted_differences_are_caught(osdi):
    name = "agreement-planted-n-25C"
    values = parameters.defaults()
    points = agreement.grid_points(1)
    deck = agreement.agreement_deck(name, 1, values, 25.0, points, osdi)
    result = spice.run(deck, name)
    device = agreement.device_values(result, name)
    drain, gate, source, body = agreement.reached_voltages(result, points, name).T

    # Compare the clean model
    ours = vs.evaluate(values, drain, gate, source, body, 25.0, agreement.NFIN, agreement.DRAWN_LENGTH)
    assert all(row.passed for row in agreement.compare(ours, device, agreement.CURRENTS + agreement.CHARGES, name))

    # Plant a change in one device value
    planted = dict(device, igcd=list(device["igcd"]))
    index = int(np.argmax(np.abs(planted["igcd"])))
    planted["igcd"][index] *= 1 + 2e-6
    rows = {row.quantity: row for row in agreement.compare(ours, planted, agreement.CURRENTS, name)}
    print("one igcd value 2e-6 off:", rows["igcd"])
    assert not rows["igcd"].passed and rows["igcd"].index == index

    # Plant a change in the NumPy model
    shifted = vs.evaluate(dict(values, eta0=values["eta0"] + 1e-4), drain, gate, source, body, 25.0, agreement.NFIN, agreement.DRAWN_LENGTH)
    rows = {row.quantity: row for row in agreement.compare(shifted, device, agreement.CURRENTS, name)}
    print("eta0 1e-4 higher in NumPy:", rows["ids"])
    assert not rows["ids"].passed


# Reached node voltages
def printed_voltages(points):
    return {f"v({node})": list(column) for (_, node), column in zip(agreement.TERMINALS, points.T)}


@pytest.mark.parametrize("factor, passed", [(0.99, True), (1.01, False)])
def test_reached_voltages_just_inside_and_past_the_match(factor, passed):
    print(f"moving v(g) of point 1 by {factor} of the bias match")
    points = agreement.grid_points(1)[:2]
    printed = printed_voltages(points)
    printed["v(g)"][1] += factor * agreement.BIAS_MATCH
    if passed:
        reached = agreement.reached_voltages(printed, points, "case-x")
        assert reached[1, 1] == printed["v(g)"][1]
    else:
        with pytest.raises(agreement.AgreementError, match=re.escape("case-x: point 1 reached v(g)")):
            agreement.reached_voltages(printed, points, "case-x")


@pytest.mark.parametrize("larger", [0, 1])
def test_reached_voltages_name_the_larger_offset_in_both_orders(larger):
    print("moving v(d) of point 0 and v(s) of point 1, the larger at point", larger)
    points = agreement.grid_points(1)[:2]
    printed = printed_voltages(points)
    printed["v(d)"][0] += 3e-9 if larger == 0 else 2e-9
    printed["v(s)"][1] += 3e-9 if larger == 1 else 2e-9
    node = "d" if larger == 0 else "s"
    with pytest.raises(agreement.AgreementError, match=re.escape(f"case-x: point {larger} reached v({node})")):
        agreement.reached_voltages(printed, points, "case-x")


def test_reached_voltages_refuse_missing_or_short_values():
    points = agreement.grid_points(1)[:2]
    print("reading voltages without v(b)")
    printed = printed_voltages(points)
    del printed["v(b)"]
    with pytest.raises(agreement.AgreementError, match=re.escape("case-x: ngspice printed no v(b)")):
        agreement.reached_voltages(printed, points, "case-x")

    print("reading one v(d) for two points")
    printed = printed_voltages(points)
    printed["v(d)"].pop()
    with pytest.raises(agreement.AgreementError, match=re.escape("case-x: 1 values of v(d) for 2 points")):
        agreement.reached_voltages(printed, points, "case-x")


# Count limits
# The planted node has no DC path: the fixed gmin and source steps fail on it, and only the transient
# op that the decks deselect would print a value for it.
NO_DC_PATH = "iplanted 0 floating dc 1e-6\ncplanted floating 0 1e-15\n"


@pytest.mark.parametrize("kind", ["agreement", "gummel"])
def test_planted_stall_fails_by_count(osdi, kind):
    name = f"{kind}-planted-stall"
    values = parameters.defaults()
    if kind == "agreement":
        deck = agreement.agreement_deck(name, 1, values, 25.0, agreement.grid_points(1)[:3], osdi)
    else:
        deck = agreement.gummel_deck(name, 1, values, 0.7, 25.0, agreement.gummel_offsets(), osdi)
    assert agreement.STEPPING in deck and agreement.ITERATION_LIMITS in deck
    planted = deck.replace("N1 d g s", NO_DC_PATH + "N1 d g s", 1)

    # Run the planted deck
    print("running", name, "with a node that has no DC path")
    with pytest.raises(spice.SpiceError, match=f"deck {name} .*operating point could not be simulated") as failure:
        spice.run(planted, name)
    print(failure.value)

    # Check the ladder stopped before the transient op
    (log,) = (paths.BUILD / "run").glob(f"worker-*/{name}.log")
    text = log.read_text()
    print("reading", log)
    assert "spice3 gmin stepping failed" in text and "source stepping failed" in text
    assert "Transient op started" not in text


def test_missing_module_fails(tmp_path):
    print("running the agreement with no compiled module")
    with pytest.raises(agreement.AgreementError, match="quvana_vs.osdi not found"):
        agreement.run_agreement({1: parameters.defaults()}, tmp_path / "quvana_vs.osdi")


# Gummel symmetry
@pytest.mark.parametrize("device_type", [1, -1])
@pytest.mark.parametrize("gate", [0.2, 0.7])
def test_gummel_symmetry_compiled_module(osdi, device_type, gate):
    values = parameters.check(NO_LEAKAGE, "no leakage")
    offsets = agreement.gummel_offsets()
    currents = agreement.gummel_currents_device(values, device_type * gate, 25.0, device_type, offsets, osdi)
    symmetry = agreement.gummel_symmetry(offsets, currents, "device")
    print(f"type {device_type} at V_g = {device_type * gate} V: {symmetry}")
    assert symmetry.passed


def odd_line():
    offsets = agreement.gummel_offsets()
    return offsets, offsets.copy()


@pytest.mark.parametrize("factor, passed", [(0.9, True), (1.1, False)])
def test_gummel_check_just_inside_and_past_each_limit(factor, passed):
    offsets, line = odd_line()
    step = agreement.GUMMEL_STEP
    largest = offsets[-1]
    print(f"planting even parts, slope and curvature jumps at {factor} of each limit")

    # Add an even part
    even = factor * agreement.ODD_BOUND * largest / (2 * largest**2)
    assert agreement.gummel_symmetry(offsets, line + even * offsets**2, "even").passed == passed

    # Add a slope jump, whose even part the oddness bound also sees
    kink = factor * agreement.SLOPE_BOUND / 2
    symmetry = agreement.gummel_symmetry(offsets, line + kink * np.abs(offsets), "slope")
    assert (symmetry.slope_jump <= agreement.SLOPE_BOUND) == passed
    assert not symmetry.passed

    # Add a curvature jump
    bend = factor * agreement.CURVATURE_BOUND / (4 * step)
    assert agreement.gummel_symmetry(offsets, line + bend * offsets * np.abs(offsets), "curvature").passed == passed


def test_gummel_check_refuses_short_or_garbled_samples():
    print("checking two points a side and a NaN current")
    offsets = agreement.gummel_offsets(side_points=2)
    with pytest.raises(agreement.AgreementError, match="short: Gummel samples"):
        agreement.gummel_symmetry(offsets, offsets, "short")
    offsets, line = odd_line()
    line[1] = np.nan
    with pytest.raises(agreement.AgreementError, match="nan-case: a Gummel current"):
        agreement.gummel_symmetry(offsets, line, "nan-case")
