"""Fit command, compare mode and benchmark check"""

import pytest

from quvana.fit import __main__ as fit_command
from quvana.fit import benchmark
from quvana.model import parameters


def committed_card() -> dict:
    values = parameters.defaults()
    values["vt0"] = 0.3
    values["n0"] = 1.2
    return values


def test_compare_catches_1_01_percent_in_either_direction():
    print("compare: vt0 1.01% above and below")
    committed = committed_card()
    for factor in (1.0101, 0.9899):
        refit = dict(committed, vt0=committed["vt0"] * factor)
        lines = fit_command.compare(refit, committed)
        assert len(lines) == 1 and lines[0].startswith("vt0:")


def test_compare_passes_0_99_percent_in_either_direction():
    print("compare: vt0 0.99% above and below")
    committed = committed_card()
    for factor in (1.0099, 0.9901):
        assert fit_command.compare(dict(committed, vt0=committed["vt0"] * factor), committed) == []


def test_compare_names_every_differing_parameter():
    print("compare: two parameters off")
    committed = committed_card()
    refit = dict(committed, vt0=0.31, n0=1.1)
    names = [line.split(":")[0] for line in fit_command.compare(refit, committed)]
    assert names == ["vt0", "n0"]


def test_compare_of_a_committed_zero_needs_an_exact_zero():
    print("compare: committed zero")
    committed = dict(committed_card(), theta=0.0)
    assert fit_command.compare(committed, committed) == []
    lines = fit_command.compare(dict(committed, theta=1e-12), committed)
    assert lines == ["theta: refit 1e-12, committed 0 (from zero)"]


def test_a_missing_sweep_file_fails_naming_it(tmp_path):
    print("fit: missing sweep file")
    missing = tmp_path / "TT" / "nmos_rvt.npz"
    with pytest.raises(fit_command.FitError, match=str(missing)):
        fit_command.read_sweep(missing, "nmos_rvt")
    job = {"card": "nmos_rvt", "process": "TT", "sweep_file": str(missing)}
    with pytest.raises(fit_command.FitError, match=str(missing)):
        fit_command.fit_one(job)


def test_a_garbled_sweep_file_fails_naming_it(tmp_path):
    print("fit: garbled sweep file")
    garbled = tmp_path / "nmos_rvt.npz"
    garbled.write_text("not an archive")
    with pytest.raises(fit_command.FitError, match=str(garbled)):
        fit_command.read_sweep(garbled, "nmos_rvt")


def test_values_a_hair_inside_a_bound_are_written_as_the_bound():
    print("fit: snap to bounds")
    values = parameters.defaults()
    lower, upper = parameters.bounds("theta")
    values["theta"] = lower + 1e-30
    values["eta0"] = parameters.bounds("eta0")[1] - 1e-15
    values["n0"] = 1.2
    snapped = fit_command.snap_to_bounds(values)
    assert snapped["theta"] == lower
    assert snapped["eta0"] == parameters.bounds("eta0")[1]
    assert snapped["n0"] == 1.2
    assert {"theta", "eta0"} <= set(fit_command.at_bounds(snapped))


def test_budgets_just_past_the_allotment_fail():
    print("benchmark: budgets against the allotment")
    figures = {"first": {"seconds": 0.1}, "second": {"seconds": 0.2}}
    within = {"first": 1000, "second": 1300}
    past = {"first": 1000, "second": 1301}
    assert benchmark.check(within, figures, allotment=360.0) == pytest.approx(360.0)
    with pytest.raises(benchmark.BenchmarkError, match="360"):
        benchmark.check(past, figures, allotment=360.0)


def test_a_timed_stage_without_a_budget_fails_naming_it():
    print("benchmark: stage without a budget")
    with pytest.raises(benchmark.BenchmarkError, match="joint"):
        benchmark.worst_case({"cv_zero": 10}, {"cv_zero": {"seconds": 0.1}, "joint": {"seconds": 0.1}})


def test_time_call_takes_the_median_in_either_order(monkeypatch):
    print("benchmark: median of five unequal durations")
    for durations in ([5.0, 1.0, 3.0, 2.0, 4.0], [4.0, 2.0, 3.0, 1.0, 5.0]):
        clock = []
        for duration in durations:
            clock += [0.0, duration]
        ticks = iter(clock)
        monkeypatch.setattr(benchmark.time, "perf_counter", lambda: next(ticks))
        assert benchmark.time_call(lambda: None, repeats=5) == 3.0
