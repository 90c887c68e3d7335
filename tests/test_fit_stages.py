"""Fit stages on a sweep made by the VS model itself"""

from pathlib import Path

import numpy as np
import pytest

from quvana.fit import errors, gate, identify, split, stages
from quvana.model import parameters, vs
from quvana.report import device_fit
from tests.model_sweep import TRUE_THRESHOLD, card_sweeps, model_sweep

# Series resistance a side that the fit of the model's own sweeps starts from; the sweeps hold 1000 ohm
RESISTANCE = 1200.0

# Geometry of the table's defaults, which the model sweeps are made with
GEOMETRY = {name: parameters.defaults()[name] for name in parameters.GEOMETRY}


@pytest.fixture(scope="module")
def sweeps(truth):
    print("sweeping the VS model and its intrinsic copy over the bias table at 25 C")
    return card_sweeps(truth)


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


def test_a_stage_recovers_a_planted_threshold(sweeps):
    print("stages: vt0 from the default back to the planted 0.3 V")
    targets = stages.CardTargets(sweeps, "nmos_rvt")
    fitted, record = stages.run_stage(threshold_stage(), parameters.defaults(), targets, 200, "nmos_rvt", log=print)
    assert fitted["vt0"] == pytest.approx(TRUE_THRESHOLD, abs=1e-6)
    assert record.evaluations <= 200
    assert record.cost_end < 1e-12


def test_a_stage_out_of_budget_fails_naming_card_and_stage(sweeps):
    print("stages: a budget of three evaluations")
    targets = stages.CardTargets(sweeps, "nmos_rvt")
    with pytest.raises(stages.StageError, match=r"nmos_rvt: stage channel_low did not converge within 3 evaluations"):
        stages.run_stage(threshold_stage(), parameters.defaults(), targets, 3, "nmos_rvt", log=print)


def test_fit_card_fails_at_the_first_stage_that_runs_out(sweeps):
    print("stages: whole fit with a budget of one evaluation a stage")
    budgets = {name: 1 for name in stages.BUDGETS}
    with pytest.raises(stages.StageError, match=r"nmos_rvt: stage cv_zero did not converge within 1 evaluations"):
        stages.fit_card(sweeps, "nmos_rvt", RESISTANCE, GEOMETRY, budgets, log=print)


def test_fit_card_needs_both_sweeps(sweeps):
    print("stages: a fit without the intrinsic sweep")
    with pytest.raises(stages.StageError, match="nmos_rvt: no intrinsic sweep"):
        stages.fit_card({"kit": sweeps["kit"]}, "nmos_rvt", RESISTANCE, GEOMETRY)


def test_the_intrinsic_sweep_is_met_with_no_series_resistance(truth, sweeps):
    print("stages: rs = rd = 0 on the intrinsic sweep, the card's own on the kit sweep")
    assert stages.model_values_of(truth, "intrinsic")["rs"] == 0.0
    assert stages.model_values_of(truth, "intrinsic")["rd"] == 0.0
    assert stages.model_values_of(truth, "kit")["rs"] == truth["rs"] == 1000.0
    targets = stages.CardTargets(sweeps, "nmos_rvt")
    plan = {stage.name: stage for stage in stages.stage_plan(0.7)}
    for name in ("channel_high", "resistance"):
        residual = stages.Residual(targets, plan[name], (25.0,))
        assert np.max(np.abs(residual(truth))) == 0.0, name

    print("stages: the kit sweep's current falls with rs, the intrinsic sweep's does not")
    residual = stages.Residual(targets, plan["resistance"], (25.0,))
    assert np.all(residual(dict(truth, rs=1500.0, rd=1500.0)) < 0.0)
    assert np.max(np.abs(stages.Residual(targets, plan["channel_high"], (25.0,))(dict(truth, rs=1500.0, rd=1500.0)))) == 0.0


def test_the_resistance_stage_finds_the_sweep_resistance(truth, sweeps):
    print("stages: rs fitted alone from 1500 ohm while the sweep was made with 1000 ohm")
    targets = stages.CardTargets(sweeps, "nmos_rvt")
    plan = {stage.name: stage for stage in stages.stage_plan(0.7)}
    start = dict(truth, rs=1500.0, rd=1500.0)
    fitted, _ = stages.run_stage(plan["resistance"], start, targets, 200, "nmos_rvt", log=print)
    assert fitted["rs"] == pytest.approx(1000.0, rel=1e-6)
    assert fitted["rd"] == fitted["rs"]


def test_points_past_0_8_V_weigh_less(sweeps):
    print("stages: weight of points at 0.8 V and just past it, on either bias")
    targets = stages.CardTargets(sweeps, "nmos_rvt").sweeps["kit"]
    current = targets.current
    rows = []
    for vgs, vds in ((0.8, 0.7), (0.82, 0.7), (0.7, 0.8)):
        found = np.nonzero(np.isclose(current["vgs"], vgs) & np.isclose(current["vds"], vds))[0]
        assert len(found), (vgs, vds)
        rows.append(found[0])
    weights = targets.current_weights(np.array(rows))
    assert weights.tolist() == [1.0, stages.PAST_SUPPLY_WEIGHT, 1.0]


def test_the_switching_group_holds_the_kit_card_from_threshold_to_vdd(sweeps):
    print("stages: switching rows of the kit card's high-V_ds Id-Vg at 25 C, up to VDD and just past it")
    targets = stages.CardTargets(sweeps, "nmos_rvt").sweeps["kit"]
    group = stages.Group("ids", ("idvg_high",), region="switching", source="kit")
    rows = targets.current_rows(group, 1)
    current = targets.current
    gates = current["vgs"][rows]
    print(f"stages: {len(rows)} rows, V_gs {gates.min():.2f} to {gates.max():.2f} V")
    assert set(current["sweep"][rows]) == {"idvg_high"}
    assert np.all(current["overdrive"][rows] > 0)
    assert np.isclose(gates.max(), targets.vdd)

    # Keep every above-threshold point up to VDD and leave out the next fit point, 20 mV past it
    above = targets.current_rows(stages.Group("ids", ("idvg_high",), region="above", source="kit"), 1)
    past = above[current["vgs"][above] > targets.vdd + 1e-6]
    assert np.isclose(current["vgs"][past].min(), targets.vdd + 0.02)
    assert sorted(rows.tolist()) == sorted(set(above.tolist()) - set(past.tolist()))


def test_the_joint_refinement_fits_the_kit_card_switching_current_again():
    joint = stages.stage_plan(0.7)[-1]
    found = [group for group in joint.groups if group.region == "switching"]
    print(f"stages: joint switching groups {found}")
    assert found == [stages.Group("ids", ("idvg_high",), region="switching", weight=stages.SWITCHING_WEIGHT,
                                  source="kit")]
    assert stages.SWITCHING_WEIGHT == 2.0


def test_an_unseen_point_changes_nothing_the_fit_uses(truth, sweeps):
    print("stages: raise every unseen current tenfold, the threshold crossings included")
    changed = {}
    for variant, data in sweeps.items():
        _, unseen = split.current_masks(data, variant)
        changed[variant] = dict(data, ids=np.where(unseen, 10.0 * data["ids"], data["ids"]))
    before = stages.CardTargets(sweeps, "nmos_rvt")
    after = stages.CardTargets(changed, "nmos_rvt")
    for variant in ("kit", "intrinsic"):
        assert before.sweeps[variant].lines == after.sweeps[variant].lines
        for key, value in before.sweeps[variant].current.items():
            assert np.array_equal(value, after.sweeps[variant].current[key]), (variant, key)

    print("stages: the same stage from the same start on both gives the same card")
    start = dict(truth, vt0=0.32)
    first, _ = stages.run_stage(threshold_stage(), start, before, 200, "nmos_rvt", log=print)
    second, _ = stages.run_stage(threshold_stage(), start, after, 200, "nmos_rvt", log=print)
    assert first == second

    print("stages: a changed fit point does change the V_T lines, so the comparison can fail")
    fit, _ = split.current_masks(sweeps["kit"], "kit")
    moved = dict(sweeps["kit"], ids=np.where(fit, 10.0 * sweeps["kit"]["ids"], sweeps["kit"]["ids"]))
    assert stages.CardTargets(dict(sweeps, kit=moved), "nmos_rvt").sweeps["kit"].lines != before.sweeps["kit"].lines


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


def test_a_parameter_within_1_percent_of_a_bound_is_listed_and_one_just_past_is_not(truth, sweeps):
    print("stages: ptwgt 0.9% and 1.1% of its range below its upper bound")
    lower, upper = parameters.bounds("ptwgt")
    records = [stages.StageRecord("temperature", [], 0, 1, skipped=True)]
    near = stages.near_bounds(sweeps, "nmos_rvt", dict(truth, ptwgt=upper - 0.009 * (upper - lower)), records)
    assert "ptwgt" not in [entry["name"] for entry in near]
    records = [stages.StageRecord("temperature", [], 0, 1)]
    near = stages.near_bounds(sweeps, "nmos_rvt", dict(truth, ptwgt=upper - 0.009 * (upper - lower)), records)
    assert [entry["side"] for entry in near if entry["name"] == "ptwgt"] == ["upper"]
    near = stages.near_bounds(sweeps, "nmos_rvt", dict(truth, ptwgt=upper - 0.011 * (upper - lower)), records)
    assert "ptwgt" not in [entry["name"] for entry in near]

    print("stages: beta1 on its upper bound while the sweep was made with 4")
    near = stages.near_bounds(sweeps, "nmos_rvt", dict(truth, beta1=parameters.bounds("beta1")[1]), records)
    (entry,) = [entry for entry in near if entry["name"] == "beta1"]
    assert entry["side"] == "upper" and entry["on_bound"] and entry["cost_trial"] < entry["cost"]
    assert not stages.holds_back(entry)
    assert "the bound holds nothing back" in stages.describe_near(entry)

    print("stages: theta on its lower bound, where the sweep was made")
    near = stages.near_bounds(sweeps, "nmos_rvt", dict(truth, theta=0.0), records)
    (entry,) = [entry for entry in near if entry["name"] == "theta"]
    assert entry["side"] == "lower" and entry["on_bound"] and stages.holds_back(entry)
    assert "the bound holds it back" in stages.describe_near(entry)

    print("stages: theta just inside its lower bound, pulled toward it")
    near = stages.near_bounds(sweeps, "nmos_rvt", dict(truth, theta=0.002), records)
    (entry,) = [entry for entry in near if entry["name"] == "theta"]
    assert not entry["on_bound"] and entry["trial"] == pytest.approx(0.001) and stages.holds_back(entry)
    assert "the data pull it toward the bound" in stages.describe_near(entry)


def test_sign_pairs_count_steps_over_1_percent_of_the_curve_largest_either_way(sweeps):
    print("stages: one Id-Vg curve whose steps are 100, 1.01, 0.99, -50, -1.01 and -0.99 units")
    targets = stages.CardTargets(sweeps, "nmos_rvt").sweeps["kit"]
    gates = np.array([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    steps = np.array([100.0, 1.01, 0.99, -50.0, -1.01, -0.99]) * 1e-9
    currents = np.concatenate([[1e-6], 1e-6 + np.cumsum(steps)])
    order = [2, 0, 1, 3, 6, 4, 5]
    targets.current = {
        "sweep": np.array(["idvg_low"] * 7), "temperature": np.full(7, 25.0), "vds": np.full(7, 0.05),
        "vgs": gates[order], "ids": currents[order],
    }
    first, second = targets.sign_pairs(stages.Group("sign", ("idvg_low",)))
    pairs = sorted(zip(targets.current["vgs"][first].tolist(), targets.current["vgs"][second].tolist()))
    assert pairs == [(0.3, 0.4), (0.4, 0.5), (0.6, 0.7), (0.7, 0.8)]

    print("stages: steps of -100, 1.01, 0.99, 0.5, -1.01 and -0.99 units, largest falling")
    steps = np.array([-100.0, 1.01, 0.99, 0.5, -1.01, -0.99]) * 1e-9
    targets.current["ids"] = np.concatenate([[1e-6], 1e-6 + np.cumsum(steps)])
    targets.current["vgs"] = gates
    first, second = targets.sign_pairs(stages.Group("sign", ("idvg_low",)))
    pairs = sorted(zip(targets.current["vgs"][first].tolist(), targets.current["vgs"][second].tolist()))
    assert pairs == [(0.3, 0.4), (0.4, 0.5), (0.7, 0.8)]


def test_the_sign_group_is_zero_on_agreement_and_grows_on_a_reversed_slope(truth, sweeps):
    print("stages: the model against itself, then with mobility degradation that turns g_m negative")
    targets = stages.CardTargets(sweeps, "nmos_rvt")
    stage = stages.Stage("signs", "signs", ("ua",), (stages.Group("sign", stages.CURRENT_SWEEPS, source="kit"),), stride=1)
    residual = stages.Residual(targets, stage, (25.0,))

    # Equal steps leave the smooth hinge at its floor, width * log(1 + exp(-(1 - margin)/width))
    floor = stages.SIGN_WEIGHT * stages.SIGN_WIDTH * np.log1p(np.exp(-(1.0 - stages.SIGN_MARGIN) / stages.SIGN_WIDTH))
    assert np.max(residual(truth)) == pytest.approx(floor, rel=1e-9)
    assert floor < 1e-3 * stages.SIGN_MARGIN
    degraded = residual(dict(truth, ua=5.0, eu=3.0))
    assert np.max(degraded) > stages.SIGN_MARGIN * stages.SIGN_WEIGHT


def test_unseen_errors_of_the_model_against_itself_are_zero(truth, sweep):
    print("stages: unseen errors of an exact card")
    figures = errors.unseen_errors(sweep, truth, "nmos_rvt")
    assert figures["strong_inversion"][0]["median"] == 0.0
    assert figures["past_supply"]["median"] == 0.0 and figures["past_supply"]["points"] > 0
    assert all(row["effective"] == 0.0 for row in figures["effective"])
    assert all(row["unseen"] for row in figures["effective"])
    for row in figures["capacitance"]:
        assert row["cgg"]["p95"] == 0.0


def test_report_names_its_generator_on_the_first_line(truth, sweeps):
    print("stages: report text from an exact card")
    record = stages.StageRecord("cv_zero", ["cq"], 26, 600, 12, 0.1, 0.01, "converged")
    skipped = stages.StageRecord("temperature", ["dvtt"], 0, 1200, message="skipped", skipped=True)
    figures = {"fit_set": {"points": 569, "seconds": 0.05}, "joint": {"points": 582, "seconds": 0.05}}
    meta = {
        "temperatures": [25.0], "vdd": 0.7, "stages": [record.as_dict(), skipped.as_dict()],
        "near_bounds": stages.near_bounds(sweeps, "nmos_rvt", dict(truth, theta=0.0), [skipped]),
        "resistance": {"card": 1200.0, "fitted": 1000.0},
        "benchmark": {"figures": figures, "worst_case_seconds": 300.0, "allotment_seconds": 360.0},
        "run": {"command": "python -m quvana.fit --process TT --card nmos_rvt", "date": "Sat Dec 19 00:00:00 UTC 2026",
                "cores": 8, "fit_seconds": 100.0},
        "fixed": {"multipliers": [], "silenced": []},
        "identified": {"cq": {"variable": "cq", "standard_error": 1e-3, "share_of_range": 1e-3 / 4.95, "partner": "",
                              "correlation": 0.0}},
    }
    kit = sweeps["kit"]
    changes = [{"title": "series resistance removed", "model_terms": "rs = rd = 0", "kit_terms": "rdsw = 0",
                "model": 0.4, "kit": 0.5}]
    histogram, regions = device_fit.channel_errors(kit, truth, "TT/nmos_rvt")
    timing = {"path": Path("build/fit/TT/nmos_rvt.run.json"), "command": meta["run"]["command"], "points": 569,
              "seconds": 0.05, "worst": 300.0}
    entry = {"name": "TT/nmos_rvt", "process": "TT", "card": "nmos_rvt", "path": Path("models/asap7/TT/nmos_rvt.json"),
             "meta": meta, "values": truth, "timing": timing, "figures": errors.unseen_errors(kit, truth, "nmos_rvt"),
             "histogram": histogram, "regions": regions, "gate": gate.evaluate(kit, truth, "nmos_rvt"),
             "sets": {"kit": gate.evaluate(kit, truth, "nmos_rvt"),
                      "intrinsic": gate.evaluate(sweeps["intrinsic"], stages.model_values_of(truth, "intrinsic"), "n")},
             "safe": gate.safe_operation(kit, truth, "nmos_rvt"), "changes": changes,
             "mobility": {"model": 0.025, "kit": 0.0252}, "reach": {"model": -1e-6, "kit": -2e-5}}
    entry["thresholds"], entry["on"] = device_fit.model_figures(kit, truth, "nmos_rvt")
    page = device_fit.render([entry], [], [], [], Path("models/asap7"), "device_fit",
                             {"command": device_fit.GENERATOR})
    first = page.splitlines()[0]
    assert first.startswith(".. Generated file") and device_fit.GENERATOR in first
    assert "\n".join(device_fit.section_split()) in page
    for row in split.describe():
        assert row[1].replace("|", "\\|") in page

    print("stages: details page of the same card")
    text = device_fit.render_details([entry], Path("doc/device_fit.rst"), "device_fit",
                                     {"command": device_fit.GENERATOR})
    assert text.splitlines()[0].startswith(".. Generated file")
    assert "eqs. 3 and 4" in text and "phitail = 0" in text
    assert "up to 1.15 V above the lower terminal" in text

    print("stages: report figures by hand, I_on lost 0.4/1.4 = 28.57% and 0.5/1.5 = 33.33%")
    assert "28.57%" in text and "33.33%" in text
    assert "theta" in text and "holds it back" in text


def test_the_temperature_stage_runs_only_with_two_fit_temperatures(truth):
    print("stages: temperature stage at one and at two temperatures")
    plan = {stage.name: stage for stage in stages.stage_plan(0.7)}
    one = stages.CardTargets(card_sweeps(truth, temperatures=(25.0,)), "nmos_rvt")
    two = stages.CardTargets(card_sweeps(truth, temperatures=(25.0, 75.0, 100.0)), "nmos_rvt")
    assert stages.skipped(plan["temperature"], one)
    assert not stages.skipped(plan["temperature"], two)
    assert two.temperatures == (25.0, 100.0)

    # Hold the laws out of the joint stage only when their stage was skipped
    assert "dvtt" not in stages.joint_names({"temperature"})
    assert "dvtt" in stages.joint_names(set())
    residual = stages.Residual(two, plan["temperature"], two.temperatures)
    intrinsic = two.sweeps["intrinsic"]
    assert set(intrinsic.current["temperature"][residual.current_rows["intrinsic"]]) == {25.0, 100.0}


def test_geometry_must_be_whole_and_inside_the_table(truth):
    print("stages: start values from a card's geometry, one with a missing entry and one past a bound")
    start = stages.start_values(dict(GEOMETRY, eot=0.75e-9, hfin=34e-9), "nmos_rvt")
    assert start["eot"] == 0.75e-9 and start["hfin"] == 34e-9 and start["vt0"] == parameters.defaults()["vt0"]
    with pytest.raises(stages.StageError, match="nokit: card geometry lacks dlc"):
        stages.start_values({name: value for name, value in GEOMETRY.items() if name != "dlc"}, "nokit")
    with pytest.raises(stages.StageError, match="nokit: card geometry lacks nothing and has stray cq"):
        stages.start_values(dict(GEOMETRY, cq=0.3), "nokit")
    with pytest.raises(stages.StageError, match="parameter eot"):
        stages.start_values(dict(GEOMETRY, eot=0.4e-9), "nokit")


def test_the_fit_varies_the_mobility_exponent_and_writes_ute_back():
    print("stages: mu0's exponent as the fit variable, with vtht moved in the same step")
    values = dict(parameters.defaults(), vtht=0.5, ute=-1.0)
    fitted = stages.to_lmfit(values, ("vtht", "ute"))
    assert fitted["vs_ute"].value * stages.scale_of("ute") == pytest.approx(-1.5)
    scale = stages.scale_of("ute")
    assert (fitted["vs_ute"].min * scale, fitted["vs_ute"].max * scale) == parameters.MOBILITY_EXPONENT
    fitted["vs_vtht"].value = -0.8 / stages.scale_of("vtht")
    fitted["vs_ute"].value = -1.2 / stages.scale_of("ute")
    updated = stages.from_lmfit(values, fitted, ("vtht", "ute"))
    assert updated["vtht"] == pytest.approx(-0.8)
    assert updated["ute"] == pytest.approx(-1.2 + 0.8 + 1.0)
    assert parameters.mobility_exponent(updated) == pytest.approx(-1.2)


def test_logarithmic_prefactors_are_varied_as_logarithms():
    print("stages: agidl varied as its logarithm, and never at zero")
    values = dict(parameters.defaults(), agidl=2.5e-4)
    fitted = stages.to_lmfit(values, ("agidl",))
    lower, upper = parameters.bounds("agidl")
    scale = stages.scale_of("agidl")
    assert fitted["vs_agidl"].value * scale == pytest.approx(np.log(2.5e-4))
    assert fitted["vs_agidl"].min * scale == pytest.approx(np.log(lower))
    assert fitted["vs_agidl"].max * scale == pytest.approx(np.log(upper))
    fitted["vs_agidl"].value = np.log(1e-3) / scale
    assert stages.from_lmfit(values, fitted, ("agidl",))["agidl"] == pytest.approx(1e-3)
    assert "agidl" not in parameters.vanishable()


@pytest.mark.parametrize("share, fixed", [(0.0099, True), (0.0101, False)])
def test_a_multiplier_near_zero_is_fixed_with_what_acts_through_it(share, fixed):
    print(f"stages: ud at {share:.2%} of its range, ucs then at its default; ptwg at zero; ua at 0.6%")
    lower, upper = parameters.bounds("ud")
    values = dict(parameters.defaults(), ud=lower + share * (upper - lower), ucs=2.5, ptwg=0.0, ptwgt=0.004,
                  ua=0.006 * parameters.bounds("ua")[1])
    names = stages.joint_names(set())
    found = stages.vanishing(values, names)
    assert ("ud" in found) == fixed
    assert "ptwg" in found and "ua" not in found
    held = stages.hold_multipliers(values, found)
    assert held["ptwg"] == 0.0 and held["ptwgt"] == parameters.defaults()["ptwgt"]
    assert held["ua"] == values["ua"]
    if fixed:
        assert held["ud"] == 0.0 and held["ucs"] == parameters.defaults()["ucs"]
        assert not {"ud", "ucs", "ptwg", "ptwgt"} & set(stages.joint_names(set(), found))
    else:
        assert held["ucs"] == 2.5


@pytest.mark.parametrize("share, fixed", [(1e-9, True), (2e-9, False), (0.006, False)])
def test_ua_is_fixed_only_on_its_bound(share, fixed):
    print(f"stages: ua at {share:g} of its range, with eu at 1.45")
    values = dict(parameters.defaults(), ua=share * parameters.bounds("ua")[1], eu=1.45)
    found = stages.vanishing(values, stages.joint_names(set()))
    assert ("ua" in found) == fixed
    held = stages.hold_multipliers(values, found)
    assert held["eu"] == (parameters.defaults()["eu"] if fixed else 1.45)


def test_ptwg_bends_the_current_down_at_high_gate_voltage(truth):
    print("stages: with ptwg the channel current falls with V_gs at high V_ds and -40 C")
    gate_voltages = np.linspace(0.9, 1.2, 7)
    flat = vs.evaluate(dict(truth, ptwg=0.0), 0.8, gate_voltages, 0.0, temperature=-40.0)["ids"]
    bent = vs.evaluate(dict(truth, ptwg=100.0, ptwgt=0.01), 0.8, gate_voltages, 0.0, temperature=-40.0)["ids"]
    assert np.all(np.diff(flat) > 0.0)
    assert np.all(bent < flat)
    assert np.diff(bent)[-1] < np.diff(flat)[-1]


@pytest.mark.parametrize("names", [("vt0", "n0"), ("n0", "vt0")])
def test_the_widest_standard_error_is_the_largest_share_of_range_in_either_order(names):
    print(f"stages: vt0 at 2% and n0 at 3% of their ranges, listed as {names}")
    errors = {"vt0": 0.02 * 1.1, "n0": 0.03 * 1.0}
    strongest = {"vt0": ("n0", -0.5), "n0": ("vt0", -0.5)}
    wide = tuple(f"{name}: wide" for name in names)
    result = identify.Identified(names, {name: errors[name] for name in names}, strongest, (), wide)
    line = stages.describe_identified(result)
    print(f"stages: {line}")
    assert "widest n0 0.03 (3.00% of its range)" in line
    assert "2 with a standard error above 1%" in line
