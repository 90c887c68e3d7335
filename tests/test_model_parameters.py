"""VS parameter table tests"""

import itertools
import math

import pytest

from quvana.model import parameters
from quvana.model.temperature import ZERO_CELSIUS, scale, thermal_velocity


def test_names_unique_and_defaults_inside_bounds():
    print("checking", len(parameters.PARAMETERS), "table entries")
    names = [entry.name for entry in parameters.PARAMETERS]
    assert len(names) == len(set(names))
    for entry in parameters.PARAMETERS:
        assert entry.lower <= entry.default <= entry.upper, entry.name
        assert entry.lower < entry.upper, entry.name


def test_insulator_capacitance_follows_eot():
    print("checking C_ins of the TT, FF and SS oxides against 3.9*eps0/eot")
    for eot, expected in ((1.0e-9, 0.03453), (0.75e-9, 0.04604), (1.25e-9, 0.02763)):
        values = dict(parameters.defaults(), eot=eot)
        assert parameters.insulator_capacitance(values) == pytest.approx(expected, rel=2e-4)
    assert parameters.bounds("eot") == (0.5e-9, 2e-9)


def test_kit_lengths():
    print("checking the I-V and C-V lengths of TT nmos_rvt and FF pmos_rvt at L = 20 nm")
    tt_n = dict(parameters.defaults(), xl=1e-9, lint=-2e-9, dlc=0.0)
    ff_p = dict(parameters.defaults(), xl=-0.5e-9, lint=-2.5e-9, dlc=0.0)
    assert parameters.transport_length(tt_n, 20e-9) == pytest.approx(25e-9)
    assert parameters.charge_length(tt_n, 20e-9) == pytest.approx(21e-9)
    assert parameters.transport_length(ff_p, 20e-9) == pytest.approx(24.5e-9)
    assert parameters.charge_length(ff_p, 20e-9) == pytest.approx(19.5e-9)


def test_mobility_exponent_box_keeps_ute_inside_its_bounds():
    print("checking ute = m - vtht + 1 on every corner of the exponent and vtht bounds")
    lower, upper = parameters.bounds("ute")
    reached = [parameters.ute_of(exponent, vtht)
               for exponent, vtht in itertools.product(parameters.MOBILITY_EXPONENT, parameters.bounds("vtht"))]
    assert min(reached) == lower and max(reached) == upper
    values = dict(parameters.defaults(), vtht=-0.87, ute=0.3)
    assert parameters.mobility_exponent(values) == pytest.approx(-1.57)
    assert parameters.ute_of(parameters.mobility_exponent(values), -0.87) == pytest.approx(0.3)


def test_multipliers_and_what_acts_through_them():
    print("checking the multipliers and the parameters silenced with them")
    assert parameters.multipliers() == ("ua", "ud", "ptwg", "agidl", "aigc", "aigsd")
    assert parameters.silenced(["ua"]) == ("eu",)
    assert parameters.silenced(["agidl"]) == ("bgidl", "egidl", "cgidl", "tgidl")
    assert "igt" not in parameters.silenced(["aigc"])
    assert "igt" in parameters.silenced(["aigc", "aigsd"])
    assert parameters.vanishable() == ("nd", "ua", "ud", "ptwg", "theta", "thetasat", "thetabt", "cdsb")
    for name in parameters.multipliers():
        entry = parameters.parameter(name)
        assert (entry.lower == 0.0) == (name in parameters.vanishable()), name
        assert entry.logarithmic == (name not in parameters.vanishable()), name


def test_thermal_velocity_bounds_follow_masses():
    print("checking v_th bounds against effective masses of 1 and 0.1 m_0")
    lower, upper = parameters.bounds("vth")
    assert lower == pytest.approx(float(thermal_velocity(300.0, 1.0)))
    assert upper == pytest.approx(float(thermal_velocity(300.0, 0.1)))


def test_temperature_bounds_keep_beta2_and_saturation_velocity():
    print("checking beta_2(T) >= 1 and v_sat(T) > 0 at -40 and 125 C on every corner of the bounds")
    values = parameters.defaults()
    for celsius in (-40.0, 125.0):
        kelvin = celsius + ZERO_CELSIUS
        for beta2, beta2t, vsat0, vsatt in itertools.product(
            parameters.bounds("beta2"), parameters.bounds("beta2t"), parameters.bounds("vsat0"), parameters.bounds("vsatt")
        ):
            scaled = scale(dict(values, beta2=beta2, beta2t=beta2t, vsat0=vsat0, vsatt=vsatt), kelvin)
            assert float(scaled.beta2) >= 1.0, (celsius, beta2, beta2t)
            assert float(scaled.vsat0) > 0.0, (celsius, vsat0, vsatt)


def test_temperature_bounds_check_fails_past_them():
    print("checking that beta2t just past its bound would take beta_2 below 1 at 125 C")
    lower, _ = parameters.bounds("beta2t")
    values = dict(parameters.defaults(), beta2=parameters.bounds("beta2")[0], beta2t=1.1 * lower)
    assert float(scale(values, 125.0 + ZERO_CELSIUS).beta2) < 1.0


def test_held_terms():
    print("checking terms held for a single-length silicon fin")
    held_at_zero = ("dvt0", "deta", "dn0", "dnd", "phitail", "ctr", "kbody", "lambdasat")
    for name in held_at_zero:
        entry = parameters.parameter(name)
        assert entry.default == 0.0 and not entry.fitted, name
    assert parameters.parameter("nq").default == 1.0 and not parameters.parameter("nq").fitted
    assert parameters.parameter("cq").fitted
    for name in ("lambda", "eta0", "vt0", "n0", "nd", "agidl", "aigc", "theta", "dvtt", "ute"):
        assert name in parameters.fitted_names()


def test_fin_width():
    print("checking the width of three fins with TT's and FF's fins")
    assert parameters.fin_width(parameters.defaults(), 3) == pytest.approx(3 * 70.5e-9)
    fast = dict(parameters.defaults(), hfin=34e-9, tfin=7e-9)
    assert parameters.fin_width(fast, 3) == pytest.approx(3 * (2 * 34e-9 + 7e-9))


@pytest.mark.parametrize("celsius", [-40.0, 125.0])
def test_mu0_is_the_same_through_both_forms_of_its_temperature_law(celsius):
    print(f"checking mu0 at {celsius:g} C from vtht and ute against mu0(300 K)*(T/300 K)^m")
    values = dict(parameters.defaults(), vth=1.1e5, vtht=-0.87, ute=0.3, **{"lambda": 12e-9})
    kelvin = celsius + ZERO_CELSIUS
    exponent = parameters.mobility_exponent(values)
    reference = scale(values, 300.0).mu0
    assert float(scale(values, kelvin).mu0) == pytest.approx(float(reference) * (kelvin / 300.0) ** exponent, rel=1e-12)


def test_lookup_of_unknown_name():
    print("looking up a name that is not in the table")
    with pytest.raises(parameters.ParameterError, match="nosuchparameter"):
        parameters.parameter("nosuchparameter")


def test_check_completes_with_defaults():
    print("checking a partial set")
    checked = parameters.check({"eta0": 0.1}, "partial")
    assert checked["eta0"] == 0.1
    assert checked["n0"] == parameters.parameter("n0").default


@pytest.mark.parametrize("name", ["eta0", "lambda", "eot"])
def test_check_just_past_each_bound(name):
    lower, upper = parameters.bounds(name)
    print(f"checking {name} at and just past [{lower}, {upper}]")
    parameters.check({name: lower}, "at lower")
    parameters.check({name: upper}, "at upper")
    with pytest.raises(parameters.ParameterError, match=f"source-a: parameter {name}"):
        parameters.check({name: math.nextafter(upper, math.inf)}, "source-a")
    with pytest.raises(parameters.ParameterError, match=f"source-b: parameter {name}"):
        parameters.check({name: math.nextafter(lower, -math.inf)}, "source-b")


@pytest.mark.parametrize("value", ["0.1", None, True, math.nan, math.inf])
def test_check_rejects_non_numbers(value):
    print("checking a value of", repr(value))
    with pytest.raises(parameters.ParameterError, match="garbled-source: parameter eta0"):
        parameters.check({"eta0": value}, "garbled-source")


def test_check_rejects_unknown_names():
    print("checking a set with an unknown name")
    with pytest.raises(parameters.ParameterError, match="named-source: unknown VS parameter"):
        parameters.check({"vth0": 0.3}, "named-source")
