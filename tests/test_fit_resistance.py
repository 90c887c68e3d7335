"""External-equivalent series resistance tests"""

from pathlib import Path

import jinja2
import numpy as np
import pytest

from quvana import spice
from quvana.fit import points, resistance, sweeps, variants

JOBS = 2
TEMPERATURE = 25.0
CASES = Path(__file__).resolve().parent / "cases"

# External resistors on each side of the intrinsic copy, ohms, and the points they are run at
KNOWN_RESISTANCE = 2000.0
KNOWN_BIASES = ((0.7, 0.7), (0.7, 0.05), (0.35, 0.7), (0.5, 0.3))
KNOWN_MATCH = 1.0

# Points of TT nmos_rvt at 25 C whose R the design review measured as 1765, 2514 and 3812 ohm
REVIEW_BIASES = ((0.7, 0.05), (0.7, 0.7), (0.35, 0.7))


@pytest.fixture(scope="module")
def intrinsic(build_folder):
    print("writing the intrinsic copy of TT nmos_rvt")
    return variants.intrinsic_model("TT", "nmos_rvt")


def series_resistor_deck(model, biases, value):
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    template = environment.from_string((CASES / "series_resistors.sp").read_text())
    context = sweeps.device_context(model, f"{model.label} with {value:g} ohm a side", TEMPERATURE)
    return template.render(**context, resistance=value, points=biases)


# Operating points
def test_reversed_point_is_by_terminal(intrinsic):
    print("running the intrinsic copy at V_ds = 0.05 V and -0.05 V")
    data = points.operating_points(intrinsic, [0.7, 0.7], [0.05, -0.05], TEMPERATURE, JOBS)
    print(f"  ids {data['ids'][0]:.5e} A and {data['ids'][1]:.5e} A")
    assert data["ids"][0] > 0 > data["ids"][1]


@pytest.mark.parametrize(
    "printed, fails",
    [
        ({"vgs": [0.7, 0.35], "vds": [0.7, 0.7 + 0.9e-9], "ids": [1e-5, 1e-6]}, None),
        (
            {"vgs": [0.7, 0.35], "vds": [0.7, 0.7 + 1.1e-9], "ids": [1e-5, 1e-6]},
            r"point 1: printed vds 0\.7000000011 differs from 0\.7",
        ),
        ({"vgs": [0.35, 0.7], "vds": [0.7, 0.7], "ids": [1e-5, 1e-6]}, r"point 0: printed vgs 0\.35 differs from 0\.7"),
        ({"vgs": [0.7, 0.35], "vds": [0.7, 0.7], "ids": [1e-5]}, r"1 values of ids, 2 points asked for"),
        ({"vgs": [0.7, 0.35], "ids": [1e-5, 1e-6]}, r"0 values of vds, 2 points asked for"),
    ],
)
def test_printed_points_are_checked(printed, fails):
    print(f"reading printed values {printed}")
    asked = (np.array([0.7, 0.35]), np.array([0.7, 0.7]))
    if fails is None:
        assert np.array_equal(points._read_points("deck", printed, *asked)["ids"], [1e-5, 1e-6])
        return
    with pytest.raises(sweeps.SweepError, match=fails):
        points._read_points("deck", printed, *asked)


@pytest.mark.parametrize(
    "vgs, vds, message",
    [([0.7], [0.7, 0.05], "differ in shape"), ([], [], "no bias points"), ([0.7], [float("inf")], "not a finite number")],
)
def test_garbled_bias_lists_fail(vgs, vds, message):
    print(f"asking for operating points at vgs {vgs}, vds {vds}")
    model = sweeps.DeviceModel("nokit", Path("nokit.pm"), Path("nokit.osdi"), "nokit", 1)
    with pytest.raises(sweeps.SweepError, match=message):
        points.operating_points(model, vgs, vds, TEMPERATURE, JOBS)


# Search
def test_recovers_external_resistors(intrinsic):
    print(f"running the intrinsic copy with {KNOWN_RESISTANCE:g} ohm on source and drain")
    deck = series_resistor_deck(intrinsic, KNOWN_BIASES, KNOWN_RESISTANCE)
    values = spice.run(deck, "series resistors", expect=("vgs", "vds", "ids"))
    assert all(len(values[quantity]) == len(KNOWN_BIASES) for quantity in ("vgs", "vds", "ids"))

    print("searching R for the currents it gave")
    vgs, vds, ids = (values[quantity] for quantity in ("vgs", "vds", "ids"))
    found = resistance.equivalent_resistance(intrinsic, vgs, vds, ids, TEMPERATURE, JOBS)
    for index, value in enumerate(found):
        print(f"  vgs {vgs[index]:.4f}, vds {vds[index]:.4f}: ids {ids[index]:.5e} A, R {value:.4f} ohm")
    assert np.all(np.abs(found - KNOWN_RESISTANCE) < KNOWN_MATCH)


@pytest.mark.parametrize("scale, fails", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_current_above_zero_drop(intrinsic, scale, fails):
    print(f"searching R for {scale} times the intrinsic current at V_gs = V_ds = 0.7 V")
    current = points.operating_points(intrinsic, [0.7], [0.7], TEMPERATURE, JOBS)["ids"] * scale
    if fails:
        message = r"point 0 \(vgs=0\.7 V, vds=0\.7 V.*no R on \[0, 20000\] ohm"
        with pytest.raises(resistance.ResistanceError, match=message):
            resistance.equivalent_resistance(intrinsic, [0.7], [0.7], current, TEMPERATURE, JOBS)
        return
    found = resistance.equivalent_resistance(intrinsic, [0.7], [0.7], current, TEMPERATURE, JOBS)
    print(f"  R {found[0]:.4f} ohm")
    assert 0 <= found[0] < KNOWN_MATCH


@pytest.mark.parametrize("value, fails", [(20000.5, True), (19999.5, False)])
def test_search_range_top(intrinsic, value, fails):
    print(f"placing a point {value} ohm a side from V_gs = 0.4 V, V_ds = 0.05 V inside")
    current = points.operating_points(intrinsic, [0.4], [0.05], TEMPERATURE, JOBS)["ids"]
    vgs = 0.4 + current * value
    vds = 0.05 + 2 * current * value
    if fails:
        with pytest.raises(resistance.ResistanceError, match=r"point 0 .*no R on \[0, 20000\] ohm"):
            resistance.equivalent_resistance(intrinsic, vgs, vds, current, TEMPERATURE, JOBS)
        return
    found = resistance.equivalent_resistance(intrinsic, vgs, vds, current, TEMPERATURE, JOBS)
    print(f"  R {found[0]:.4f} ohm")
    assert abs(found[0] - value) < KNOWN_MATCH


@pytest.mark.parametrize(
    "vgs, vds, ids, message",
    [
        ([0.7], [0.0], [1e-5], r"point 0 \(vgs=0\.7 V, vds=0 V.*V_ds > 0 and ids > 0 only"),
        ([0.7, 0.7], [0.7, 0.7], [1e-5, -1e-5], r"point 1 .*V_ds > 0 and ids > 0 only"),
        ([0.7], [0.7], [float("nan")], r"point 0 .*not a finite number"),
        ([0.7], [0.7, 0.05], [1e-5], r"differ in shape"),
        ([], [], [], r"no bias points given"),
    ],
)
def test_garbled_points_fail(vgs, vds, ids, message):
    print(f"searching R for vgs {vgs}, vds {vds}, ids {ids}")
    model = sweeps.DeviceModel("nokit", Path("nokit.pm"), Path("nokit.osdi"), "nokit", 1)
    with pytest.raises(resistance.ResistanceError, match=message):
        resistance.equivalent_resistance(model, vgs, vds, ids, TEMPERATURE, JOBS)


# Range
@pytest.mark.parametrize("order", [1, -1])
def test_range_picks_least_and_greatest(order):
    print(f"picking the range of unequal resistances, order {order}")
    vgs = np.array([0.7, 0.5, 0.35])[::order]
    vds = np.array([0.05, 0.3, 0.7])[::order]
    values = np.array([2000.0, 2000.5, 2001.0])[::order]
    found = resistance.resistance_range(vgs, vds, values)
    assert (found.lowest, found.lowest_vgs, found.lowest_vds) == (2000.0, 0.7, 0.05)
    assert (found.highest, found.highest_vgs, found.highest_vds) == (2001.0, 0.35, 0.7)
    assert found.count == 3


@pytest.mark.parametrize(
    "vgs, vds, values, message",
    [
        ([0.7, 0.35], [0.05, 0.7], [2000.0, float("nan")], r"resistance nan ohm at vgs=0\.35 V"),
        ([0.7], [0.05], [], r"differ in shape"),
        ([], [], [], r"no resistances given"),
    ],
)
def test_range_of_garbled_values_fails(vgs, vds, values, message):
    print(f"picking the range of {values}")
    with pytest.raises(resistance.ResistanceError, match=message):
        resistance.resistance_range(vgs, vds, values)


# Kit card
def test_nmos_rvt_resistance(intrinsic):
    print("running TT nmos_rvt at the three review points")
    vgs, vds = (np.array(values) for values in zip(*REVIEW_BIASES))
    kit = points.operating_points(sweeps.kit_model("TT", "nmos_rvt"), vgs, vds, TEMPERATURE, JOBS)

    print("searching R for each")
    found = resistance.equivalent_resistance(intrinsic, vgs, vds, kit["ids"], TEMPERATURE, JOBS)
    for index in range(len(vgs)):
        print(f"  vgs {vgs[index]}, vds {vds[index]}: ids {kit['ids'][index]:.5e} A, R {found[index]:.1f} ohm")
    span = resistance.measure_range(intrinsic, vgs, vds, kit["ids"], TEMPERATURE, JOBS)
    print(f"  lowest {span.lowest:.1f} ohm at ({span.lowest_vgs}, {span.lowest_vds}),"
          f" highest {span.highest:.1f} ohm at ({span.highest_vgs}, {span.highest_vds})")

    # Check that R rises from the linear region to saturation and as the gate drive falls
    assert found[0] < found[1] < found[2]
    assert (span.lowest, span.highest, span.count) == (found[0], found[2], 3)
