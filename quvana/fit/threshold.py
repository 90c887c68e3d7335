"""Threshold shifts of the kit and VS cards"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from quvana import cli, paths, spice
from quvana.fit import errors, points, sweeps, threshold_voltage, variants
from quvana.fit.__main__ import FitError, supply_of
from quvana.fit.sweeps import DeviceModel, Grid, SweepError
from quvana.kit import KitError, asap7
from quvana.model import cards

# Constant-current V_T run
GATE = Grid(0.0, 0.6, 0.005)
LINEAR_DRAIN = 0.05
TEMPERATURE = 25.0

# Secant rounds of the phig match
# Stop once the miss is under 1 uV: a further step would divide by a difference of rounding noise.
ROUNDS = 4
CLOSE = 1e-6
MATCH = 1e-3

# A VS change agrees with BSIM-CMG's within this share of BSIM-CMG's change
SHARE = 0.2


class ThresholdError(ValueError):
    """A shift that cannot be matched or judged."""


@dataclass(frozen=True)
class Match:
    """A card's phig that moves BSIM-CMG's V_T by the asked shift, with the shifts it gives."""

    card: str
    shift: float
    kit_phig: float
    phig: float
    linear: float
    supply: float
    vdd: float


@dataclass(frozen=True)
class Figure:
    """Relative change of one current under the shift, VS card against BSIM-CMG."""

    card: str
    title: str
    vgs: float
    vds: float
    model: float
    kit: float

    @property
    def passed(self) -> bool:
        return within_share(self.model, self.kit)


def within_share(model: float, kit: float) -> bool:
    """|VS change - BSIM-CMG change| <= |BSIM-CMG change| / 5; a non-finite change never passes."""
    return math.isfinite(model) and math.isfinite(kit) and abs(model - kit) <= SHARE * abs(kit)


# Constant-current V_T
def extracted_threshold(model: DeviceModel, vds: float, temperature: float = TEMPERATURE, jobs=None) -> float:
    """BSIM-CMG's constant-current V_T of a device model at one V_ds, in the device's own terms."""
    vgs = GATE.values()
    data = points.operating_points(model, vgs, np.full_like(vgs, vds), temperature, jobs)
    where = f"{model.label} at V_ds = {vds:g} V, {temperature:g} C"
    return threshold_voltage.crossing(data["vgs"], data["ids"], threshold_voltage.critical_current(), where)


def model_currents(values: dict, polarity: int, vgs, vds, temperature: float = TEMPERATURE) -> np.ndarray:
    """VS channel current at each (vgs, vds) pair, in the device's own terms."""
    vgs = np.asarray(vgs, dtype=float)
    empty = np.zeros(0)
    bias = (vgs, np.broadcast_to(np.asarray(vds, dtype=float), vgs.shape), np.full(vgs.shape, temperature))
    currents, _ = errors.model_values(values, bias, (empty, empty, empty), polarity)
    return currents["ids"]


def model_threshold(values: dict, polarity: int, vds: float, temperature: float = TEMPERATURE) -> float:
    """The VS card's constant-current V_T at one V_ds, by the run and criterion of extracted_threshold."""
    vgs = GATE.values()
    ids = model_currents(values, polarity, vgs, vds, temperature)
    where = f"VS card at V_ds = {vds:g} V, {temperature:g} C"
    return threshold_voltage.crossing(vgs, ids, threshold_voltage.critical_current(), where)


def model_shift(values: dict, polarity: int, shift: float, vds: float) -> float:
    """Move of the VS card's V_T at one V_ds under vt0 + shift."""
    shifted = dict(values, vt0=values["vt0"] + shift)
    return model_threshold(shifted, polarity, vds) - model_threshold(values, polarity, vds)


# Matched phig
def secant(miss: Callable[[float], float], first: float, second: float, rounds: int = ROUNDS) -> tuple[float, float]:
    """The last of at most rounds secant steps on miss from two starts, with its miss, failing past MATCH."""
    tried = [(first, miss(first)), (second, miss(second))]
    for _ in range(rounds):
        (previous, previous_miss), (value, value_miss) = tried[-2:]
        if abs(value_miss) <= CLOSE:
            break
        if value_miss == previous_miss:
            raise ThresholdError(f"the miss is {value_miss:.6g} V at both {previous:.12g} and {value:.12g}")
        step = value - value_miss * (value - previous) / (value_miss - previous_miss)
        tried.append((step, miss(step)))

    value, value_miss = tried[-1]
    if not (math.isfinite(value_miss) and abs(value_miss) <= MATCH):
        raise ThresholdError(
            f"{len(tried) - 2} secant rounds end {1e3 * value_miss:+.4f} mV off at {value:.12g}, more than"
            f" {1e3 * MATCH:g} mV"
        )
    return value, value_miss


def phig_copy(process: str, card: str, phig: float) -> DeviceModel:
    return variants.variant_model(process, card, f"phig_{phig:.12g}", {"phig": phig})


def matched_phig(process: str, card: str, shift: float, jobs=None) -> Match:
    """The phig whose copy moves BSIM-CMG's V_T at V_ds = 0.05 V by shift, |V_T| in the device's own terms."""
    if not (math.isfinite(shift) and shift != 0.0):
        raise ThresholdError(f"{process}/{card}: a threshold shift of {shift!r} V is not a nonzero number")
    kit = sweeps.kit_model(process, card)
    kit_phig = variants.card_value(process, card, "phig")
    vdd = supply_of(process)
    base = extracted_threshold(kit, LINEAR_DRAIN, jobs=jobs)

    def miss(phig):
        return extracted_threshold(phig_copy(process, card, phig), LINEAR_DRAIN, jobs=jobs) - base - shift

    # Start from phig moved by the shift either way, since the sign differs between n and p cards
    try:
        phig, _ = secant(miss, kit_phig + shift, kit_phig - shift)
    except ThresholdError as error:
        raise ThresholdError(f"{process}/{card}: phig for a {1e3 * shift:+g} mV shift: {error}") from None

    # Measure both matched shifts
    copy = phig_copy(process, card, phig)
    linear = extracted_threshold(copy, LINEAR_DRAIN, jobs=jobs) - base
    supply = extracted_threshold(copy, vdd, jobs=jobs) - extracted_threshold(kit, vdd, jobs=jobs)
    return Match(card, shift, kit_phig, phig, linear, supply, vdd)


def shifted_kit_model(process: str, matches, name: str) -> variants.CardsModel:
    """A copy of the kit model file with phig of each matched card at its matched value."""
    return variants.cards_model(process, {match.card: {"phig": match.phig} for match in matches}, name)


# Device figures
def device_changes(process: str, values: dict, match: Match, vdd: float, jobs=None) -> tuple[Figure, ...]:
    """I_on and half-gate current changes at 25 C, VS card with vt0 + shift against BSIM-CMG with the matched phig."""
    card, shift = match.card, match.shift
    kit = sweeps.kit_model(process, card)
    copy = phig_copy(process, card, match.phig)
    titles = ("I_on", "I at half gate")
    vgs = np.array([vdd, vdd / 2])
    vds = np.array([vdd, vdd])

    # Run both at equal biases
    model = model_currents(dict(values, vt0=values["vt0"] + shift), kit.polarity, vgs, vds)
    model = model / model_currents(values, kit.polarity, vgs, vds) - 1.0
    reference = points.operating_points(copy, vgs, vds, TEMPERATURE, jobs)["ids"]
    reference = reference / points.operating_points(kit, vgs, vds, TEMPERATURE, jobs)["ids"] - 1.0
    return tuple(
        Figure(card, title, float(gate), float(drain), float(model_change), float(kit_change))
        for title, gate, drain, model_change, kit_change in zip(titles, vgs, vds, model, reference)
    )


# Command line
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m quvana.fit.threshold",
        description="Match BSIM-CMG's phig to a threshold shift and compare current changes with the VS card's.",
    )
    parser.add_argument("--process", required=True, choices=asap7.PROCESSES)
    parser.add_argument("--card", required=True, action="append", help="kit model name, repeatable")
    parser.add_argument("--models", required=True, type=Path, help="folder of process folders holding CARD.json")
    parser.add_argument("--shift", required=True, type=float, help="volts, + raises |V_T| of n and p cards alike")
    parser.add_argument("-j", "--jobs", type=cli.positive_count)
    arguments = parser.parse_args(argv)
    process, shift = arguments.process, arguments.shift

    # Read inputs before running
    folder = arguments.models / process
    if not folder.is_dir():
        raise ThresholdError(f"models folder {paths.shown(folder)} not found")
    kits = {card: sweeps.kit_model(process, card) for card in arguments.card}
    fitted = {card: cards.read_fitted(folder / f"{card}.json") for card in kits}
    vdd = supply_of(process)

    # Match and compare each card
    missed = 0
    matches = []
    for card, values in fitted.items():
        polarity = kits[card].polarity
        match = matched_phig(process, card, shift, arguments.jobs)
        matches.append(match)
        print(f"{process} {card}: phig {match.kit_phig:.6g} -> {match.phig:.9g}"
              f" ({1e3 * (match.phig - match.kit_phig):+.3f} mV)")
        print(f"  BSIM-CMG V_T {1e3 * match.linear:+.3f} mV at V_ds = {LINEAR_DRAIN:g} V,"
              f" {1e3 * match.supply:+.3f} mV at {vdd:g} V")
        print(f"  VS vt0 {1e3 * shift:+g} mV: V_T {1e3 * model_shift(values, polarity, shift, LINEAR_DRAIN):+.3f} mV"
              f" at V_ds = {LINEAR_DRAIN:g} V, {1e3 * model_shift(values, polarity, shift, vdd):+.3f} mV at {vdd:g} V")
        for figure in device_changes(process, values, match, vdd, arguments.jobs):
            missed += not figure.passed
            print(f"  {figure.title} (V_gs = {figure.vgs:g} V, V_ds = {figure.vds:g} V):"
                  f" VS {100 * figure.model:+.2f}%, BSIM-CMG {100 * figure.kit:+.2f}%:"
                  f" {'pass' if figure.passed else 'MISS'}")

    # Write the shifted kit copy
    copy = shifted_kit_model(process, matches, f"threshold{1e3 * shift:+g}mV")
    print(f"wrote {paths.shown(copy.model_file)} with phig of {', '.join(fitted)} matched")
    if missed:
        print(f"{missed} figure(s) differ from BSIM-CMG's by more than a fifth of its change")
        return 1
    return 0


if __name__ == "__main__":
    # Run the imported module's main, so that its error classes are those that the functions raise
    from quvana.fit import threshold
    failures = (threshold.ThresholdError, SweepError, spice.SpiceError, sweeps.FigureError, cards.CardError,
                FitError, KitError)
    sys.exit(cli.run("threshold", threshold.main, failures))
