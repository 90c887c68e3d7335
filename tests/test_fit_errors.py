"""Unseen-point error figures"""

import numpy as np
import pytest

from quvana.fit import errors, split, threshold_voltage
from quvana.fit.sweeps import FigureError, levels

# Log-linear curve hand values
THRESHOLD_LOW = 0.305
THRESHOLD_HIGH = 0.27
DECADE = 0.1


def loglinear_sweep():
    """Id-Vg at 0.05 and 0.7 V whose constant-current V_T is known by hand, 0 to 0.8 V in 0.1 V steps."""
    level = threshold_voltage.critical_current()
    names, index, vgs, vds, ids = [], [], [], [], []
    for name, drain, threshold in (("idvg_low", 0.05, THRESHOLD_LOW), ("idvg_high", 0.7, THRESHOLD_HIGH)):
        for number in range(9):
            gate = round(0.1 * number, 9)
            names.append(name)
            index.append(number)
            vgs.append(gate)
            vds.append(drain)
            ids.append(level * 10 ** ((gate - threshold) / DECADE))
    return {
        "sweep": np.array(names), "index": np.array(index), "temperature": np.full(len(names), 25.0),
        "vgs": np.array(vgs), "vds": np.array(vds), "ids": np.array(ids),
    }


def test_spread_matches_a_hand_calculation_in_both_orders():
    print("errors: median and 95th percentile of five errors")
    # |e| sorted is 0.01 0.02 0.03 0.05 0.10; the 95th percentile sits at rank 3.8, 0.05 + 0.8 * 0.05
    values = [0.01, -0.03, 0.02, 0.05, -0.10]
    for ordered in (values, values[::-1]):
        median, p95 = errors.spread(ordered, "hand")
        assert median == pytest.approx(0.03, abs=1e-15)
        assert p95 == pytest.approx(0.09, abs=1e-15)


def test_spread_of_nothing_or_of_a_nan_fails_naming_it():
    print("errors: empty and non-finite errors")
    with pytest.raises(FigureError, match="nokit strong"):
        errors.spread([], "nokit strong")
    with pytest.raises(FigureError, match="nokit strong"):
        errors.spread([0.01, float("nan")], "nokit strong")


def test_threshold_line_matches_the_hand_values():
    print("errors: constant-current V_T at two drain biases")
    lines = threshold_voltage.threshold_lines(loglinear_sweep(), "hand")
    line = lines[25.0]
    assert line.at(0.05) == pytest.approx(THRESHOLD_LOW, abs=1e-9)
    assert line.at(0.7) == pytest.approx(THRESHOLD_HIGH, abs=1e-9)
    assert -line.slope == pytest.approx((THRESHOLD_LOW - THRESHOLD_HIGH) / 0.65, rel=1e-9)


def test_a_curve_that_never_reaches_the_level_fails_naming_it():
    print("errors: Id-Vg without a crossing")
    sweep = loglinear_sweep()
    sweep["ids"] = sweep["ids"] * 1e-9
    with pytest.raises(FigureError, match=r"nokit\.npz: idvg_low at 25 C and V_ds = 0\.05"):
        threshold_voltage.threshold_lines(sweep, "nokit.npz")


def test_strong_inversion_median_and_p95_match_a_hand_calculation():
    print("errors: strong inversion on unseen points")
    sweep = loglinear_sweep()
    lines = threshold_voltage.threshold_lines(sweep, "hand")
    _, unseen = split.current_masks(sweep, "hand")

    # Strong and unseen by hand: odd indices with V_gs - V_T above 0.1 V, that is V_gs = 0.5 and 0.7 V
    # at 0.05 V (V_T 0.305 V) and V_gs = 0.5 and 0.7 V at 0.7 V (V_T 0.27 V; 0.3 V is 0.03 V above).
    # V_gs = 0.4 V at 0.7 V is strong but on an even index.
    planted = {("idvg_low", 5): 0.01, ("idvg_low", 7): -0.04, ("idvg_high", 5): 0.02, ("idvg_high", 7): -0.10}
    model = sweep["ids"].copy()
    for (name, number), error in planted.items():
        row = np.nonzero((sweep["sweep"] == name) & (sweep["index"] == number))[0][0]
        model[row] *= 1.0 + error

    # Plant fit-point and weak-point errors
    model[(sweep["sweep"] == "idvg_low") & (sweep["index"] == 6)] *= 1.5
    model[(sweep["sweep"] == "idvg_low") & (sweep["index"] == 3)] *= 1.5

    rows = errors.strong_inversion(sweep, model, unseen, lines, "hand")
    overall = rows[0]
    assert overall["temperature"] is None
    assert overall["points"] == 4

    # Sorted |e| 0.01 0.02 0.04 0.10: median 0.03, 95th percentile at rank 2.85, 0.04 + 0.85 * 0.06
    assert overall["median"] == pytest.approx(0.03, abs=1e-12)
    assert overall["p95"] == pytest.approx(0.091, abs=1e-12)
    assert rows[1]["temperature"] == 25.0


def test_overdrive_of_a_reversed_point_counts_from_the_lower_terminal():
    print("errors: reversed-point overdrive")
    lines = threshold_voltage.threshold_lines(loglinear_sweep(), "hand")
    forward = threshold_voltage.overdrive(lines, [25.0], [0.5], [0.35])
    reversed_point = threshold_voltage.overdrive(lines, [25.0], [0.15], [-0.35])
    assert reversed_point[0] == pytest.approx(forward[0], abs=1e-12)


def test_a_temperature_without_a_threshold_line_fails_naming_it():
    print("errors: missing V_T line")
    lines = threshold_voltage.threshold_lines(loglinear_sweep(), "hand")
    with pytest.raises(FigureError, match="75 C"):
        threshold_voltage.overdrive(lines, [75.0], [0.5], [0.7])


def test_printed_biases_a_hair_off_the_grid_group_with_it():
    print("errors: drain biases printed 1e-11 V apart")
    sweep = loglinear_sweep()
    sweep["vds"] = sweep["vds"] + np.where(np.arange(len(sweep["vds"])) % 2, 1e-11, -1e-11)
    line = threshold_voltage.threshold_lines(sweep, "hand")[25.0]
    assert len(line.points) == 2
    assert line.at(0.05) == pytest.approx(THRESHOLD_LOW, abs=1e-9)
    assert levels(sweep["vds"]).tolist() == [0.05, 0.7]
