"""Own checks of leakage and input capacitance."""

import pytest

from quvana import paths
from quvana.char import checks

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


def test_bsimcmg_against_itself_passes(capsys):
    print("BSIM-CMG judged against BSIM-CMG")
    assert checks.main(["INVx8_ASAP7_75t_R", "--corner", "tt", "--kind", "bsimcmg"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "leakage INVx8_ASAP7_75t_R tt: 2 of 2 within 20%" in out
    assert "capacitance INVx8_ASAP7_75t_R tt: 2 of 2 within 5%" in out
