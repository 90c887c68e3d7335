"""Sign agreement of g_m and g_ds"""

import numpy as np
import pytest

from quvana.fit import safe, sweeps
from quvana.model import vs

VDD = 0.7
GATE_EDGE = VDD + safe.GATE_REACH
DRAIN_EDGE = VDD + safe.DRAIN_REACH

# Hand grids
GATE = np.round(0.1 * np.arange(11), 9)
DRAIN = np.round(0.1 * np.arange(9), 9)
RISING = 1e-6 * np.arange(1, 11)
SATURATING = 1e-5 * np.array([10.0, 8.0, 6.0, 4.0, 2.0, 1.0, 0.5, 0.2])


def points(name, held, swept, conductances, temperature=25.0):
    """One curve whose current rises by conductance times step over each interval, from zero."""
    swept = np.asarray(swept, dtype=float)
    current = np.concatenate([[0.0], np.cumsum(np.asarray(conductances, dtype=float) * np.diff(swept))])
    count = len(swept)
    held = np.full(count, held)
    vgs, vds = (held, swept) if safe.AXES.get(name) == "vds" else (swept, held)
    return {"sweep": np.full(count, name), "index": np.arange(count), "temperature": np.full(count, temperature),
            "vgs": vgs, "vds": vds, "ids": current}


def pair(name, held, swept, reference, model, temperature=25.0):
    return points(name, held, swept, reference, temperature), points(name, held, swept, model, temperature)


def build(*pairs, vdd=VDD):
    """Sweep of the BSIM-CMG halves and the model current of the model halves."""
    keys = pairs[0][0].keys()
    sweep = {key: np.concatenate([reference[key] for reference, _ in pairs]) for key in keys}
    sweep["vdd"] = np.array(vdd)
    model_ids = np.concatenate([model["ids"] for _, model in pairs])
    return sweep, model_ids


def flipped(conductances, *numbers):
    result = np.array(conductances, dtype=float)
    result[list(numbers)] *= -1.0
    return result


def reordered(sweep, model_ids):
    order = np.arange(len(model_ids))[::-1]
    return {key: (value[order] if np.ndim(value) else value) for key, value in sweep.items()}, model_ids[order]


# Hand sweeps
def test_a_model_that_agrees_passes():
    print("safe: rising Id-Vg and saturating Id-Vd, model 20% low")
    sweep, model_ids = build(
        pair("idvg_high", 0.7, GATE, RISING, 0.8 * RISING),
        pair("idvd", 0.7, DRAIN, SATURATING, 0.8 * SATURATING),
    )
    result = safe.compare(sweep, model_ids, "nokit")
    assert result.passed
    assert result.compared == 10 + 8
    assert safe.mismatches(sweep, model_ids, "nokit") == []


def test_a_model_falling_where_bsimcmg_rises_fails_on_that_interval():
    print("safe: model g_m negative from V_gs = 0.4 to 0.5 V at 125 C only")
    sweep, model_ids = build(
        pair("idvg_high", 0.7, GATE, RISING, RISING, 25.0),
        pair("idvg_high", 0.7, GATE, RISING, flipped(RISING, 4), 125.0),
    )
    found = safe.mismatches(sweep, model_ids, "nokit")
    print(safe.describe(found[0]))
    assert len(found) == 1
    mismatch = found[0]
    assert (mismatch.sweep, mismatch.temperature, mismatch.held, mismatch.axis) == ("idvg_high", 125.0, 0.7, "vgs")
    assert (mismatch.start, mismatch.stop) == (0.4, 0.5)
    assert mismatch.reference == pytest.approx(5e-6, rel=1e-9)
    assert mismatch.model == pytest.approx(-5e-6, rel=1e-9)
    assert safe.describe(mismatch) == (
        "idvg_high at 125 C, V_ds = 0.7 V: g_m from V_gs = 0.4 to 0.5 V is 5e-06 S in BSIM-CMG and -5e-06 S in the model"
    )


def test_negative_g_m_of_bsimcmg_followed_by_the_model_passes():
    print("safe: BSIM-CMG falling above V_gs = 0.8 V, model falling too")
    degraded = flipped(RISING, 8, 9)
    sweep, model_ids = build(pair("idvg_high", 0.7, GATE, degraded, 0.5 * degraded))
    assert safe.compare(sweep, model_ids, "nokit").passed

    print("safe: BSIM-CMG falling above V_gs = 0.8 V, model still rising")
    sweep, model_ids = build(pair("idvg_high", 0.7, GATE, degraded, RISING))
    found = safe.mismatches(sweep, model_ids, "nokit")
    assert [(mismatch.start, mismatch.stop) for mismatch in found] == [(0.8, 0.9), (0.9, 1.0)]
    assert all(mismatch.reference < 0 < mismatch.model for mismatch in found)


@pytest.mark.parametrize("share, compared", [(0.0099, False), (0.0101, True)])
def test_the_one_percent_share_decides_what_is_compared(share, compared):
    print(f"safe: model disagreeing on an interval at {share:.2%} of the curve's largest g_m")
    reference = np.full(10, 1e-4)
    reference[3] = share * 1e-4
    sweep, model_ids = build(pair("idvg_high", 0.7, GATE, reference, flipped(reference, 3)))
    result = safe.compare(sweep, model_ids, "nokit")
    assert result.compared == 9 + compared
    assert [(mismatch.start, mismatch.stop) for mismatch in result.mismatches] == ([(0.3, 0.4)] if compared else [])


REACHES = {
    "V_gs swept": ("idvg_high", 0.7, [GATE_EDGE - 0.2, GATE_EDGE - 0.1], GATE_EDGE),
    "V_gs held": ("idvd", GATE_EDGE, [DRAIN_EDGE - 0.2, DRAIN_EDGE - 0.1], None),
    "V_ds swept": ("idvd", 0.7, [DRAIN_EDGE - 0.2, DRAIN_EDGE - 0.1], DRAIN_EDGE),
    "V_ds held": ("idvg_high", DRAIN_EDGE, [GATE_EDGE - 0.2, GATE_EDGE - 0.1], None),
}


@pytest.mark.parametrize("case", REACHES)
@pytest.mark.parametrize("past, compared", [(0.5e-6, True), (1.5e-6, False)])
def test_points_past_the_reach_are_left_out(case, past, compared):
    print(f"safe: {case} {past * 1e6:g} uV past the reach, model disagreeing on its last interval")
    name, held, swept, edge = REACHES[case]
    if edge is None:
        held += past
        swept = swept + [swept[-1] + 0.1]
    else:
        swept = swept + [edge + past]
    reference = [1e-5, 1e-5]
    anchor = pair("idvg_low", 0.05, GATE, RISING, RISING)
    sweep, model_ids = build(anchor, pair(name, held, swept, reference, flipped(reference, 1)))
    result = safe.compare(sweep, model_ids, "nokit")
    if edge is None:
        assert result.compared == 10 + 2 * compared
    else:
        assert result.compared == 10 + 1 + compared
    assert len(result.mismatches) == compared


@pytest.mark.parametrize("small_held", [0.63, 0.77])
@pytest.mark.parametrize("reverse", [False, True])
def test_the_share_is_taken_per_curve(small_held, reverse):
    print(f"safe: large and small curves, small one at V_ds = {small_held} V, points reversed {reverse}")
    # Each curve has an interval at 5e-7 S: half of the small curve's largest, 0.5% of the large one's.
    small = np.full(10, 1e-6)
    large = np.full(10, 1e-4)
    small[5] = large[5] = 5e-7
    large_held = 0.77 if small_held == 0.63 else 0.63
    sweep, model_ids = build(
        pair("idvg_high", small_held, GATE, small, flipped(small, 5)),
        pair("idvg_high", large_held, GATE, large, flipped(large, 5)),
    )
    if reverse:
        sweep, model_ids = reordered(sweep, model_ids)
    result = safe.compare(sweep, model_ids, "nokit")
    assert result.compared == 10 + 9
    assert [(mismatch.held, mismatch.start) for mismatch in result.mismatches] == [(small_held, 0.5)]


def test_g_ds_on_id_vd_and_g_m_on_id_vg_are_both_compared():
    print("safe: model g_ds negative in saturation and g_m negative at V_gs = 0.2 V")
    sweep, model_ids = build(
        pair("idvg_half", 0.35, GATE, RISING, flipped(RISING, 2)),
        pair("idvd_half", 0.35, DRAIN, SATURATING, flipped(SATURATING, 6)),
    )
    found = safe.mismatches(sweep, model_ids, "nokit")
    for mismatch in found:
        print(safe.describe(mismatch))
    assert [(mismatch.sweep, mismatch.axis, mismatch.start) for mismatch in found] == [
        ("idvd_half", "vds", 0.6), ("idvg_half", "vgs", 0.2)]
    assert "g_ds from V_ds = 0.6 to 0.7 V" in safe.describe(found[0])


def test_reversed_points_are_left_out():
    print("safe: model disagreeing on the reversed sweep and on V_ds < 0 of an Id-Vd curve")
    drain = np.round(0.1 * np.arange(-2, 9), 9)
    conductances = np.concatenate([[1e-5, 1e-5], SATURATING])
    sweep, model_ids = build(
        pair("reversed", -0.35, GATE, RISING, -RISING),
        pair("idvd", 0.7, drain, conductances, flipped(conductances, 0, 1)),
    )
    result = safe.compare(sweep, model_ids, "nokit")
    assert result.passed
    assert result.compared == 8


# Inputs that cannot be compared
def test_an_unknown_sweep_name_fails():
    print("safe: sweep idvg_mid")
    sweep, model_ids = build(pair("idvg_high", 0.7, GATE, RISING, RISING), pair("idvg_mid", 0.35, GATE, RISING, RISING))
    with pytest.raises(safe.SafeError, match="nokit: sweep.* idvg_mid are not in the table"):
        safe.compare(sweep, model_ids, "nokit")


def test_a_nan_model_value_fails():
    print("safe: one NaN model current")
    sweep, model_ids = build(pair("idvg_high", 0.7, GATE, RISING, RISING))
    model_ids[4] = np.nan
    with pytest.raises(safe.SafeError, match="nokit: the model current is nan on row 4, idvg_high at 25 C, V_gs = 0.4 V"):
        safe.compare(sweep, model_ids, "nokit")


def test_a_one_point_curve_fails():
    print("safe: Id-Vd curve of one point beside a full one")
    sweep, model_ids = build(pair("idvg_high", 0.7, GATE, RISING, RISING), pair("idvd", 0.5, [0.4], [], []))
    with pytest.raises(safe.SafeError, match="nokit: idvd at 25 C and V_gs = 0.5 V: the curve has 1 point"):
        safe.compare(sweep, model_ids, "nokit")


def test_a_sweep_without_forward_points_fails():
    print("safe: reversed points only")
    sweep, model_ids = build(pair("reversed", -0.05, GATE, RISING, RISING))
    with pytest.raises(safe.SafeError, match="no forward points"):
        safe.compare(sweep, model_ids, "nokit")


def test_a_comparison_of_nothing_fails():
    print("safe: flat BSIM-CMG current, and a curve wholly past the reach")
    sweep, model_ids = build(pair("idvg_high", 0.7, GATE, np.zeros(10), RISING))
    with pytest.raises(safe.SafeError, match="nokit: no interval"):
        safe.compare(sweep, model_ids, "nokit")
    sweep, model_ids = build(pair("idvd", GATE_EDGE + 0.1, DRAIN, SATURATING, SATURATING))
    with pytest.raises(safe.SafeError, match="nokit: no interval"):
        safe.compare(sweep, model_ids, "nokit")


def test_a_garbled_sweep_fails():
    print("safe: missing V_ds, short model current, repeated grid index")
    sweep, model_ids = build(pair("idvg_high", 0.7, GATE, RISING, RISING))
    with pytest.raises(safe.SafeError, match="lacks vds"):
        safe.compare({key: value for key, value in sweep.items() if key != "vds"}, model_ids, "nokit")
    with pytest.raises(safe.SafeError, match="model current has shape"):
        safe.compare(sweep, model_ids[:-1], "nokit")
    sweep["index"][3] = 2
    with pytest.raises(safe.SafeError, match="not consecutive"):
        safe.compare(sweep, model_ids, "nokit")


# VS model sweeps
def vs_sweep(values: dict) -> dict:
    """Id-Vg at three V_ds and Id-Vd at three V_gs, at -40 and 125 C, with VS model currents."""
    gate = np.round(-0.3 + 0.01 * np.arange(151), 9)
    drain = np.round(0.01 * np.arange(91), 9)
    families = (
        ("idvg_low", 0.05, gate), ("idvg_half", 0.35, gate), ("idvg_high", 0.7, gate),
        ("idvd_half", 0.35, drain), ("idvd", 0.7, drain), ("idvd", 1.05, drain),
    )
    curves = [points(name, held, swept, np.zeros(len(swept) - 1), temperature)
              for temperature in (-40.0, 125.0) for name, held, swept in families]
    sweep = {key: np.concatenate([curve[key] for curve in curves]) for key in curves[0]}
    sweep["ids"] = vs_current(values, sweep)
    sweep["vdd"] = np.array(VDD)
    return sweep


def vs_current(values: dict, sweep: dict) -> np.ndarray:
    return vs.evaluate(values, sweep["vds"], sweep["vgs"], 0.0, 0.0, sweep["temperature"],
                       sweeps.SWEEP_FINS, sweeps.DRAWN_LENGTH, 1)["ich"]


def test_the_vs_model_against_itself_has_no_mismatch(truth):
    print("safe: VS model Id-Vg and Id-Vd families against themselves")
    sweep = vs_sweep(truth)
    result = safe.compare(sweep, vs_current(truth, sweep), "nmos_rvt")
    print(f"safe: {result.compared} intervals compared")
    assert result.passed

    # Count the intervals inside the reach: 145 of V_gs to 1.15 V, 80 of V_ds to 0.8 V
    assert 0 < result.compared <= 2 * (3 * 145 + 3 * 80)

    print("safe: VS model current cut by 2 parts per volt above V_gs = 1 V on the Id-Vg curves")
    gate_swept = np.isin(sweep["sweep"], ["idvg_low", "idvg_half", "idvg_high"])
    cut = 1.0 - 2.0 * np.where(gate_swept, np.maximum(sweep["vgs"] - 1.0, 0.0), 0.0)
    found = safe.mismatches(sweep, cut * vs_current(truth, sweep), "nmos_rvt")
    print(safe.describe(found[0]))

    # Count 15 intervals from 1 to 1.15 V on each of six curves
    assert len(found) == 2 * 3 * 15
    assert all(mismatch.axis == "vgs" and mismatch.start >= 1.0 - sweeps.LEVEL_MATCH for mismatch in found)
