"""Sign agreement of g_m and g_ds"""

from dataclasses import dataclass

import numpy as np

from quvana.fit.split import REVERSED_SWEEP
from quvana.fit.sweeps import BIAS_DIGITS, DRAIN_REACH, GATE_REACH, LEVEL_MATCH, levels

# Share of a curve's largest BSIM-CMG conductance that an interval must exceed to be compared
SHARE = 0.01

# Forward sweeps' swept axis
AXES = {
    "idvg_low": "vgs",
    "idvg_high": "vgs",
    "idvg_half": "vgs",
    "idvd": "vds",
    "idvd_half": "vds",
}
HELD = {"vgs": "vds", "vds": "vgs"}
CONDUCTANCES = {"vgs": "g_m", "vds": "g_ds"}
LABELS = {"vgs": "V_gs", "vds": "V_ds"}

POINT_KEYS = ("sweep", "index", "temperature", "vgs", "vds", "ids")


class SafeError(ValueError):
    """A sweep or model current on which the sign comparison cannot be made."""


@dataclass(frozen=True)
class Mismatch:
    sweep: str
    temperature: float
    held: float
    axis: str
    start: float
    stop: float
    reference: float
    model: float


@dataclass(frozen=True)
class Comparison:
    compared: int
    mismatches: tuple[Mismatch, ...]

    @property
    def passed(self) -> bool:
        return not self.mismatches


def describe(mismatch: Mismatch) -> str:
    held = HELD[mismatch.axis]
    return (
        f"{mismatch.sweep} at {mismatch.temperature:g} C, {LABELS[held]} = {mismatch.held:g} V:"
        f" {CONDUCTANCES[mismatch.axis]} from {LABELS[mismatch.axis]} = {mismatch.start:g} to {mismatch.stop:g} V"
        f" is {mismatch.reference:.4g} S in BSIM-CMG and {mismatch.model:.4g} S in the model"
    )


# Input checks
def _points(sweep: dict, model_ids, source: str) -> tuple[dict, np.ndarray, float]:
    missing = [key for key in (*POINT_KEYS, "vdd") if key not in sweep]
    if missing:
        raise SafeError(f"{source}: the sweep lacks {', '.join(missing)}")
    points = {key: np.asarray(sweep[key]) for key in POINT_KEYS}
    model_ids = np.asarray(model_ids, dtype=float)

    # Check lengths and values
    count = len(points["sweep"])
    for key, values in (*points.items(), ("model current", model_ids)):
        if values.shape != (count,):
            raise SafeError(f"{source}: {key} has shape {values.shape}, the sweep has {count} points")
    for key in ("index", "temperature", "vgs", "vds", "ids"):
        try:
            points[key] = points[key].astype(float)
        except ValueError as error:
            raise SafeError(f"{source}: {key} is not numeric: {error}") from error
        if not np.all(np.isfinite(points[key])):
            raise SafeError(f"{source}: the sweep holds a non-finite {key}")
    if not np.all(np.isfinite(model_ids)):
        bad = int(np.nonzero(~np.isfinite(model_ids))[0][0])
        raise SafeError(
            f"{source}: the model current is {model_ids[bad]} on row {bad}, {points['sweep'][bad]} at"
            f" {points['temperature'][bad]:g} C, V_gs = {points['vgs'][bad]:g} V, V_ds = {points['vds'][bad]:g} V"
        )
    vdd = float(np.asarray(sweep["vdd"], dtype=float))
    if not np.isfinite(vdd) or vdd <= 0:
        raise SafeError(f"{source}: VDD is {vdd}")

    # Check every sweep name
    stray = sorted(set(points["sweep"].tolist()) - set(AXES) - {REVERSED_SWEEP})
    if stray:
        raise SafeError(f"{source}: sweep(s) {', '.join(stray)} are not in the table of swept axes")
    return points, model_ids, vdd


# Curves
def _curve(points: dict, model_ids, chosen, axis: str, where: str) -> tuple[np.ndarray, ...]:
    """Swept bias, held bias, BSIM-CMG and model current of one curve, in grid order."""
    if chosen.sum() < 2:
        raise SafeError(f"{where}: the curve has {int(chosen.sum())} point(s), too few for a conductance")
    order = np.argsort(points["index"][chosen], kind="stable")
    index = points["index"][chosen][order]
    if np.any(np.diff(index) != 1):
        raise SafeError(f"{where}: grid indices {index.tolist()} are not consecutive")
    columns = (points[axis], points[HELD[axis]], points["ids"], model_ids)
    return tuple(values[chosen][order] for values in columns)


def _compare_curve(curve, reach, held_reach, header: tuple, where: str) -> tuple[int, list[Mismatch]]:
    swept, held, reference_ids, model_ids = curve
    step = np.diff(swept)
    if np.any(step <= 0):
        raise SafeError(f"{where}: the swept bias does not rise along the grid")

    # Form the difference quotients
    reference = np.diff(reference_ids) / step
    model = np.diff(model_ids) / step

    # Keep intervals inside the reach
    inside = (np.abs(swept) <= reach + LEVEL_MATCH) & (np.abs(held) <= held_reach + LEVEL_MATCH)
    kept = inside[:-1] & inside[1:]
    if not kept.any():
        return 0, []

    # Compare conducting intervals
    largest = np.max(np.abs(reference[kept]))
    compared = kept & (np.abs(reference) > SHARE * largest)
    found = [
        Mismatch(*header, float(swept[number]), float(swept[number + 1]), float(reference[number]), float(model[number]))
        for number in np.nonzero(compared & (np.sign(reference) != np.sign(model)))[0]
    ]
    return int(compared.sum()), found


def compare(sweep: dict, model_ids, source: str = "sweep") -> Comparison:
    """Intervals compared and sign mismatches of g_m and g_ds of the model against BSIM-CMG on the forward curves."""
    points, model_ids, vdd = _points(sweep, model_ids, source)
    reach = {"vgs": vdd + GATE_REACH, "vds": vdd + DRAIN_REACH}

    # Leave out V_ds < 0 to the microvolt, as a V_ds = 0 point may print up to 1e-9 V below zero
    forward = (points["sweep"] != REVERSED_SWEEP) & (points["vds"] >= -LEVEL_MATCH)
    if not forward.any():
        raise SafeError(f"{source}: the sweep holds no forward points")

    compared = 0
    found = []
    for name in sorted(set(points["sweep"][forward].tolist())):
        axis = AXES[name]
        held = HELD[axis]
        rounded = np.round(points[held], BIAS_DIGITS)
        named = forward & (points["sweep"] == name)
        for temperature in np.unique(points["temperature"][named]):
            at_temperature = named & (points["temperature"] == temperature)
            for level in levels(points[held][at_temperature]):
                where = f"{source}: {name} at {temperature:g} C and {LABELS[held]} = {level:g} V"
                curve = _curve(points, model_ids, at_temperature & (rounded == level), axis, where)
                header = (name, float(temperature), float(level), axis)
                count, curve_found = _compare_curve(curve, reach[axis], reach[held], header, where)
                compared += count
                found += curve_found

    if compared == 0:
        raise SafeError(f"{source}: no interval inside the reach carries a BSIM-CMG conductance to compare")
    return Comparison(compared, tuple(found))


def mismatches(sweep: dict, model_ids, source: str = "sweep") -> list[Mismatch]:
    return list(compare(sweep, model_ids, source).mismatches)
