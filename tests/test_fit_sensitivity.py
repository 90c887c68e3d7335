"""On-current response and far gate current"""

import numpy as np
import pytest

from quvana import spice
from quvana.fit import sensitivity, sweeps, variants
from quvana.fit.sweeps import Grid, Sweep
from quvana.model import parameters, temperature, vs


def card_values(polarity: int) -> dict:
    values = parameters.defaults()
    values.update(vt0=0.3, rs=2000.0, rd=2000.0)
    return values


def hand_changes(values: dict) -> dict:
    """Card values of each change, written out from its title."""
    return {
        "thermal velocity 10% lower": dict(values, vth=0.9 * values["vth"]),
        "saturation velocity 10% lower": dict(values, vsat0=0.9 * values["vsat0"]),
        "threshold 30 mV higher": dict(values, vt0=values["vt0"] + 0.03),
        "series resistance removed": dict(values, rs=0.0, rd=0.0),
    }


@pytest.mark.parametrize("polarity", [1, -1])
def test_model_changes_equal_direct_evaluations(polarity):
    print(f"sensitivity: VS on-current changes of a {'n' if polarity > 0 else 'p'} card against vs.evaluate")
    values = card_values(polarity)

    def direct(trial):
        return float(vs.evaluate(trial, polarity * 0.7, polarity * 0.7, 0.0, 0.0, 25.0, 1, 20e-9, polarity)["ich"])

    base = sensitivity.model_on_current(values, 0.7, polarity)
    assert base == pytest.approx(polarity * direct(values), rel=1e-12, abs=0.0)
    assert base > 0

    # Evaluate each change from card values written out by hand, not from the change's own function
    hand = hand_changes(values)
    assert sorted(change.title for change in sensitivity.CHANGES) == sorted(hand)
    for change in sensitivity.CHANGES:
        changed = sensitivity.model_on_current(change.model(values), 0.7, polarity)
        expected = polarity * direct(hand[change.title])
        print(f"  {change.title}: {changed / base - 1:+.4%} of I_on, by hand {expected / base - 1:+.4%}")
        assert changed == pytest.approx(expected, rel=1e-12, abs=0.0), change.title

    print("sensitivity: a threshold 30 mV higher and a lower thermal velocity lower I_on, no resistance raises it")
    changes = {change.title: change for change in sensitivity.CHANGES}
    for title in ("threshold 30 mV higher", "thermal velocity 10% lower", "saturation velocity 10% lower"):
        assert sensitivity.model_on_current(changes[title].model(values), 0.7, polarity) < base, title
    assert sensitivity.model_on_current(changes["series resistance removed"].model(values), 0.7, polarity) > base


def test_mobility_by_hand():
    print("sensitivity: mu_0 of eq. 12c at 25 C by hand, v_th scaled by eq. 12b")
    values = dict(parameters.defaults(), vth=1.2e5, vtht=0.5, ute=-1.0)
    kelvin = 298.15
    thermal = 1.380649e-23 * kelvin / 1.602176634e-19
    hand = 1.2e5 * (kelvin / 300.0) ** 0.5 * values["lambda"] / (2.0 * thermal) * (kelvin / 300.0) ** -1.0
    assert float(temperature.scale(values, kelvin).mu0) == pytest.approx(hand, rel=1e-12)


def test_threshold_copy_moves_phig_by_polarity(build_folder):
    print("sensitivity: phig of the threshold copies, up on nmos_rvt and down on pmos_rvt")
    change = next(change for change in sensitivity.CHANGES if change.title == "threshold 30 mV higher")
    for card, polarity in (("nmos_rvt", 1), ("pmos_rvt", -1)):
        kit_phig = variants.card_value("TT", card, "phig")
        values = change.kit(lambda name: variants.card_value("TT", card, name), polarity)
        assert values["phig"] == pytest.approx(kit_phig + 0.03 * polarity, abs=1e-12)


def test_kit_on_current_against_a_sweep_deck(build_folder):
    print("sensitivity: I_on of the u0 and vsat copy of nmos_rvt by operating point and by an Id-Vg deck")
    change = sensitivity.CHANGES[0]
    copy = variants.variant_model("TT", "nmos_rvt", change.copy,
                                  change.kit(lambda name: variants.card_value("TT", "nmos_rvt", name), 1))
    by_point = sensitivity.kit_on_current(copy, 0.7, jobs=2)

    sweep = Sweep("on", "idvg.sp", (0.7,), Grid(0.6, 0.7, 0.1))
    name = "nmos_rvt u0-vsat-low on current by Id-Vg"
    values = spice.run_all({name: sweeps.render_deck(copy, 25.0, sweep, 0.7)}, jobs=2)[name]
    curve = sweeps.read_curve(name, values, sweep, 0.7, copy.quantities)
    by_sweep = float(curve["ids"][-1])
    print(f"  operating point {by_point:.6e} A, Id-Vg deck {by_sweep:.6e} A")
    assert by_point == pytest.approx(by_sweep, rel=1e-6)

    print("sensitivity: the copy carries less current than the kit card")
    kit = sensitivity.kit_on_current(sweeps.kit_model("TT", "nmos_rvt"), 0.7, jobs=2)
    assert 0.85 * kit < by_point < kit


def test_kit_gate_current_against_its_terminal_currents(build_folder):
    print("sensitivity: BSIM-CMG gate current of nmos_rvt at V_gs = -3 V from its parts and from the terminals")
    gate_current = sensitivity.kit_gate_current("TT", "nmos_rvt", jobs=2)
    model = sweeps.kit_model("TT", "nmos_rvt")
    sweep = Sweep("gate_reach", "idvg.sp", (0.0,), Grid(-3.0, -3.0, 1.0))
    name = "nmos_rvt gate reach terminals"
    values = spice.run_all({name: sweeps.render_deck(model, 25.0, sweep, 0.0)}, jobs=2)[name]
    curve = sweeps.read_curve(name, values, sweep, 0.0, model.quantities)
    terminals = float(curve["igidl"][0] + curve["igisl"][0] - curve["ideff"][0] - curve["iseff"][0])
    print(f"  from parts {gate_current:.6e} A, from terminals {terminals:.6e} A")
    assert gate_current < 0
    assert gate_current == pytest.approx(terminals, rel=1e-6)


def test_model_gate_current_against_vs_evaluate():
    print("sensitivity: VS gate current at V_gs = -3 V against vs.evaluate's ig")
    values = card_values(1)
    direct = float(vs.evaluate(values, 0.0, -3.0, 0.0, 0.0, 25.0, 1, 20e-9, 1)["ig"])
    assert sensitivity.model_gate_current(values, 1) == pytest.approx(direct, rel=1e-9)
    assert np.isfinite(direct) and direct < 0
