"""Threshold and thermal-velocity what-if"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from quvana import cli, paths
from quvana.char import characterise, energy, function, grid, measure
from quvana.char.grid import Table
from quvana.fit import threshold, variants
from quvana.fit.sweeps import SweepError
from quvana.kit import KitError, asap7, load
from quvana.liberty.header import LibertyError
from quvana.model import cards
from quvana.spice import SpiceError

# Delay tables judged at each point
DELAYS = ("cell_rise", "cell_fall")

# A shifted delay changes as BSIM-CMG's does within the device check's fifth of BSIM-CMG's change or this many ps
SHARE = threshold.SHARE
FLOOR_PS = 0.5

# Points of the check, slew in ps and load in fF: one on the refined grid and one between its points
# Both run in one call, so that the larger load's window is planned from the smaller one's figures.
GRID_POINT = (40.0, 92.16)
BETWEEN_POINT = (30.0, 230.4)
POINTS = (GRID_POINT, BETWEEN_POINT)

# The thermal-velocity scale reported beside BSIM-CMG with u0 and vsat scaled alike
REPORTED_SCALE = 0.9

# A written table entry and a direct run of the same deck give the same number to print precision
WRITTEN_MATCH = 1e-4


class WhatIfError(RuntimeError):
    """A shift that cannot be written, characterised or judged."""


@dataclass(frozen=True)
class Shift:
    """Threshold offsets of the n and p cards in volts, in each device's own terms, and a thermal-velocity scale."""

    dvt_n: float = 0.0
    dvt_p: float = 0.0
    vth_scale: float = 1.0

    def __post_init__(self):
        for name in ("dvt_n", "dvt_p", "vth_scale"):
            if not math.isfinite(getattr(self, name)):
                raise WhatIfError(f"what-if {name} is {getattr(self, name)}")
        if self.vth_scale <= 0.0:
            raise WhatIfError(f"what-if vth_scale is {self.vth_scale:g}, not above zero")

    @property
    def nominal(self) -> bool:
        return self.dvt_n == 0.0 and self.dvt_p == 0.0 and self.vth_scale == 1.0

    def name(self) -> str:
        """Folder name of the shift, such as dvtn+30mV_dvtp+30mV or vth0.9."""
        parts = []
        for label, value in (("dvtn", self.dvt_n), ("dvtp", self.dvt_p)):
            if value != 0.0:
                parts.append(f"{label}{value * 1e3:+g}mV")
        if self.vth_scale != 1.0:
            parts.append(f"vth{self.vth_scale:g}")
        return "_".join(parts) or "nominal"

    def offset(self, card_name: str) -> float:
        return self.dvt_n if cards.polarity(card_name) > 0 else self.dvt_p


# Shifted cards
def shifted_values(values: dict, card_name: str, shift: Shift) -> dict:
    """VS card values with vt0 moved by the card's offset and vth scaled."""
    return dict(values, vt0=values["vt0"] + shift.offset(card_name), vth=values["vth"] * shift.vth_scale)


def vs_cards(shift: Shift, process: str, models: Path = paths.MODELS / "asap7") -> Path:
    """build/models/asap7/whatif/NAME/7nm_PROCESS_vs.pm from the fitted cards, each shifted."""
    folder = Path(models) / process
    fitted = sorted(path for path in folder.glob("*.json") if cards.CARD_FILE.match(path.name)) if folder.is_dir() else []
    if not fitted:
        raise WhatIfError(f"{folder}: no fitted card files to shift")
    shifted = {}
    for path in fitted:
        card_name = path.stem
        shifted[card_name] = (cards.polarity(card_name), shifted_values(cards.read_fitted(path), card_name, shift))
    target = paths.BUILD / "models" / "asap7" / "whatif" / shift.name() / f"7nm_{process}_vs.pm"
    return cards.write_cards(target, shifted, f"{cards.GENERATOR} from {folder}, shifted {shift.name()}")


def kit_cards(shift: Shift, process: str, card_names, jobs=None) -> Path:
    """A copy of the kit's model file with phig of each card moved to its matched threshold offset, and u0 and vsat scaled."""
    changes = {}
    for card_name in card_names:
        values = {}
        offset = shift.offset(card_name)
        if offset != 0.0:
            values["phig"] = threshold.matched_phig(process, card_name, offset, jobs).phig
        if shift.vth_scale != 1.0:
            for name in ("u0", "vsat"):
                values[name] = variants.card_value(process, card_name, name) * shift.vth_scale
        if values:
            changes[card_name] = values
    return variants.cards_model(process, changes, f"whatif-{shift.name()}").model_file


def card(flavour: str, corner, kind: str, shift: Shift, jobs=None) -> asap7.Card:
    """The card of a flavour at a corner under a shift, written where it is needed."""
    nominal = asap7.card(flavour, corner, kind)
    if shift.nominal:
        return nominal
    process = asap7.corner_of(corner).process
    if kind == "vs":
        path = vs_cards(shift, process)
    else:
        path = kit_cards(shift, process, (nominal.nmos, nominal.pmos), jobs)
    return asap7.Card(path, nominal.osdi, nominal.nmos, nominal.pmos, kind)


# Judging
@dataclass(frozen=True)
class Change:
    """One delay's change under a shift, from the VS Liberty and from BSIM-CMG."""

    arc: str
    table: str
    point: tuple[float, float]
    model_ps: float
    reference_ps: float

    @property
    def allowed_ps(self) -> float:
        return max(SHARE * abs(self.reference_ps), FLOOR_PS)

    @property
    def passed(self) -> bool:
        return abs(self.model_ps - self.reference_ps) <= self.allowed_ps

    def line(self) -> str:
        verdict = "pass" if self.passed else "MISS"
        return (f"{self.arc} {self.table} at {self.point[0]:g} ps, {self.point[1]:g} fF: VS {self.model_ps:+.3f} ps,"
                f" BSIM-CMG {self.reference_ps:+.3f} ps, difference {self.model_ps - self.reference_ps:+.3f} ps"
                f" of {self.allowed_ps:.3f} ps: {verdict}")


def timing_tables(liberty_path: Path, cell: str, names=DELAYS) -> dict:
    """The named tables of each arc of a written cell, keyed by (related pin, output pin, when)."""
    source = str(liberty_path)
    try:
        group = energy.cell_group(liberty_path, cell)
    except energy.EnergyError as error:
        raise WhatIfError(str(error)) from None
    found = {}
    for pin in group.subgroups("pin"):
        for timing in pin.subgroups("timing"):
            related = timing.attribute("related_pin")
            if related is None:
                raise WhatIfError(f"{source}:{timing.line}: timing of pin {pin.names[0]} has no related_pin")
            when = timing.attribute("when")
            key = (related[1], pin.names[0], when[1] if when else None)
            where = f"timing of {pin.names[0]} from {related[1]}"
            try:
                found[key] = {name: energy.power_table(timing, name, source, where) for name in names}
            except energy.EnergyError as error:
                raise WhatIfError(str(error)) from None
    if not found:
        raise WhatIfError(f"{source}: cell {cell} has no timing group")
    return found


def lookup(table: Table, point: tuple[float, float], where: str) -> float:
    try:
        return grid.interpolate(table, point[0], point[1], where)
    except grid.GridError as error:
        raise WhatIfError(str(error)) from None


def reference_delays(cell: str, corner: str, card: asap7.Card, points, jobs=None) -> dict:
    """Delays of each arc at each point, simulated with the given card and keyed like timing_tables, then by point."""
    bench = measure.Bench(cell, corner, card.kind, card=card)
    truth = measure.truth_table(bench)
    inputs = truth["inputs"]
    delays = {}
    for output in truth["outputs"]:
        for pin in inputs:
            senses = function.arc_senses(inputs, truth["rows"], output, pin)
            conditional = len(senses) > 1
            for side, _ in senses:
                when = function.when_text(characterise.side_order(inputs, side)) if conditional else None
                figures = measure.measure_entries(bench, pin, output, side, list(points), jobs=jobs)
                delays[(pin, output, when)] = figures
    return delays


def changes(cell: str, corner: str, shift: Shift, jobs=None) -> list[Change]:
    """Each delay's change under the shift at the grid point and between grid points, VS Liberty against BSIM-CMG."""
    nominal_path = characterise.library_path(cell, corner)
    shifted_path = characterise.library_path(cell, corner, "vs", shift.name())
    nominal = timing_tables(nominal_path, cell)
    shifted = timing_tables(shifted_path, cell)
    if set(nominal) != set(shifted):
        raise WhatIfError(f"{shifted_path}: arcs {sorted(map(str, shifted))} differ from {nominal_path}")

    # Simulate BSIM-CMG unshifted and shifted
    flavour = asap7.flavour(cell)
    reference = reference_delays(cell, corner, asap7.card(flavour, corner, "bsimcmg"), POINTS, jobs)
    moved = reference_delays(cell, corner, card(flavour, corner, "bsimcmg", shift, jobs), POINTS, jobs)

    # Compare the changes arc by arc
    conditional = any(when is not None for _, _, when in nominal)
    found = []
    for key in sorted(nominal, key=str):
        related, output, when = key
        if conditional and when is None:
            continue
        if key not in reference:
            raise WhatIfError(f"{shifted_path}: arc {related} to {output} when {when} has no BSIM-CMG counterpart")
        arc = f"{related}->{output}" + (f" when {when}" if when else "")
        for point in POINTS:
            for name in DELAYS:
                model = (lookup(shifted[key][name], point, f"{shifted_path} {arc} {name}")
                         - lookup(nominal[key][name], point, f"{nominal_path} {arc} {name}"))
                bsim = moved[key][point][name] - reference[key][point][name]
                found.append(Change(arc, name, point, model, bsim))
    return found


def written_against_direct(cell: str, corner: str, shift: Shift, jobs=None) -> list[str]:
    """Misses of the shifted VS Liberty against a direct simulation of the shifted VS card at the grid point."""
    shifted_path = characterise.library_path(cell, corner, "vs", shift.name())
    tables = timing_tables(shifted_path, cell)
    direct = reference_delays(cell, corner, card(asap7.flavour(cell), corner, "vs", shift, jobs), POINTS, jobs)
    misses = []
    for key, by_point in direct.items():
        figures = by_point[GRID_POINT]
        if key not in tables:
            raise WhatIfError(f"{shifted_path}: no timing group for {key[0]} to {key[1]} when {key[2]}")
        for name in DELAYS:
            written = lookup(tables[key][name], GRID_POINT, f"{shifted_path} {name}")
            if abs(written - figures[name]) > WRITTEN_MATCH * abs(figures[name]):
                misses.append(f"{shifted_path}: {key[0]}->{key[1]} {name} at {GRID_POINT[0]:g} ps,"
                              f" {GRID_POINT[1]:g} fF is {written:.4f} ps, a direct run of its card gives"
                              f" {figures[name]:.4f} ps")
    return misses


def scale_figures(cell: str, corner: str, scale: float, jobs=None) -> list[str]:
    """Delay changes with vth scaled on the VS cards beside BSIM-CMG with u0 and vsat scaled alike, as lines."""
    flavour = asap7.flavour(cell)
    shift = Shift(vth_scale=scale)
    kinds = ("vs", "bsimcmg")
    nominal = {kind: reference_delays(cell, corner, asap7.card(flavour, corner, kind), POINTS, jobs) for kind in kinds}
    moved = {kind: reference_delays(cell, corner, card(flavour, corner, kind, shift, jobs), POINTS, jobs)
             for kind in kinds}
    lines = []
    for key in nominal["vs"]:
        for point in POINTS:
            for name in DELAYS:
                vs_change = moved["vs"][key][point][name] - nominal["vs"][key][point][name]
                kit_change = moved["bsimcmg"][key][point][name] - nominal["bsimcmg"][key][point][name]
                lines.append(f"{key[0]}->{key[1]} {name} at {point[0]:g} ps, {point[1]:g} fF: vth x {scale:g}"
                             f" {vs_change:+.3f} ps, BSIM-CMG u0 and vsat x {scale:g} {kit_change:+.3f} ps")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m quvana.char.whatif",
                                     description="Judge a cell's delay change under a threshold shift of both devices.")
    parser.add_argument("cell")
    parser.add_argument("--kit", default="asap7")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--dvt", type=float, required=True, help="threshold offset of the n and p cards, volts")
    parser.add_argument("-j", "--jobs", type=cli.positive_count)
    arguments = parser.parse_args(argv)

    try:
        load(arguments.kit)
        shift = Shift(arguments.dvt, arguments.dvt)
        print(f"what-if {arguments.cell} {arguments.corner}: {shift.name()} on the VS Liberty against BSIM-CMG"
              " with phig matched", flush=True)
        found = changes(arguments.cell, arguments.corner, shift, arguments.jobs)
        misses = written_against_direct(arguments.cell, arguments.corner, shift, arguments.jobs)
        figures = scale_figures(arguments.cell, arguments.corner, REPORTED_SCALE, arguments.jobs)
    except (WhatIfError, KitError, LibertyError, SpiceError, SweepError, measure.MeasureError, grid.GridError,
            cards.CardError) as error:
        print(f"what-if {arguments.cell} {arguments.corner}: cannot run: {cli.describe(error)}", file=sys.stderr)
        print("whatif: FAIL")
        return 1

    for change in found:
        print(f"what-if {arguments.cell} {arguments.corner} {change.line()}")
    for line in misses:
        print(f"what-if {arguments.cell} {arguments.corner}: MISS: {line}")
    for line in figures:
        print(f"what-if {arguments.cell} {arguments.corner} figure: {line}")
    passed = sum(change.passed for change in found)
    print(f"what-if {arguments.cell} {arguments.corner}: {passed} of {len(found)} delay changes within a fifth of"
          f" BSIM-CMG's or {FLOOR_PS:g} ps; the written tables match a direct run at the grid point"
          + ("" if not misses else f" except {len(misses)}"))
    verdict = passed == len(found) and not misses
    print(f"whatif: {'PASS' if verdict else 'FAIL'}")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(cli.run("whatif", main))
