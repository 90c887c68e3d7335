"""NumPy VS model tests"""

import numpy as np
import pytest

from quvana.model import agreement, parameters, vs
from quvana.model.temperature import ZERO_CELSIUS

RESIDUAL_BOUND = 1e-12
TEMPERATURES = np.array([-40.0, 0.0, 25.0, 75.0, 100.0, 125.0])
THINNEST_EOT = parameters.bounds("eot")[0]
CQ_LOWER = parameters.bounds("cq")[0]
RS_UPPER = parameters.bounds("rs")[1]

# Parameter sets at corners of the table that are hardest for the Newton solves
HARD_SETS = {
    "defaults": {},
    "thin insulator, low C_Q": {"eot": THINNEST_EOT, "cq": CQ_LOWER},
    "low V_T, thin insulator, low C_Q": {"vt0": -0.3, "eot": THINNEST_EOT, "cq": CQ_LOWER},
    "weak gate control": {"n0": 2.0, "nd": 0.5, "eta0": 0.3},
    "trap charge": {"ctr": 0.1, "phitr": 0.0604},
}


def sweep_grid():
    gate, drain, celsius = np.meshgrid(np.linspace(-0.3, 0.8, 111), np.linspace(-0.8, 0.8, 81), TEMPERATURES, indexing="ij")
    return gate.ravel(), drain.ravel(), celsius.ravel()


@pytest.mark.parametrize("name", HARD_SETS)
def test_potential_newton_residual(name):
    values = parameters.check(HARD_SETS[name], name)
    gate, drain, celsius = sweep_grid()
    print(f"{name}: solving eq. 1a and 5a on {gate.size} points with {vs.POTENTIAL_STEPS} Newton steps")
    parts = vs.channel(values, drain, gate, 0.0, 0.0, celsius + ZERO_CELSIUS, 1, 20e-9)
    worst = max(np.max(np.abs(parts[key])) for key in ("residual_top", "residual_source", "residual_drain"))
    print(f"{name}: worst residual {worst:.2e} C/m^2")
    assert worst < RESIDUAL_BOUND


@pytest.mark.parametrize("celsius", [-40.0, 125.0])
def test_minimum_charge_and_saturation_voltage(celsius):
    gate, drain = np.meshgrid(np.linspace(-0.3, 0.8, 111), np.linspace(-0.8, 0.8, 81), indexing="ij")
    for name, change in HARD_SETS.items():
        values = parameters.check(change, name)
        print(f"{name} at {celsius} C: checking 0 < q_min < q_topx and V_dsat > 0")
        parts = vs.channel(values, drain, gate, 0.0, 0.0, celsius + ZERO_CELSIUS, 1, 20e-9, charges=False)
        assert np.all(parts["q_min"] > 0.0)
        assert np.all(parts["q_min"] < parts["q_topx"])
        for key in ("v_dsat1", "v_dsat2", "v_dsat_d", "v_dsat_s"):
            assert np.all(parts[key] > 0.0), key


def fit_like_points(count=2200, seed=1):
    generator = np.random.default_rng(seed)
    return (
        generator.uniform(-0.8, 0.8, count),
        generator.uniform(-0.3, 0.8, count),
        generator.choice(TEMPERATURES, count),
    )


def test_series_resistance_divides_the_channel_current_by_one_plus_g_r():
    print("resistance factor: zero without rs and rd, the sum rs + rd alone, and per fin")
    values = parameters.defaults()
    drain, gate, celsius = fit_like_points(400)
    kelvin = celsius + ZERO_CELSIUS
    intrinsic = vs.channel(dict(values, rs=0.0, rd=0.0), drain, gate, 0.0, 0.0, kelvin, 1, 20e-9, charges=False)
    assert np.all(intrinsic["resistance_factor"] == 1.0)
    even = vs.channel(dict(values, rs=1500.0, rd=1500.0), drain, gate, 0.0, 0.0, kelvin, 1, 20e-9, charges=False)
    source = vs.channel(dict(values, rs=3000.0, rd=0.0), drain, gate, 0.0, 0.0, kelvin, 1, 20e-9, charges=False)
    assert np.array_equal(even["current"], source["current"])
    assert np.all(np.abs(even["current"]) < np.abs(intrinsic["current"]))
    three = vs.channel(dict(values, rs=1500.0, rd=1500.0), drain, gate, 0.0, 0.0, kelvin, 3, 20e-9, charges=False)
    assert np.allclose(three["current"], 3.0 * even["current"], rtol=1e-12, atol=0.0)


def test_resistance_factor_in_weak_inversion_by_hand():
    print("resistance factor at V_gs = -0.3 V, V_ds = 0.05 V, 25 C, by hand")
    values = dict(parameters.defaults(), rs=2000.0, rd=2000.0)
    kelvin = 25.0 + ZERO_CELSIUS
    parts = vs.channel(values, 0.05, -0.3, 0.0, 0.0, kelvin, 1, 20e-9, charges=False)

    # Take BSIM-CMG's weak-inversion limit: eta = 1, no ua term, saturation of 1
    phi_t = 1.380649e-23 * kelvin / 1.602176634e-19
    n_phi = (values["n0"] + values["nd"] * 0.05) * phi_t
    c_ins = parameters.insulator_capacitance(values)
    c_eff = 1.0 / (1.0 / c_ins + 1.0 / values["cq"])
    mu0 = values["vth"] * (kelvin / 300.0) ** values["vtht"] * values["lambda"] / (2.0 * phi_t) \
        * (kelvin / 300.0) ** values["ute"]
    mu_eff = mu0 / (1.0 + values["ud"] * 2.0 ** values["ucs"])
    width = parameters.fin_width(values, 1)
    length = parameters.transport_length(values, 20e-9)
    expected = 1.0 + width * mu_eff * c_eff * n_phi / length * (values["rs"] + values["rd"])
    print(f"factor {float(parts['resistance_factor']):.6f} against {expected:.6f} by hand")
    assert float(parts["resistance_factor"]) == pytest.approx(expected, rel=1e-3)
    assert expected - 1.0 > 0.05


def test_terminal_currents_balance():
    values = parameters.defaults()
    drain, gate, celsius = fit_like_points(400)
    print("checking that the four terminal currents sum to zero")
    result = vs.evaluate(values, drain, gate, 0.0, 0.0, celsius, nfin=3)
    total = result["id"] + result["ig"] + result["is"] + result["ib"]
    assert np.all(np.abs(total) <= 1e-12 * np.abs(result["id"]) + 1e-24)


def test_drain_on_the_rail_is_the_virtual_source():
    print("nmos with the gate at 0.7 V, drain terminal at 0 V and source terminal at 0.35 V")
    values = parameters.defaults()
    reversed_bias = vs.evaluate(values, 0.0, 0.7, 0.35)
    forward_bias = vs.evaluate(values, 0.35, 0.7, 0.0)
    print(f"ids {reversed_bias['ids']:.6e} A against {forward_bias['ids']:.6e} A with the terminals swapped")
    assert reversed_bias["ids"] == pytest.approx(forward_bias["ids"], rel=1e-12)
    assert reversed_bias["id"] == pytest.approx(-forward_bias["id"], rel=1e-12)

    # Compare gate currents by terminal
    print(f"igcs {reversed_bias['igcs']:.6e} A against igcd {forward_bias['igcd']:.6e} A with the terminals swapped")
    for source_name, drain_name in (("igcs", "igcd"), ("igs", "igd")):
        assert reversed_bias[source_name] == pytest.approx(forward_bias[drain_name], rel=1e-12), source_name
        assert reversed_bias[drain_name] == pytest.approx(forward_bias[source_name], rel=1e-12), drain_name
        assert abs(reversed_bias[source_name] - reversed_bias[drain_name]) > 1e-3 * abs(reversed_bias[drain_name]), source_name


def test_p_device_mirrors_n_device():
    print("comparing a p device with the mirrored n device")
    values = parameters.defaults()
    drain, gate, celsius = fit_like_points(200)
    n_result = vs.evaluate(values, drain, gate, 0.0, 0.0, celsius)
    p_result = vs.evaluate(values, -drain, -gate, 0.0, 0.0, celsius, device_type=-1)
    for key in ("ids", "id", "ig", "igidl", "igisl", "igcs", "igcd", "igs", "igd", "qg", "qd", "qs", "qb"):
        assert np.array_equal(p_result[key], -n_result[key]), key


def test_bsim_sign_of_ids():
    print("checking ids keeps the device sign for both V_ds signs")
    values = parameters.defaults()
    for device_type in (1, -1):
        result = vs.evaluate(values, device_type * np.array([0.5, -0.5]), device_type * 0.7, 0.0, device_type=device_type)
        assert np.all(np.sign(result["ids"]) == device_type)
        assert np.sign(result["id"][0]) == device_type and np.sign(result["id"][1]) == -device_type


@pytest.mark.parametrize("gate", [0.2, 0.7])
@pytest.mark.parametrize("celsius", [-40.0, 25.0, 125.0])
def test_gummel_symmetry_numpy(gate, celsius):
    values = parameters.check({name: parameters.bounds(name)[0] for name in ("agidl", "aigc", "aigsd")}, "no leakage")
    offsets = agreement.gummel_offsets()
    currents = agreement.gummel_currents_numpy(values, gate, celsius)
    symmetry = agreement.gummel_symmetry(offsets, currents, f"NumPy at {gate} V and {celsius} C")
    print(f"NumPy at V_g = {gate} V and {celsius} C: {symmetry}")
    assert symmetry.passed


def test_capacitances_of_an_off_device():
    print("checking C_gg of an off device against the overlap capacitance")
    values = parameters.check({"cgso": 2e-17, "cgdo": 3e-17, "cdsb": 1e-17}, "overlap")
    result = vs.capacitances(values, 0.7, -0.3, 0.0, 0.0, 25.0, nfin=2)
    print({key: float(value) for key, value in result.items()})
    assert result["cgg"] == pytest.approx(2 * 5e-17, rel=1e-3)
    assert result["cgd"] == pytest.approx(2 * 3e-17, rel=1e-3)
    assert result["cdd"] == pytest.approx(2 * 4e-17, rel=1e-3)


def test_capacitances_on():
    print("checking C_gg, C_gd, C_dg and C_dd of an on device in saturation and at V_ds = 0")
    values = parameters.defaults()
    saturated = vs.capacitances(values, 0.7, 0.7, 0.0)
    linear = vs.capacitances(values, 0.0, 0.7, 0.0)
    print("saturated", {key: float(value) for key, value in saturated.items()})
    print("linear", {key: float(value) for key, value in linear.items()})
    assert saturated["cgg"] > saturated["cgd"] > 0.0
    assert linear["cgd"] > saturated["cgd"]
    assert linear["cgd"] == pytest.approx(linear["cdg"], rel=1e-3)


def test_evaluate_rejects_bad_type_and_parameters():
    print("evaluating with device type 0 and with an out-of-bounds parameter")
    with pytest.raises(ValueError, match="device_type"):
        vs.evaluate(parameters.defaults(), 0.7, 0.7, 0.0, device_type=0)
    with pytest.raises(parameters.ParameterError, match="evaluate: parameter eta0"):
        vs.evaluate({"eta0": 0.5}, 0.7, 0.7, 0.0)


def test_partition_saturation_keeps_zero_drain_bias():
    print("comparing thetasat = 0 and 16 /V^2 at V_ds = 0 and in saturation")
    values = parameters.defaults()
    saturated = dict(values, thetasat=16.0)
    gate = np.linspace(-0.2, 0.8, 51)

    # Compare charges at V_ds = 0
    plain = vs.evaluate(values, 0.0, gate, 0.0)
    changed = vs.evaluate(saturated, 0.0, gate, 0.0)
    for key in ("qg", "qd", "qs"):
        assert np.array_equal(plain[key], changed[key]), key

    # Compare capacitances in weak inversion and in saturation
    plain = vs.capacitances(values, 0.7, np.array([0.0, 0.7]), 0.0)
    changed = vs.capacitances(saturated, 0.7, np.array([0.0, 0.7]), 0.0)
    print("cgg", plain["cgg"], "against", changed["cgg"])
    assert changed["cgg"][0] == pytest.approx(plain["cgg"][0], rel=1e-6)
    assert changed["cgg"][1] > plain["cgg"][1]
    assert changed["cdg"][1] > plain["cdg"][1]


def test_edge_tunnelling_follows_gate_to_end_voltage():
    print("checking igs and igd against the edge tunnelling form with rs = rd = 0")
    values = parameters.check({"rs": 0.0, "rd": 0.0}, "shorted nodes")
    result = vs.evaluate(values, 0.7, np.array([0.0, 0.7]), 0.0, nfin=2)
    width = parameters.fin_width(values, 2)

    def expected(voltage):
        effective = np.sqrt((voltage - values["vfbsd"]) ** 2 + 1e-4)
        exponent = values["bigsd"] * effective + values["cigsd"] * effective**2
        return values["aigsd"] * width * voltage * effective * np.exp(exponent)

    print("igs", result["igs"], "igd", result["igd"])
    assert result["igs"] == pytest.approx(expected(np.array([0.0, 0.7])), rel=1e-12)
    assert result["igd"] == pytest.approx(expected(np.array([-0.7, 0.0])), rel=1e-12)
    assert result["igd"][0] < 0.0 < result["igs"][1]
    silent = vs.evaluate(dict(values, aigsd=parameters.bounds("aigsd")[0]), 0.7, 0.7, 0.0)
    assert abs(silent["igs"]) < 1e-6 * abs(result["igs"][1]) and abs(silent["igd"]) < 1e-6 * abs(result["igd"][0])
