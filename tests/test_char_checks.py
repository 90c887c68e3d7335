"""Own checks of leakage and input capacitance."""

import re

import pytest

from quvana import paths, spice
from quvana.char import checks
from quvana.kit import asap7
from tests.test_kit import garbled_run

LEAKAGE = {"(A * !Y)": 300.0, "(!A * Y)": 280.0}


@pytest.fixture(autouse=True)
def build_folder(tmp_path_factory, monkeypatch):
    folder = tmp_path_factory.getbasetemp() / "checks-build"
    monkeypatch.setattr(paths, "BUILD", folder)
    return folder


# Limits

@pytest.mark.parametrize("factor, passed", [(1.1999, True), (1.2001, False), (0.8001, True), (0.7999, False)])
def test_leakage_limit(factor, passed):
    candidate = {"(A * !Y)": 300.0 * factor, "(!A * Y)": 280.0}
    rows = checks.compare(candidate, LEAKAGE, checks.LEAKAGE_LIMIT, "leakage")
    print(f"factor {factor}: {rows}")
    assert all(row[4] for row in rows) is passed


@pytest.mark.parametrize("factor, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_capacitance_limit(factor, passed):
    reference = {"A rise": 4.5, "A fall": 4.4}
    candidate = {"A rise": 4.5, "A fall": 4.4 * factor}
    rows = checks.compare(candidate, reference, checks.CAPACITANCE_LIMIT, "capacitance")
    print(f"factor {factor}: {rows}")
    assert all(row[4] for row in rows) is passed


@pytest.mark.parametrize("high_first", [True, False])
def test_worst_row_comes_first(high_first, capsys):
    errors = (1.3, 1.1) if high_first else (1.1, 1.3)
    candidate = {"(A * !Y)": 300.0 * errors[0], "(!A * Y)": 280.0 * errors[1]}
    rows = checks.compare(candidate, LEAKAGE, checks.LEAKAGE_LIMIT, "leakage")
    passed = checks.report(rows, "leakage", "pW", checks.LEAKAGE_LIMIT)
    print(capsys.readouterr().out)
    worst = "(A * !Y)" if high_first else "(!A * Y)"
    assert rows[0][0] == worst
    assert rows[0][3] == pytest.approx(0.3)
    assert not passed


# Missing and garbled figures

def test_missing_state_is_named():
    print("candidate without (!A * Y)")
    with pytest.raises(checks.CheckError, match=r"candidate has no figure for \(!A \* Y\)"):
        checks.compare({"(A * !Y)": 300.0}, LEAKAGE, checks.LEAKAGE_LIMIT, "leakage")


def test_extra_state_is_named():
    print("candidate with an extra state")
    with pytest.raises(checks.CheckError, match=r"reference has no figure for \(A\)"):
        checks.compare({**LEAKAGE, "(A)": 1.0}, LEAKAGE, checks.LEAKAGE_LIMIT, "leakage")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None])
def test_garbled_candidate_is_named(value):
    print(f"candidate figure {value!r}")
    with pytest.raises(checks.CheckError, match=r"\(A \* !Y\): candidate figure"):
        checks.compare({"(A * !Y)": value, "(!A * Y)": 280.0}, LEAKAGE, checks.LEAKAGE_LIMIT, "leakage")


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_garbled_reference_is_named(value):
    print(f"reference figure {value!r}")
    with pytest.raises(checks.CheckError, match=r"\(A \* !Y\): reference figure"):
        checks.compare(LEAKAGE, {"(A * !Y)": value, "(!A * Y)": 280.0}, checks.LEAKAGE_LIMIT, "leakage")


def test_no_figures_fail():
    print("empty figures")
    with pytest.raises(checks.CheckError, match="no figures"):
        checks.compare({}, {}, checks.LEAKAGE_LIMIT, "leakage")


# Command line

def test_missing_vs_cards_fail(capsys):
    print(f"vs cards under {paths.BUILD}, where none are built")
    assert checks.main(["INVx8_ASAP7_75t_R", "--corner", "tt"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert f"cannot run: INVx8_ASAP7_75t_R (vs at tt): missing card file {paths.BUILD}" in out
    assert out.rstrip().endswith("checks: FAIL")


# Own decks of the kit card
def own_deck(card, netlist, conditions, title, options, source, control):
    return (f"* {title}\n.include {card.path}\n{netlist.text}\n.temp {conditions.temp:g}\n.options {options} noacct\n"
            f"VDD vdd 0 {conditions.vdd:g}\nVSS vss 0 0\nVIN a 0 {source}\nX1 vss vdd a y {netlist.name}\n"
            f".control\npre_osdi {card.osdi}\n{control}\n.endc\n.end\n")


def own_figures(cell, corner):
    """Leakage (pW) at each input level and pin capacitance (fF) of each edge of a one-input cell, by plain decks."""
    card = asap7.card(asap7.flavour(cell), corner, "bsimcmg")
    netlist = asap7.cell_netlist(cell)
    assert netlist.ports == ["VSS", "VDD", "A", "Y"]
    conditions = asap7.corner_of(corner)
    vdd = conditions.vdd

    # Hold A low, then high
    # Converge currents to 10 fA. ngspice's default tolerances read INVx8 0.22% high with A low.
    control = f"op\nlet low = -i(vdd)\nprint low\nalter vin dc={vdd}\nop\nlet high = -i(vdd)\nprint high"
    deck = own_deck(card, netlist, conditions, f"{cell} leakage", "abstol=1e-14 vntol=1e-9", "0", control)
    currents = spice.run(deck, f"{cell} own leakage", expect=["low", "high"], cache=False)

    # Ramp A up and down, 300 ps apart, and take the charge of each swing
    # The charge over a whole settled swing does not depend on the edge's shape, so a linear ramp will do.
    ramp = f"PWL(0 0 10p 0 16p {vdd} 310p {vdd} 316p 0)"
    control = ("tran 0.1p 610p 0 0.1p\nmeas tran rise integ i(vin) from=0 to=310p\n"
               "meas tran fall integ i(vin) from=310p to=610p")
    deck = own_deck(card, netlist, conditions, f"{cell} pin charge", "reltol=1e-5", ramp, control)
    charges = spice.run(deck, f"{cell} own pin charge", expect=["rise", "fall"], cache=False)

    return {
        ("leakage", "(!A * Y)"): vdd * currents["low"][0] * 1e12,
        ("leakage", "(A * !Y)"): vdd * currents["high"][0] * 1e12,
        ("capacitance", "A rise"): -charges["rise"][0] / vdd * 1e15,
        ("capacitance", "A fall"): charges["fall"][0] / vdd * 1e15,
    }


FIGURE_LINE = re.compile(r"^(leakage|capacitance) INVx8_ASAP7_75t_R tt (.+): (\S+) (?:pW|fF) against (\S+) ")

# Printed figures carry four decimals. A linear ramp moves the pin charge of the kit's driver waveform by 0.003%.
OWN_MATCH = {"leakage": 1e-5, "capacitance": 1e-3}


def test_bsimcmg_against_itself_passes(capsys):
    print("BSIM-CMG judged against BSIM-CMG")
    assert checks.main(["INVx8_ASAP7_75t_R", "--corner", "tt", "--kind", "bsimcmg"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "leakage INVx8_ASAP7_75t_R tt: 2 of 2 within 20%" in out
    assert "capacitance INVx8_ASAP7_75t_R tt: 2 of 2 within 5%" in out
    printed = {}
    for line in out.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            printed[match.group(1), match.group(2)] = (float(match.group(3)), float(match.group(4)))

    print("the same figures from the test's own leakage and pin-charge decks")
    own = own_figures("INVx8_ASAP7_75t_R", "tt")
    assert sorted(printed) == sorted(own)
    for key, value in own.items():
        candidate, reference = printed[key]
        print(f"  {key[0]} {key[1]}: checks {candidate:.4f} and {reference:.4f}, own deck {value:.4f}")
        assert candidate == pytest.approx(value, rel=OWN_MATCH[key[0]]), key
        assert reference == pytest.approx(value, rel=OWN_MATCH[key[0]]), key


# Garbled kit cards
@pytest.mark.parametrize("check, card", [("leakage", "nmos_rvt"), ("capacitance", "pmos_rvt")])
def test_garbled_kit_card_stops_the_check(tmp_path, monkeypatch, capsys, check, card):
    fault = garbled_run(tmp_path, monkeypatch, card)
    print(f"{check} of INVx8_ASAP7_75t_R at tt, BSIM-CMG against BSIM-CMG")
    assert checks.main(["INVx8_ASAP7_75t_R", "--corner", "tt", "--kind", "bsimcmg", "--check", check]) == 1
    out = capsys.readouterr().out
    print(out)
    lines = out.splitlines()
    assert re.fullmatch(f"{check} INVx8_ASAP7_75t_R tt: cannot run: {fault}", lines[-2])
    assert lines[-1] == "checks: FAIL"
