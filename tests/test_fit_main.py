"""Fit command, compare mode and benchmark check"""

from concurrent.futures import Future

import numpy as np
import pytest

from quvana import paths
from quvana.fit import __main__ as fit_command
from quvana.fit import benchmark
from quvana.model import cards, parameters
from tests.made_up_kit import made_up_kit
from tests.model_sweep import model_sweep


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


def test_a_missing_sweep_file_fails_naming_it(monkeypatch, tmp_path):
    print("fit: missing sweep file")
    missing = tmp_path / "TT" / "nmos_rvt.npz"
    with pytest.raises(fit_command.FitError, match=str(missing)):
        fit_command.read_sweep(missing, "nmos_rvt")

    print("fit: a sweep that leaves no file")
    monkeypatch.setattr(fit_command, "sweep_card", lambda *arguments: missing)
    job = {"card": "nmos_rvt", "process": "TT", "temperatures": (25.0,), "vdd": 0.7, "jobs": 1}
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


def test_a_sweep_of_the_other_variant_fails_naming_it(tmp_path, truth):
    print("fit: the kit card's sweep read where the intrinsic copy's is expected")
    path = tmp_path / "nmos_rvt.npz"
    np.savez(path, **model_sweep(truth))
    fit_command.read_sweep(path, "nmos_rvt", "kit")
    with pytest.raises(fit_command.FitError, match="holds the kit card, not the intrinsic card"):
        fit_command.read_sweep(path, "nmos_rvt", "intrinsic")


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


class RefusingExecutor:
    """Records the jobs handed to the pool and fails each one, so that nothing is fitted."""

    def __init__(self, max_workers):
        self.max_workers = max_workers
        RefusingExecutor.created.append(self)
        self.jobs = []

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def submit(self, function, job):
        self.jobs.append(job)
        future = Future()
        future.set_exception(fit_command.FitError(f"{job['card']}: nokit"))
        return future


def test_the_cores_come_from_quvana_jobs_unless_given(monkeypatch, tmp_path, capsys):
    print("fit: QUVANA_JOBS=3 and no -j")
    monkeypatch.setattr(fit_command, "ProcessPoolExecutor", RefusingExecutor)
    RefusingExecutor.created = []
    monkeypatch.setenv("QUVANA_JOBS", "3")
    arguments = ["--process", "TT", "--card", "nmos_rvt", "--card", "pmos_rvt", "--out", str(tmp_path / "out")]
    assert fit_command.main(arguments) == 1
    (pool,) = RefusingExecutor.created
    assert pool.max_workers == 2
    assert [(job["cores"], job["jobs"]) for job in pool.jobs] == [(3, 1), (3, 1)]
    assert "on 3 cores: 2 processes, 1 ngspice workers a card" in capsys.readouterr().out
    assert not (tmp_path / "out").exists()

    print("fit: -j 1 over QUVANA_JOBS=3")
    RefusingExecutor.created = []
    assert fit_command.main(arguments + ["-j", "1"]) == 1
    assert RefusingExecutor.created[0].max_workers == 1

    print("fit: QUVANA_JOBS=none")
    monkeypatch.setenv("QUVANA_JOBS", "none")
    assert fit_command.main(arguments) == 1
    assert "QUVANA_JOBS='none'" in capsys.readouterr().err

    print("fit: -j 0")
    with pytest.raises(SystemExit):
        fit_command.main(arguments + ["-j", "0"])


def test_a_card_that_cannot_be_written_leaves_no_card(monkeypatch, tmp_path):
    print("fit: one good card and one out of bounds")
    monkeypatch.setattr(fit_command, "RUN_LOGS", tmp_path / "logs")
    good = committed_card()
    bad = dict(committed_card(), n0=parameters.bounds("n0")[1] * 2.0)
    meta = {"generator": fit_command.GENERATOR}
    results = [
        {"card": "nmos_rvt", "process": "TT", "values": good, "meta": meta, "run": {}},
        {"card": "pmos_rvt", "process": "TT", "values": bad, "meta": meta, "run": {}},
    ]
    with pytest.raises(cards.CardError, match="n0"):
        fit_command.write_results(results, tmp_path / "out")
    assert list((tmp_path / "out").rglob("*.json")) == []
    assert not (tmp_path / "logs").exists()

    print("fit: both cards good")
    results[1]["values"] = good
    written = fit_command.write_results(results, tmp_path / "out")
    assert sorted(path.name for path in (tmp_path / "out" / "TT").iterdir()) == ["nmos_rvt.json", "pmos_rvt.json"]
    assert written["pmos_rvt"] == tmp_path / "out" / "TT" / "pmos_rvt.json"
    assert (tmp_path / "logs" / "TT" / "pmos_rvt.run.json").is_file()


# Input errors of the command


def fit_fails(monkeypatch, capsys, tmp_path, process, card) -> str:
    """Fit one card at 25 C from the made-up kit; it must fail in one line and write no card, sweep or run log."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    monkeypatch.setattr(fit_command, "RUN_LOGS", tmp_path / "build" / "fit")
    out = tmp_path / "out"
    assert fit_command.main(["--process", process, "--card", card, "--out", str(out), "--temperature", "25",
                             "-j", "1"]) == 1
    failures = [line for line in capsys.readouterr().err.splitlines() if line.startswith("fit failed: ")]
    print(f"  {failures}")
    assert len(failures) == 1
    assert not out.exists()
    assert not (tmp_path / "build" / "sweeps").exists() and not (tmp_path / "build" / "fit").exists()
    return failures[0]


@pytest.mark.parametrize("old, new, fault", [
    (".model nmos_rvt bsimcmg_va type = 1 ", ".model nmos_rvt bsimcmg_va type =",
     "line 99: unreadable text 'type =' in card nmos_rvt"),
    ("phig    = 4.372", "phig    = four", "line 108: value 'four' of phig in card nmos_rvt is not a number"),
    ("phig    = 4.372", "phig    = 4.3x72", "line 108: value '4.3x72' of phig in card nmos_rvt is not a number"),
])
def test_the_fit_stops_on_a_garbled_card(monkeypatch, capsys, tmp_path, old, new, fault):
    print(f"fit: TT nmos_rvt with {new!r} in its card")
    model_file = made_up_kit(tmp_path / "kit", old, new)
    line = fit_fails(monkeypatch, capsys, tmp_path, "TT", "nmos_rvt")
    assert line == f"fit failed: nmos_rvt: kit sweep failed: {model_file} {fault}"


def test_the_fit_stops_on_a_missing_corner_file(monkeypatch, capsys, tmp_path):
    print("fit: FF nmos_rvt from a kit with the TT model file only")
    model_file = made_up_kit(tmp_path / "kit")
    line = fit_fails(monkeypatch, capsys, tmp_path, "FF", "nmos_rvt")
    assert line == f"fit failed: nmos_rvt: kit sweep failed: kit file {model_file.with_name('7nm_FF.pm')} not found"


def test_the_fit_stops_on_a_card_that_the_kit_lacks(monkeypatch, capsys, tmp_path):
    print("fit: TT nmos_nokit")
    model_file = made_up_kit(tmp_path / "kit")
    line = fit_fails(monkeypatch, capsys, tmp_path, "TT", "nmos_nokit")
    assert line == f"fit failed: nmos_nokit: kit sweep failed: card 'nmos_nokit' not found in {model_file}"
