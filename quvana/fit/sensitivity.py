"""On-current response to parameter changes"""

from dataclasses import dataclass
from typing import Callable

import numpy as np

from quvana import spice
from quvana.fit import errors, points, sweeps, variants
from quvana.fit.sweeps import Grid, Sweep, SweepError
from quvana.model import temperature

# Bias of the on current: V_gs = V_ds = VDD at the kit cards' tnom
ON_TEMPERATURE = 25.0

# Gate bias of the tunnelling reach, with drain, source and body at 0
REACH_GATE = -3.0


@dataclass(frozen=True)
class Change:
    """A change of the VS card and its BSIM-CMG counterpart, as a named card copy."""

    title: str
    copy: str
    model_terms: str
    kit_terms: str
    model: Callable[[dict], dict]
    kit: Callable[[Callable[[str], float], int], dict]


# Changes whose I_on response is compared
# A threshold 30 mV higher is phig 30 mV higher on an n card and 30 mV lower on a p card.
CHANGES = (
    Change("thermal velocity 10% lower", "u0-vsat-low", "vth x 0.9", "u0 x 0.9 and vsat x 0.9",
           lambda values: dict(values, vth=0.9 * values["vth"]),
           lambda read, polarity: {"u0": 0.9 * read("u0"), "vsat": 0.9 * read("vsat")}),
    Change("saturation velocity 10% lower", "vsat-low", "vsat0 x 0.9", "vsat x 0.9",
           lambda values: dict(values, vsat0=0.9 * values["vsat0"]),
           lambda read, polarity: {"vsat": 0.9 * read("vsat")}),
    Change("threshold 30 mV higher", "phig-30mV", "vt0 + 30 mV", "phig moved 30 mV",
           lambda values: dict(values, vt0=values["vt0"] + 0.03),
           lambda read, polarity: {"phig": read("phig") + 0.03 * polarity}),
    Change("series resistance removed", sweeps.INTRINSIC, "rs = rd = 0", "rdsw = rdswmin = lrdsw = 0",
           lambda values: dict(values, rs=0.0, rd=0.0),
           lambda read, polarity: dict.fromkeys(variants.SERIES_RESISTANCE, 0.0)),
)


def model_on_current(values: dict, vdd: float, polarity: int) -> float:
    """VS channel current at V_gs = V_ds = VDD, in the device's own terms."""
    empty = np.zeros(0)
    bias = (np.array([vdd]), np.array([vdd]), np.array([ON_TEMPERATURE]))
    currents, _ = errors.model_values(values, bias, (empty, empty, empty), polarity)
    return float(currents["ids"][0])


def kit_on_current(model: sweeps.DeviceModel, vdd: float, jobs=None) -> float:
    """BSIM-CMG channel current at V_gs = V_ds = VDD, in the device's own terms."""
    return float(points.operating_points(model, [vdd], [vdd], ON_TEMPERATURE, jobs)["ids"][0])


def on_current_changes(process: str, card: str, values: dict, vdd: float, jobs=None) -> list[dict]:
    """Relative I_on change of the VS card and of BSIM-CMG under each change."""
    kit = sweeps.kit_model(process, card)
    polarity = kit.polarity
    model_base = model_on_current(values, vdd, polarity)
    kit_base = kit_on_current(kit, vdd, jobs)

    def read(name):
        return variants.card_value(process, card, name)

    rows = []
    for change in CHANGES:
        copy = variants.variant_model(process, card, change.copy, change.kit(read, polarity))
        rows.append({
            "title": change.title,
            "model_terms": change.model_terms,
            "kit_terms": change.kit_terms,
            "model": model_on_current(change.model(values), vdd, polarity) / model_base - 1.0,
            "kit": kit_on_current(copy, vdd, jobs) / kit_base - 1.0,
        })
    return rows


def mobility(process: str, card: str, values: dict) -> dict:
    """Low-field mobility of eq. 12c at tnom beside the card's u0, in m^2/Vs."""
    kelvin = ON_TEMPERATURE + temperature.ZERO_CELSIUS
    return {"model": float(temperature.scale(values, kelvin).mu0), "kit": variants.card_value(process, card, "u0")}


# Gate current at a far bias
GATE_CURRENTS = ("igcs", "igcd", "igs", "igd")


def model_gate_current(values: dict, polarity: int, gate: float = REACH_GATE) -> float:
    """VS gate current from the gate at V_gs = gate, V_ds = 0, in the device's own terms."""
    empty = np.zeros(0)
    bias = (np.array([gate]), np.array([0.0]), np.array([ON_TEMPERATURE]))
    currents, _ = errors.model_values(values, bias, (empty, empty, empty), polarity)
    return float(sum(currents[name][0] for name in GATE_CURRENTS))


def kit_gate_current(process: str, card: str, gate: float = REACH_GATE, jobs=None) -> float:
    """BSIM-CMG gate current from the gate at V_gs = gate, V_ds = 0, in the device's own terms."""
    model = sweeps.kit_model(process, card)
    sweep = Sweep("gate_reach", "idvg.sp", (0.0,), Grid(gate, gate, 1.0))
    name = f"{model.label}/{ON_TEMPERATURE:g}C/gate_reach"
    text = sweeps.render_deck(model, ON_TEMPERATURE, sweep, 0.0)
    values = spice.run_all({name: text}, jobs=jobs)[name]
    curve = sweeps.read_curve(name, values, sweep, 0.0, model.quantities)
    if len(curve["vgs"]) != 1:
        raise SweepError(f"deck {name}: {len(curve['vgs'])} points, one asked for")
    return float(sum(curve[quantity][0] for quantity in GATE_CURRENTS))
