"""Operating points at listed biases"""

from pathlib import Path

import numpy as np
import pytest

from quvana.fit import points, sweeps, variants

JOBS = 2
TEMPERATURE = 25.0


@pytest.fixture(scope="module")
def intrinsic(build_folder):
    print("writing the intrinsic copy of TT nmos_rvt")
    return variants.intrinsic_model("TT", "nmos_rvt")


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
