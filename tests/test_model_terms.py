"""Low-charge mobility and PTWG terms"""

import math

import numpy as np
import pytest

from quvana import paths
from quvana.model import cards, parameters, vs
from quvana.model.temperature import BOLTZMANN, ELEMENTARY_CHARGE, ZERO_CELSIUS

# Largest difference between a fitted card's subthreshold swing and the one its n0 gives
SWING_MATCH = 0.02

FITTED_CARDS = sorted((paths.ROOT / "models" / "asap7").glob("*/*.json"))


def swing(values: dict, device_type: int, gate_voltages: np.ndarray) -> float:
    """Least gate voltage a decade of channel current, mV, between neighbouring points of an Id-Vg curve at 0.05 V."""
    current = np.abs(vs.evaluate(values, 0.05 * device_type, gate_voltages * device_type, 0.0,
                                 temperature=25.0, device_type=device_type)["ids"])
    return float(np.min(1e3 * np.diff(gate_voltages) / np.diff(np.log10(current))))


# Subthreshold ideality
@pytest.mark.parametrize("path", FITTED_CARDS, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_n0_gives_the_subthreshold_swing_of_the_fitted_card(path):
    values = cards.read_fitted(path)
    device_type = 1 if path.stem.startswith("nmos") else -1

    # Take the steepest step from 0.3 V to 0.1 V below the card's threshold
    gate_voltages = np.linspace(values["vt0"] - 0.3, values["vt0"] - 0.1, 21)
    measured = swing(values, device_type, gate_voltages)
    phi_t = BOLTZMANN * (25.0 + ZERO_CELSIUS) / ELEMENTARY_CHARGE
    expected = 1e3 * (values["n0"] + values["nd"] * 0.05) * phi_t * math.log(10.0)
    print(f"{path.parent.name}/{path.stem}: swing {measured:.3f} mV a decade, n0 = {values['n0']:.4f} gives {expected:.3f}")
    assert abs(measured / expected - 1.0) <= SWING_MATCH


@pytest.mark.parametrize("ud, within", [(0.0, True), (3.0, False)])
def test_the_swing_check_catches_a_mobility_that_rises_in_subthreshold(ud, within):
    print(f"terms: swing of a card whose low-charge term varies across subthreshold, ud = {ud}")
    values = dict(parameters.defaults(), vt0=0.25, n0=1.1, nd=0.0, ud=ud, ucs=3.0, cq=0.05)
    gate_voltages = np.linspace(0.0, 0.15, 16)
    measured = swing(values, 1, gate_voltages)
    phi_t = BOLTZMANN * (25.0 + ZERO_CELSIUS) / ELEMENTARY_CHARGE
    expected = 1e3 * 1.1 * phi_t * math.log(10.0)
    print(f"terms: swing {measured:.3f} mV a decade against {expected:.3f}")
    assert (abs(measured / expected - 1.0) <= SWING_MATCH) == within


# Velocity-saturation loss with charge
@pytest.mark.parametrize("celsius, factor", [(-40.0, 1.0 + 0.004 * 66.85), (125.0, 1.0 - 0.004 * 98.15)])
def test_ptwg_adds_its_term_to_the_saturation_divisor_by_hand(celsius, factor):
    print(f"terms: PTWG term at V_gs = 0.8 V, V_ds = 0.7 V and {celsius:g} C against a hand calculation")
    values = dict(parameters.defaults(), rs=0.0, rd=0.0, ptwgt=0.004)
    kelvin = celsius + ZERO_CELSIUS
    flat = vs.channel(dict(values, ptwg=0.0), 0.7, 0.8, 0.0, 0.0, kelvin, 1, 20e-9, charges=False)
    bent = vs.channel(dict(values, ptwg=40.0), 0.7, 0.8, 0.0, 0.0, kelvin, 1, 20e-9, charges=False)

    # Form 0.5*ptwg(T)*(q_mean/C_eff)*((q_s - q_d)/C_eff)^2 from the charges of the run without it
    c_eff = 1.0 / (1.0 / parameters.insulator_capacitance(values) + 1.0 / values["cq"])
    q_s, q_d = float(flat["charge_source"]), float(flat["charge_drain"])
    term = 0.5 * 40.0 * factor * (0.5 * (q_s + q_d) / c_eff) * ((q_s - q_d) / c_eff) ** 2
    added = float(bent["saturation"] - flat["saturation"])
    print(f"terms: q_s {q_s:.4g}, q_d {q_d:.4g} C/m^2, term {added:.6g} against {term:.6g} by hand")
    assert float(bent["charge_source"]) == q_s and float(bent["charge_drain"]) == q_d
    assert added == pytest.approx(term, rel=1e-5)
    assert 0.01 < term < 10.0
    assert abs(float(bent["current"])) < abs(float(flat["current"]))


def test_ptwg_is_stronger_below_25_c():
    print("terms: the PTWG term at -40 C over the one at 125 C, with ptwgt = 0.004 1/K")
    values = dict(parameters.defaults(), ptwg=40.0, ptwgt=0.004)
    cold, hot = (vs.channel(values, 0.7, 0.8, 0.0, 0.0, celsius + ZERO_CELSIUS, 1, 20e-9, charges=False)
                 for celsius in (-40.0, 125.0))
    ratio_of_terms = (1.0 + 0.004 * 66.85) / (1.0 - 0.004 * 98.15)
    print(f"terms: ptwg(-40 C)/ptwg(125 C) = {ratio_of_terms:.4f}")
    assert ratio_of_terms > 2.0
    assert float(cold["saturation"]) > 1.0 and float(hot["saturation"]) > 1.0
