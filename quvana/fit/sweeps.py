"""Device sweeps over bias and temperature"""

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from quvana import cli, paths, spice
from quvana.kit import KitError, asap7, card_text

TEMPERATURES = (-40.0, 0.0, 25.0, 75.0, 100.0, 125.0)

# Instance operating-point values
# Read each current from the device rather than from its sources: the kit cards turn on GIDL with
# gidlmod=1 and gate tunnelling with igcmod=1, and each of these currents is fitted on its own.
# igs and igd are BSIM-CMG's gate-to-source and gate-to-drain overlap tunnelling, which igcmod=1
# turns on alongside the channel terms igcs and igcd.
CURRENTS = ("ids", "igidl", "igisl", "igcs", "igcd", "igs", "igd")
CAPACITANCES = ("cgg", "cgd", "cdg", "cdd")

# Terminal currents for the balance
TERMINAL_CURRENTS = ("ideff", "iseff")

# Solver tolerances of the sweep and agreement decks
# Set abstol far below ngspice's 1 pA default, which gave 2.27e-13 A in one deck and 7.60e-13 A in
# another for the same subthreshold point.
TOLERANCES = {"abstol": 1e-18, "reltol": 1e-8, "vntol": 1e-12}

# Kit instance of every sweep
DRAWN_LENGTH = 20e-9
SWEEP_FINS = 1
KIT_INSTANCE = f"L={DRAWN_LENGTH:g} nfin={SWEEP_FINS}"

# C-V signal frequency
CV_FREQUENCY = 1e6

# Terminal drive resistance
DRIVE_RESISTANCE = 1e-6

# Sweep file sign convention
CONVENTION = (
    "bias and currents in the device's own terms: p-device voltages and currents are multiplied by -1;"
    " currents by terminal, ids from drain to source, gate currents from the gate"
)

# Check bounds
# The terminal drives leave each node I*R below its set value, under 1e-10 V at 100 uA.
# Printed values carry 11 digits, so the current balance is held to 1e-9 of the larger current.
BIAS_MATCH = 1e-9
BALANCE_MATCH = 1e-9
BALANCE_FLOOR = 1e-21

# Bias levels
# Printed biases sit within BIAS_MATCH of their grid value, so biases are grouped to the microvolt
LEVEL_MATCH = 1e-6
BIAS_DIGITS = 6


class SweepError(Exception):
    """A sweep that cannot be set up, read or assembled."""


class FigureError(ValueError):
    """A sweep from which a figure cannot be formed."""


def levels(bias) -> np.ndarray:
    """Distinct bias values of a set of points, to the microvolt."""
    return np.unique(np.round(np.asarray(bias, dtype=float), BIAS_DIGITS))


@dataclass(frozen=True)
class Grid:
    start: float
    stop: float
    step: float

    def values(self) -> np.ndarray:
        count = round((self.stop - self.start) / self.step) + 1
        return np.round(self.start + self.step * np.arange(count), 9)


@dataclass(frozen=True)
class Sweep:
    name: str
    template: str
    fixed: tuple[float, ...]
    grid: Grid

    @property
    def axis(self) -> str:
        """The swept bias: V_ds on Id-Vd sweeps, V_gs on the others."""
        return "vds" if self.template == "idvd.sp" else "vgs"


class SweepDeck(NamedTuple):
    temperature: float
    sweep: Sweep
    fixed: float
    text: str


@dataclass(frozen=True)
class DeviceModel:
    label: str
    model_file: Path
    osdi_file: Path
    model_name: str
    polarity: int
    instance: str = KIT_INSTANCE
    quantities: tuple[str, ...] = CURRENTS + TERMINAL_CURRENTS

    # BSIM-CMG exchanges source and drain inside the device at V_ds < 0 and reports ids as a
    # positive magnitude, igcs/igcd and igs/igd in the exchanged frame, but igidl/igisl by terminal.
    exchanged_at_reverse: bool = True


# Reach of the sweeps past the supply
# The Id-Vg and Id-Vd sweeps take V_gs to VDD + 0.45 V and the Id-Vd sweeps V_ds to VDD + 0.1 V, at least
# 0.8 V, so that the fit and the safe-operation comparison see where the curves go past the supply.
GATE_REACH = 0.45
DRAIN_REACH = 0.1
DRAIN_FLOOR = 0.8


def gate_values(vdd: float) -> tuple[float, ...]:
    """Id-Vd gate biases: 0.2 V upwards in 0.1 V steps, ending on VDD + 0.45 V."""
    top = round(vdd + GATE_REACH, 2)
    values = [round(0.2 + 0.1 * step, 9) for step in range(int(round((top - 0.2) / 0.1)) + 1)]
    values = [value for value in values if value < top - 1e-9]
    return tuple(values + [top])


def bias_table(vdd: float) -> list[Sweep]:
    """Id-Vg, Id-Vd, half-supply, reversed and C-V sweeps of a card, in the device's own (mirrored) terms."""
    half = round(vdd / 2, 9)
    gate = Grid(-0.3, round(vdd + GATE_REACH, 2), 0.01)
    drain = Grid(0.0, max(DRAIN_FLOOR, round(vdd + DRAIN_REACH, 2)), 0.01)
    return [
        Sweep("idvg_low", "idvg.sp", (0.05,), gate),
        Sweep("idvg_high", "idvg.sp", (0.63, 0.7, 0.77), gate),
        Sweep("idvd", "idvd.sp", gate_values(vdd), drain),
        Sweep("idvg_half", "idvg.sp", (half,), gate),
        Sweep("idvd_half", "idvd.sp", (half,), drain),
        Sweep("reversed", "idvg.sp", (-0.05, -0.35), Grid(0.0, 0.8, 0.05)),
        Sweep("cv", "cv.sp", (0.0, half, vdd), Grid(-0.2, 0.8, 0.02)),
    ]


# Kit cards
def kit_model(process: str, card: str) -> DeviceModel:
    """BSIM-CMG card of the ASAP7 kit, read in full, with its polarity from the card's type."""
    try:
        model_file, osdi_file = asap7.card_file(process, "bsimcmg")
    except KitError as error:
        raise SweepError(str(error)) from error
    for path in (model_file, osdi_file):
        if not path.is_file():
            raise SweepError(f"kit file {path} not found")

    # Read every value of the card before ngspice does, since ngspice reads phig = 4.3x72 as 4.3 and says nothing
    lines = model_file.read_text(encoding="latin-1").splitlines(keepends=True)
    try:
        entries = card_text.read_card(lines, card, model_file)
    except KitError as error:
        raise SweepError(str(error)) from None
    try:
        asap7.check_model(card)
    except KitError as error:
        raise SweepError(f"{model_file}: {error}") from error
    polarity = entries.get("type")
    if polarity is None or polarity.value not in (1.0, -1.0):
        raise SweepError(f"{model_file}: card {card} has no type = 1 or type = -1")
    return DeviceModel(f"{process}/{card}", model_file, osdi_file, card, int(polarity.value))


# Deck building
def _deck_name(model: DeviceModel, temperature: float, sweep: Sweep, fixed: float) -> str:
    held = "vgs" if sweep.axis == "vds" else "vds"
    return f"{model.label}/{temperature:g}C/{sweep.name}/{held}={fixed:g}"


def device_context(model: DeviceModel, title: str, temperature: float, tolerances=TOLERANCES) -> dict:
    """Template values of a deck that drives one kit device."""
    return dict(
        title=title,
        temperature=temperature,
        model_file=model.model_file,
        osdi_file=model.osdi_file,
        model_name=model.model_name,
        instance=model.instance,
        polarity=model.polarity,
        drive_resistance=DRIVE_RESISTANCE,
        **tolerances,
    )


def render_deck(model: DeviceModel, temperature: float, sweep: Sweep, fixed: float, tolerances=TOLERANCES) -> str:
    context = device_context(model, f"{model.label} {sweep.name}", temperature, tolerances)
    swept = sweep.grid.values().tolist()
    if sweep.template == "idvg.sp":
        context.update(quantities=model.quantities, drain_values=[fixed], gate_values=swept)
    elif sweep.template == "idvd.sp":
        context.update(quantities=model.quantities, gate_values=[fixed], drain_values=swept)
    else:
        context.update(drain_values=[fixed], gate_values=swept, frequency=CV_FREQUENCY)
    return spice.render(sweep.template, **context)


def sweep_decks(model: DeviceModel, temperatures, vdd: float) -> dict[str, SweepDeck]:
    """Every deck of a model, one a temperature, sweep and fixed bias."""
    decks = {}
    for temperature in temperatures:
        for sweep in bias_table(vdd):
            for fixed in sweep.fixed:
                name = _deck_name(model, temperature, sweep, fixed)
                decks[name] = SweepDeck(temperature, sweep, fixed, render_deck(model, temperature, sweep, fixed))
    return decks


# Result assembly
def read_curve(name: str, values: dict, sweep: Sweep, fixed: float, quantities) -> dict[str, np.ndarray]:
    grid = sweep.grid.values()
    swept, held = ("vds", "vgs") if sweep.axis == "vds" else ("vgs", "vds")

    # Check point counts and biases
    for quantity in (swept, held, *quantities):
        count = len(values.get(quantity, []))
        if count != len(grid):
            raise SweepError(f"deck {name}: {count} values of {quantity}, grid has {len(grid)}")
    swept_values = np.array(values[swept])
    held_values = np.array(values[held])
    if np.max(np.abs(swept_values - grid)) > BIAS_MATCH:
        raise SweepError(f"deck {name}: printed {swept} {swept_values.tolist()} differs from the grid")
    if np.max(np.abs(held_values - fixed)) > BIAS_MATCH:
        raise SweepError(f"deck {name}: printed {held} differs from {fixed}")

    curve = {quantity: np.array(values[quantity]) for quantity in quantities}
    curve["vgs"] = np.array(values["vgs"])
    curve["vds"] = np.array(values["vds"])
    curve["index"] = np.arange(len(grid))
    return curve


def to_terminal_frame(curve: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    """Undo BSIM-CMG's source and drain exchange at V_ds < 0, so every value is by terminal."""
    reverse = curve["vds"] < 0
    mapped = dict(curve)
    mapped["ids"] = np.where(reverse, -curve["ids"], curve["ids"])
    for source_name, drain_name in (("igcs", "igcd"), ("igs", "igd")):
        mapped[source_name] = np.where(reverse, curve[drain_name], curve[source_name])
        mapped[drain_name] = np.where(reverse, curve[source_name], curve[drain_name])
    return mapped


def check_balance(name: str, curve: dict[str, np.ndarray]) -> None:
    """Hold the terminal currents equal to the sum of their parts at every point."""
    drain = curve["ids"] + curve["igidl"] - curve["igcd"] - curve["igd"]
    source = -curve["ids"] + curve["igisl"] - curve["igcs"] - curve["igs"]
    for terminal, parts, label in ((curve["ideff"], drain, "drain"), (curve["iseff"], source, "source")):
        error = np.abs(terminal - parts)
        bound = BALANCE_MATCH * np.maximum(np.abs(terminal), np.abs(curve["ids"])) + BALANCE_FLOOR
        worst = int(np.argmax(error - bound))
        if error[worst] > bound[worst]:
            raise SweepError(
                f"deck {name}: {label} current {terminal[worst]:.6e} A differs from its parts {parts[worst]:.6e} A"
                f" at vgs={curve['vgs'][worst]:g}, vds={curve['vds'][worst]:g}"
            )


def sweep_model(model: DeviceModel, temperatures=(25.0,), vdd: float = 0.7, jobs=None) -> dict[str, np.ndarray]:
    """Sweep one model over the bias table at each temperature, as flat point arrays."""
    decks = sweep_decks(model, temperatures, vdd)
    results = spice.run_all({name: deck.text for name, deck in decks.items()}, jobs=jobs)

    # Gather each deck's points
    current_curves = []
    capacitance_curves = []
    for name, (temperature, sweep, fixed, _) in decks.items():
        if sweep.template == "cv.sp":
            curve = read_curve(name, results[name], sweep, fixed, CAPACITANCES)
            capacitance_curves.append(curve)
        else:
            curve = read_curve(name, results[name], sweep, fixed, model.quantities)
            if model.exchanged_at_reverse:
                curve = to_terminal_frame(curve)
            if set(TERMINAL_CURRENTS) <= set(model.quantities):
                check_balance(name, curve)
            current_curves.append(curve)
        curve["temperature"] = np.full(len(curve["index"]), temperature)
        curve["sweep"] = np.full(len(curve["index"]), sweep.name)

    # Join them into flat arrays
    data = {key: np.concatenate([curve[key] for curve in current_curves]) for key in current_curves[0]}
    for key in ("index", "temperature", "vgs", "vds"):
        data[f"cv_{key}"] = np.concatenate([curve[key] for curve in capacitance_curves])
    for key in CAPACITANCES:
        data[key] = np.concatenate([curve[key] for curve in capacitance_curves])
    data.update(
        model_name=np.array(model.model_name),
        polarity=np.array(model.polarity),
        vdd=np.array(vdd),
        frequency=np.array(CV_FREQUENCY),
        convention=np.array(CONVENTION),
    )
    return data


# Sweep files
# The kit card itself, and its intrinsic copy with the series resistance zeroed
KIT = "kit"
INTRINSIC = "intrinsic"


def sweep_path(process: str, card: str, variant: str = KIT) -> Path:
    name = card if variant == KIT else f"{card}.{variant}"
    return paths.BUILD / "sweeps" / process / f"{name}.npz"


def write_sweep(data: dict, path: Path) -> Path:
    """Write through a partial file so that a reader never sees half an archive."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.stem}.{os.getpid()}.partial.npz")
    np.savez(partial, **data)
    os.replace(partial, path)
    return path


def sweep_card(process: str, card: str, temperatures=(25.0,), vdd: float = 0.7, jobs=None,
               variant: str = KIT) -> Path:
    """Sweep a kit card, or its intrinsic copy, and write build/sweeps/PROCESS/CARD[.VARIANT].npz."""
    if variant == KIT:
        model = kit_model(process, card)
    elif variant == INTRINSIC:
        # Import here, since the card copies build on this module
        from quvana.fit import variants
        model = variants.intrinsic_model(process, card)
    else:
        raise SweepError(f"unknown sweep variant {variant!r}; the sweeps are {KIT} and {INTRINSIC}")
    data = sweep_model(model, temperatures, vdd, jobs)
    data["process"] = np.array(process)
    data["variant"] = np.array(variant)
    return write_sweep(data, sweep_path(process, card, variant))


REQUIRED = (
    "sweep", "index", "temperature", "vgs", "vds", *CURRENTS,
    "cv_index", "cv_temperature", "cv_vgs", "cv_vds", *CAPACITANCES,
    "model_name", "polarity", "vdd", "frequency", "convention", "variant",
)


def load_sweep(path) -> dict[str, np.ndarray]:
    """Read a sweep file; a missing file, array or unreadable archive fails naming the file."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"sweep file {path} not found")
    try:
        with np.load(path, allow_pickle=False) as archive:
            data = {key: archive[key] for key in archive.files}
    except (OSError, ValueError) as error:
        raise SweepError(f"sweep file {path} is unreadable: {error}") from error
    missing = [key for key in REQUIRED if key not in data]
    if missing:
        raise SweepError(f"sweep file {path} lacks {', '.join(missing)}")
    return data


# Command line
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m quvana.fit.sweeps", description="Sweep a kit card with BSIM-CMG.")
    parser.add_argument("--process", required=True, choices=asap7.PROCESSES)
    parser.add_argument("--card", required=True, help="kit model name, such as nmos_rvt")
    parser.add_argument("--temperature", type=float, action="append", help="degrees C, repeatable; default 25")
    parser.add_argument("--vdd", type=float, default=0.7, help="supply of the half-supply curves and C-V drain biases")
    parser.add_argument("--variant", choices=(KIT, INTRINSIC), default=KIT,
                        help="the kit card, or its copy with rdsw, rdswmin and lrdsw at zero")
    parser.add_argument("-j", "--jobs", type=cli.positive_count)
    arguments = parser.parse_args(argv)
    temperatures = tuple(arguments.temperature or (25.0,))

    print(f"sweeping {arguments.process} {arguments.card} at {', '.join(f'{t:g}' for t in temperatures)} C", flush=True)
    start = time.perf_counter()
    try:
        path = sweep_card(arguments.process, arguments.card, temperatures, arguments.vdd, arguments.jobs,
                          arguments.variant)
    except (SweepError, spice.SpiceError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1

    data = load_sweep(path)
    print(f"wrote {path}: {len(data['ids'])} current points, {len(data['cgg'])} C-V points in {time.perf_counter() - start:.1f} s")
    return 0


if __name__ == "__main__":
    # Run the imported module's main, whose error classes are those that the card copies raise
    from quvana.fit import sweeps
    sys.exit(cli.run("sweeps", sweeps.main, (sweeps.SweepError,)))
