"""BSIM-CMG card copies"""

import dataclasses
import math
import re
from pathlib import Path

from quvana import files, paths, spice
from quvana.fit import points, sweeps
from quvana.fit.sweeps import DeviceModel, SweepError
from quvana.kit import KitError
from quvana.kit.card_text import Entry, card_lines, read_card
from quvana.model import parameters

# Series resistance terms of the kit cards under rdsmod = 0: rdswmin + rdsw + lrdsw * 1e-6 / Leff, per unit width
SERIES_RESISTANCE = ("rdsw", "rdswmin", "lrdsw")

# Card text
PARAMETER_NAME = re.compile(r"[A-Za-z_]\w*")
VARIANT_NAME = re.compile(r"\w[\w.+-]*")

# Defaults card_resistance assumes
RESISTANCE_NEUTRAL = {"prwgs": 0.0, "wr": 1.0, "prt": 0.0, "nrdsw": 0.0, "prdsw": 0.0, "dlbin": 0.0, "deltaw": 0.0}

# Values read back from the device may differ from those written by the print's rounding alone
READ_BACK_MATCH = 1e-9


class VariantError(SweepError):
    """A card copy that cannot be read, written or loaded."""


def _read_card(lines: list[str], card: str, path: Path) -> dict[str, Entry]:
    try:
        return read_card(lines, card, path)
    except KitError as error:
        raise VariantError(str(error)) from None


def _kit_lines(model: DeviceModel) -> list[str]:
    return model.model_file.read_text(encoding="latin-1").splitlines(keepends=True)


def _kit_model(process: str, card: str) -> DeviceModel:
    try:
        return sweeps.kit_model(process, card)
    except VariantError:
        raise
    except SweepError as error:
        raise VariantError(str(error)) from None


def _card_entries(process: str, card: str) -> tuple[Path, dict[str, Entry]]:
    model = _kit_model(process, card)
    return model.model_file, _read_card(_kit_lines(model), card, model.model_file)


def card_values(process: str, card: str, names) -> dict[str, float]:
    """The values a kit card lists for several parameters; one it does not list fails naming it."""
    path, entries = _card_entries(process, card)
    missing = [name for name in names if name.lower() not in entries]
    if missing:
        raise VariantError(f"card {card} in {path} does not list {', '.join(missing)}")
    return {name: entries[name.lower()].value for name in names}


def card_value(process: str, card: str, name: str) -> float:
    """The value a kit card lists for a parameter."""
    return card_values(process, card, (name,))[name]


def card_geometry(process: str, card: str) -> dict[str, float]:
    """Fin, oxide and length offsets of a kit card, under the VS table's names, which are BSIM-CMG's."""
    return card_values(process, card, parameters.GEOMETRY)


# BSIM-CMG's rdsmod = 0 resistance at zero charge: with prwgs = 0 the factor 1/(1 + prwgs*q_ia) smooths to
# 0.5*(1 + sqrt(1.01))
RESISTANCE_SMOOTHING = 0.5 * (1.0 + math.sqrt(1.01))


def card_resistance(process: str, card: str) -> float:
    """Series resistance a side of one fin that a kit card's BSIM-CMG applies, in ohms.

    R_ds = (rdswmin + rdsw + lrdsw*1e-6/L_eff)*1.0025/(W_eff in um), split evenly between source and drain, at
    the kit's L = 20 nm, tnom and no gate-voltage term.
    """
    listed = card_values(process, card, ("rdsw", "rdswmin", "lrdsw", *parameters.GEOMETRY))
    path, entries = _card_entries(process, card)
    for name, neutral in RESISTANCE_NEUTRAL.items():
        value = entries[name].value if name in entries else neutral
        if value != neutral:
            raise VariantError(f"card {card} in {path} sets {name} = {value:g}, which the resistance a side takes"
                               f" as {neutral:g}")
    length = parameters.transport_length(listed, sweeps.DRAWN_LENGTH)
    width = parameters.fin_width(listed, 1)
    per_width = listed["rdswmin"] + listed["rdsw"] + listed["lrdsw"] * 1e-6 / length
    return 0.5 * RESISTANCE_SMOOTHING * per_width / (width * 1e6)


def _checked_values(process: str, card: str, name: str, values: dict[str, float]) -> dict[str, float]:
    checked = {}
    for parameter, value in values.items():
        if not PARAMETER_NAME.fullmatch(parameter):
            raise VariantError(f"variant {name} of {process}/{card}: {parameter!r} is not a parameter name")
        if not math.isfinite(value):
            raise VariantError(f"variant {name} of {process}/{card}: {parameter} = {value!r} is not a finite number")
        if parameter.lower() in checked:
            raise VariantError(f"variant {name} of {process}/{card} sets {parameter} twice")
        checked[parameter.lower()] = float(value)
    if not checked:
        raise VariantError(f"variant {name} of {process}/{card} sets no parameter")
    return checked


def _check_name(name: str) -> None:
    if not VARIANT_NAME.fullmatch(name):
        raise VariantError(f"variant name {name!r} is not one word of letters, digits, '_', '.', '+' or '-'")


def _set_values(lines: list[str], card: str, values: dict[str, float], path: Path) -> None:
    entries = _read_card(lines, card, path)
    first, end = card_lines(lines, card, path)

    # Replace values right to left
    listed = sorted((entries[parameter], value) for parameter, value in values.items() if parameter in entries)
    for entry, value in reversed(listed):
        line = lines[entry.line]
        lines[entry.line] = f"{line[:entry.start]}{value:.12g}{line[entry.end:]}"

    # Append the other values
    added = [f"+{parameter} = {value:.12g}\n" for parameter, value in values.items() if parameter not in entries]
    last = max(index for index in range(first, end) if index == first or lines[index].startswith("+"))
    if not lines[last].endswith("\n"):
        lines[last] += "\n"
    lines[last + 1:last + 1] = added


def _read_back(model: DeviceModel, values: dict[str, float]) -> None:
    # Read the values back, since ngspice ignores a parameter name that BSIM-CMG lacks with a warning only
    path = model.model_file
    try:
        held = points.card_parameters(model, values)
    except spice.SpiceError as error:
        raise VariantError(f"{path}: reading the set values back from BSIM-CMG failed: {error}") from error
    for parameter, value in values.items():
        if abs(held[parameter] - value) > READ_BACK_MATCH * max(1.0, abs(value)):
            raise VariantError(
                f"{path}: BSIM-CMG holds {parameter} = {held[parameter]!r} in {model.model_name}, {value!r} written"
            )


def _write_checked(path: Path, lines: list[str], check) -> None:
    # Remove the copy and the folders made for it when its check fails, so that a failed run leaves neither
    made = [folder for folder in (path.parent, *path.parent.parents) if not folder.exists()]
    files.write_text(path, "".join(lines))
    try:
        check()
    except BaseException:
        path.unlink(missing_ok=True)
        for folder in made:
            try:
                folder.rmdir()
            except OSError:
                break
        raise


def variant_path(process: str, card: str, name: str) -> Path:
    return paths.BUILD / "cards" / process / card / name / f"7nm_{process}.pm"


def variant_model(process: str, card: str, name: str, values: dict[str, float]) -> DeviceModel:
    """A copy of a kit model file with one card's parameters set, as a model that every sweep runs."""
    _check_name(name)
    values = _checked_values(process, card, name, values)
    kit = _kit_model(process, card)
    lines = _kit_lines(kit)
    _set_values(lines, card, values, kit.model_file)

    path = variant_path(process, card, name)
    model = dataclasses.replace(kit, label=f"{process}/{card}/{name}", model_file=path)
    _write_checked(path, lines, lambda: _read_back(model, values))
    return model


# Copies with several cards set
@dataclasses.dataclass(frozen=True)
class CardsModel:
    model_file: Path
    models: dict[str, DeviceModel]


def cards_path(process: str, name: str) -> Path:
    return paths.BUILD / "cards" / process / "kit" / name / f"7nm_{process}.pm"


def cards_model(process: str, cards: dict[str, dict[str, float]], name: str) -> CardsModel:
    """A copy of a kit model file with the parameters of several cards set, and each card's model in it."""
    _check_name(name)
    if not cards:
        raise VariantError(f"variant {name} of {process} sets no card")
    if len({card.lower() for card in cards}) < len(cards):
        raise VariantError(f"variant {name} of {process} names a card twice")
    kits = {card: _kit_model(process, card) for card in cards}
    checked = {card: _checked_values(process, card, name, values) for card, values in cards.items()}

    # Set cards on one copy
    source = next(iter(kits.values()))
    lines = _kit_lines(source)
    for card, values in checked.items():
        _set_values(lines, card, values, source.model_file)

    path = cards_path(process, name)
    models = {
        card: dataclasses.replace(kit, label=f"{process}/{name}/{card}", model_file=path)
        for card, kit in kits.items()
    }

    def read_back_each():
        for card, values in checked.items():
            _read_back(models[card], values)

    _write_checked(path, lines, read_back_each)
    return CardsModel(path, models)


def intrinsic_model(process: str, card: str) -> DeviceModel:
    """The card copy with its series resistance at zero."""
    return variant_model(process, card, sweeps.INTRINSIC, dict.fromkeys(SERIES_RESISTANCE, 0.0))
