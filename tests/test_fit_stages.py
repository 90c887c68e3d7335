"""Fit stages on a sweep made by the VS model itself"""

import numpy as np
import pytest

from quvana.fit import errors, gate, split, stages
from quvana.model import parameters, vs
from quvana.report import device_fit
from tests.model_sweep import TRUE_THRESHOLD, model_sweep


def threshold_stage() -> stages.Stage:
    groups = (stages.Group("ids", stages.IDVG, region="below"),) + stages.above(stages.IDVG)
    return stages.Stage("channel_low", "threshold only", ("vt0",), groups, stride=1)


def test_stacked_evaluation_equals_the_model_functions(truth, sweep):
    print("stages: one stacked evaluate call against vs.evaluate and vs.capacitances")
    chosen = slice(0, 40)
    currents, capacitances = errors.model_values(
        truth, (sweep["vgs"], sweep["vds"], sweep["temperature"]),
        (sweep["cv_vgs"][chosen], sweep["cv_vds"][chosen], sweep["cv_temperature"][chosen]), 1,
    )
    direct = vs.evaluate(truth, sweep["vds"], sweep["vgs"], 0.0, 0.0, sweep["temperature"])
    expected = vs.capacitances(truth, sweep["cv_vds"][chosen], sweep["cv_vgs"][chosen], 0.0, 0.0,
                               sweep["cv_temperature"][chosen])
    assert np.array_equal(currents["ids"], direct["ich"])
    for name in errors.CAPACITANCES:
        assert np.array_equal(capacitances[name], expected[name])


def test_a_stage_recovers_a_planted_threshold(sweep):
    print("stages: vt0 from the default back to the planted 0.3 V")
    targets = stages.Targets(sweep, "nmos_rvt")
    fitted, record = stages.run_stage(threshold_stage(), parameters.defaults(), targets, 200, "nmos_rvt", log=print)
    assert fitted["vt0"] == pytest.approx(TRUE_THRESHOLD, abs=1e-6)
    assert record.evaluations <= 200
    assert record.cost_end < 1e-12


def test_a_stage_out_of_budget_fails_naming_card_and_stage(sweep):
    print("stages: a budget of three evaluations")
    targets = stages.Targets(sweep, "nmos_rvt")
    with pytest.raises(stages.StageError, match=r"nmos_rvt: stage channel_low did not converge within 3 evaluations"):
        stages.run_stage(threshold_stage(), parameters.defaults(), targets, 3, "nmos_rvt", log=print)


def test_fit_card_fails_at_the_first_stage_that_runs_out(sweep):
    print("stages: whole fit with a budget of one evaluation a stage")
    budgets = {name: 1 for name in stages.BUDGETS}
    with pytest.raises(stages.StageError, match=r"nmos_rvt: stage cv_zero did not converge within 1 evaluations"):
        stages.fit_card(sweep, "nmos_rvt", budgets, log=print)


def test_a_plan_that_leaves_a_fitted_parameter_out_fails_naming_it():
    print("stages: plan coverage")
    plan = tuple(stage for stage in stages.stage_plan(0.7) if stage.name != "partition")
    with pytest.raises(stages.StageError, match="theta"):
        stages.check_plan(plan)
    stages.check_plan(stages.stage_plan(0.7))


def test_rd_follows_rs():
    print("stages: tied series resistance")
    fitted = stages.to_lmfit(parameters.defaults(), ("rs",))
    fitted["vs_rs"].value = 0.5
    values = stages.from_lmfit(parameters.defaults(), fitted, ("rs",))
    assert values["rs"] == values["rd"] == pytest.approx(500.0)
    assert "rd" not in stages.joint_names(set())


def test_current_residual_forms():
    print("stages: relative, log and signed residuals")
    model = np.array([1.1e-9, 0.9e-6, -1e-9])
    reference = np.array([1e-9, 1e-6, 1e-9])
    below = stages.current_residual(model, reference, "log")
    above = stages.current_residual(model, reference, "relative")
    signed = stages.current_residual(model, reference, "signed")
    assert below[0] == pytest.approx(np.log(1.1))
    assert above[1] == pytest.approx(-0.1)
    assert below[2] == pytest.approx(np.log(1e-30))
    assert signed[0] == pytest.approx(np.log(1.1), rel=1e-6)
    assert signed[2] == pytest.approx(-2.0 * np.arcsinh(1e-9 / stages.SIGNED_SCALE))
    with pytest.raises(ValueError, match="nokit"):
        stages.current_residual(model, reference, "nokit")


def test_a_sweep_without_the_nominal_temperature_fails_naming_it(truth):
    print("stages: no 25 C points")
    sweep = model_sweep(truth, temperatures=(100.0,))
    with pytest.raises(stages.StageError, match=r"nokit: no fit points at 25 C"):
        stages.Targets(sweep, "nokit")


def test_unseen_errors_of_the_model_against_itself_are_zero(truth, sweep):
    print("stages: unseen errors of an exact card")
    figures = errors.unseen_errors(sweep, truth, "nmos_rvt")
    assert figures["strong_inversion"][0]["median"] == 0.0
    assert all(row["effective"] == 0.0 for row in figures["effective"])
    assert all(row["unseen"] for row in figures["effective"])
    for row in figures["capacitance"]:
        assert row["cgg"]["p95"] == 0.0


def test_report_names_its_generator_on_the_first_line(truth, sweep):
    print("stages: report text from an exact card")
    record = stages.StageRecord("cv_zero", ["cins"], 26, 600, 12, 0.1, 0.01, "converged")
    skipped = stages.StageRecord("temperature", ["dvtt"], 0, 1200, message="skipped", skipped=True)
    figures = {"fit_set": {"points": 569, "seconds": 0.05}, "joint": {"points": 582, "seconds": 0.05}}
    meta = {
        "temperatures": [25.0], "vdd": 0.7, "at_bounds": [], "stages": [record.as_dict(), skipped.as_dict()],
        "benchmark": {"figures": figures, "worst_case_seconds": 300.0, "allotment_seconds": 360.0},
        "run": {"command": "python -m quvana.fit --process TT --card nmos_rvt", "date": "Sat Dec 19 00:00:00 UTC 2026",
                "cores": 8, "fit_seconds": 100.0},
    }
    entry = {"card": "nmos_rvt", "meta": meta, "figures": errors.unseen_errors(sweep, truth, "nmos_rvt"),
             "gate": gate.evaluate(sweep, truth, "nmos_rvt")}
    text = device_fit.render([entry], "TT", {"command": device_fit.GENERATOR, "date": "now", "cores": 8})
    first = text.splitlines()[0]
    assert first.startswith(".. Generated file") and device_fit.GENERATOR in first
    assert "eqs. 3 and 4" in text and "phitail = 0" in text
    assert "up to 1.15 V above the lower terminal" in text
    for row in split.describe():
        assert row[1] in text


def test_the_temperature_stage_runs_only_with_two_fit_temperatures(truth):
    print("stages: temperature stage at one and at two temperatures")
    plan = {stage.name: stage for stage in stages.stage_plan(0.7)}
    one = stages.Targets(model_sweep(truth, temperatures=(25.0,)), "nmos_rvt")
    two = stages.Targets(model_sweep(truth, temperatures=(25.0, 75.0, 100.0)), "nmos_rvt")
    assert stages.skipped(plan["temperature"], one)
    assert not stages.skipped(plan["temperature"], two)
    assert two.temperatures == (25.0, 100.0)

    # Hold the laws out of the joint stage only when their stage was skipped
    assert "dvtt" not in stages.joint_names({"temperature"})
    assert "dvtt" in stages.joint_names(set())
    residual = stages.Residual(two, plan["temperature"], two.temperatures)
    assert set(two.current["temperature"][residual.current_rows]) == {25.0, 100.0}
