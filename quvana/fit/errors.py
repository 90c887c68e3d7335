"""Unseen-point errors of a fitted card"""

from dataclasses import dataclass

import numpy as np

from quvana.fit import split
from quvana.fit.sweeps import CAPACITANCES, CURRENTS
from quvana.model import parameters, vs

# Kit instance of every sweep
LENGTH = 20e-9
NFIN = 1

# Constant-current threshold, per square of the fin's W/L
CRITICAL_CURRENT = 100e-9

# Strong inversion lies this far above V_T
STRONG_INVERSION = 0.1

THRESHOLD_SWEEPS = ("idvg_low", "idvg_high")

# Printed biases sit within 1e-9 V of their grid value, so biases are grouped to the microvolt
MATCH = 1e-6
BIAS_DIGITS = 6


class ErrorsError(ValueError):
    """A sweep from which a figure cannot be formed."""


@dataclass(frozen=True)
class ThresholdLine:
    intercept: float
    slope: float
    points: tuple[tuple[float, float], ...]

    def at(self, vds):
        return self.intercept + self.slope * np.asarray(vds)


def levels(bias) -> np.ndarray:
    """Distinct bias values of a set of points, to the microvolt."""
    return np.unique(np.round(np.asarray(bias, dtype=float), BIAS_DIGITS))


# Threshold voltage
def critical_current(nfin: int = NFIN, length: float = LENGTH) -> float:
    width = parameters.fin_width(parameters.defaults(), nfin)
    return CRITICAL_CURRENT * width / length


def crossing(vgs, current, level: float, where: str) -> float:
    """V_gs at which a rising Id-Vg curve first reaches level, interpolated in log current."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    order = np.argsort(vgs)
    vgs, current = vgs[order], current[order]
    above = np.nonzero(current >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise ErrorsError(f"{where}: the channel current does not cross {level:.3g} A inside the sweep")
    upper = above[0]
    lower = upper - 1
    if current[lower] <= 0:
        raise ErrorsError(f"{where}: current {current[lower]:.3g} A below the crossing is not positive")
    fraction = np.log(level / current[lower]) / np.log(current[upper] / current[lower])
    return float(vgs[lower] + fraction * (vgs[upper] - vgs[lower]))


def threshold_lines(sweep: dict, source: str = "sweep") -> dict[float, ThresholdLine]:
    """Constant-current V_T of the reference at each Id-Vg drain bias, as a line in V_ds for each temperature."""
    level = critical_current()
    lines = {}
    for temperature in np.unique(sweep["temperature"]):
        points = []
        for name in THRESHOLD_SWEEPS:
            chosen = (sweep["sweep"] == name) & (sweep["temperature"] == temperature)
            for vds in levels(sweep["vds"][chosen]):
                curve = chosen & (np.abs(sweep["vds"] - vds) < MATCH)
                where = f"{source}: {name} at {temperature:g} C and V_ds = {vds:g} V"
                points.append((float(vds), crossing(sweep["vgs"][curve], sweep["ids"][curve], level, where)))
        if len(points) < 2:
            raise ErrorsError(f"{source}: fewer than two Id-Vg curves at {temperature:g} C for the V_T line")

        # Fit V_T = intercept + slope * V_ds
        drains = np.array([point[0] for point in points])
        thresholds = np.array([point[1] for point in points])
        slope, intercept = np.polyfit(drains, thresholds, 1)
        lines[float(temperature)] = ThresholdLine(float(intercept), float(slope), tuple(points))
    return lines


def overdrive(lines: dict[float, ThresholdLine], temperature, vgs, vds) -> np.ndarray:
    """V_gs - V_T, both from the lower-potential end of the channel, so reversed points count like forward ones."""
    temperature = np.asarray(temperature, dtype=float)
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    result = np.empty_like(vgs)
    for value in np.unique(temperature):
        if float(value) not in lines:
            raise ErrorsError(f"no V_T line at {value:g} C")
        chosen = temperature == value
        gate_to_lower = vgs[chosen] - np.minimum(vds[chosen], 0.0)
        result[chosen] = gate_to_lower - lines[float(value)].at(np.abs(vds[chosen]))
    return result


# Statistics
def relative(model, reference) -> np.ndarray:
    reference = np.asarray(reference, dtype=float)
    return (np.asarray(model, dtype=float) - reference) / np.abs(reference)


def spread(errors, name: str) -> tuple[float, float]:
    """Median and 95th percentile of |error|, numpy's linear interpolation between ranks."""
    magnitude = np.abs(np.asarray(errors, dtype=float))
    if magnitude.size == 0:
        raise ErrorsError(f"{name}: no points to form a median")
    if not np.all(np.isfinite(magnitude)):
        raise ErrorsError(f"{name}: the model gave a non-finite value")
    return float(np.median(magnitude)), float(np.percentile(magnitude, 95.0))


# Model values in the sweep's terms
# Leakage currents, every swept current but ids
CURRENT_NAMES = tuple(name for name in CURRENTS if name != "ids")

# Gate and drain steps of vs.capacitances, in the order gate up, gate down, drain up, drain down
PROBES = ((0.0, 1.0), (0.0, -1.0), (1.0, 0.0), (-1.0, 0.0))


def model_values(values: dict, current_bias: tuple, capacitance_bias: tuple, polarity: int) -> tuple[dict, dict]:
    """Model currents and capacitances at mirrored biases (vgs, vds, temperature), mirrored back as the sweep records them.

    The capacitance probes of vs.capacitances ride in the same evaluate call as the current points,
    because an evaluation of a few hundred points costs mostly its fixed per-call time.
    """
    vgs, vds, temperature = (np.asarray(x, dtype=float) for x in current_bias)
    cv_vgs, cv_vds, cv_temperature = (np.asarray(x, dtype=float) for x in capacitance_bias)
    probe = vs.CHARGE_PROBE
    count = len(vgs)
    cv_count = len(cv_vgs)

    # Stack the current points and the four probe copies of the C-V points
    gate = [polarity * vgs] + [np.add(polarity * cv_vgs, gate_step * probe) for _, gate_step in PROBES]
    drain = [polarity * vds] + [np.add(polarity * cv_vds, drain_step * probe) for drain_step, _ in PROBES]
    kelvin = [temperature] + [cv_temperature] * len(PROBES)
    result = vs.evaluate(values, np.concatenate(drain), np.concatenate(gate), 0.0, 0.0,
                         np.concatenate(kelvin), NFIN, LENGTH, polarity)

    # Read the currents
    currents = {"ids": polarity * result["ich"][:count]}
    for name in CURRENT_NAMES:
        currents[name] = polarity * result[name][:count]

    # Difference the charges as vs.capacitances does
    def block(name, number):
        start = count + number * cv_count
        return result[name][start:start + cv_count]

    span = 2.0 * probe
    capacitances = {
        "cgg": (block("qg", 0) - block("qg", 1)) / span,
        "cgd": -(block("qg", 2) - block("qg", 3)) / span,
        "cdg": -(block("qd", 0) - block("qd", 1)) / span,
        "cdd": (block("qd", 2) - block("qd", 3)) / span,
    }
    return currents, capacitances


# Unseen figures
def strong_inversion(sweep: dict, model_ids, unseen, lines: dict, source: str = "sweep") -> list[dict]:
    """Median and 95th percentile of the channel current error on unseen strong-inversion points, overall and per temperature."""
    strong = (
        unseen
        & (overdrive(lines, sweep["temperature"], sweep["vgs"], sweep["vds"]) > STRONG_INVERSION)
        & split.above_floor(sweep["ids"], "ids")
    )
    model_ids = np.asarray(model_ids)
    rows = []
    for temperature in [None, *np.unique(sweep["temperature"][strong])]:
        chosen = strong if temperature is None else strong & (sweep["temperature"] == temperature)
        median, p95 = spread(relative(model_ids[chosen], sweep["ids"][chosen]), f"{source}: strong inversion")
        rows.append({"temperature": None if temperature is None else float(temperature),
                     "points": int(chosen.sum()), "median": median, "p95": p95})
    return rows


def _point(sweep: dict, name: str, vgs: float, vds: float, temperature: float, source: str) -> int:
    chosen = (
        (sweep["sweep"] == name)
        & (np.abs(sweep["vgs"] - vgs) < MATCH)
        & (np.abs(sweep["vds"] - vds) < MATCH)
        & (sweep["temperature"] == temperature)
    )
    found = np.nonzero(chosen)[0]
    if len(found) != 1:
        raise ErrorsError(f"{source}: {len(found)} {name} points at V_gs = {vgs:g} V, V_ds = {vds:g} V, {temperature:g} C")
    return int(found[0])


def unseen_errors(sweep: dict, values: dict, source: str = "sweep") -> dict:
    """Errors of a fitted card on the unseen points of its sweep, as plain numbers for the report."""
    polarity = int(sweep["polarity"])
    vdd = float(sweep["vdd"])
    _, unseen = split.current_masks(sweep, source)
    _, cv_unseen = split.capacitance_masks(sweep, source)
    lines = threshold_lines(sweep, source)
    model, capacitance = model_values(
        values, (sweep["vgs"], sweep["vds"], sweep["temperature"]),
        (sweep["cv_vgs"], sweep["cv_vds"], sweep["cv_temperature"]), polarity,
    )
    figures = {"thresholds": {f"{t:g}": [line.intercept, line.slope] for t, line in lines.items()}}

    # Channel current in strong inversion, inside the full-weight reach and past it
    inside = split.within_full_weight(sweep["vgs"], sweep["vds"])
    figures["strong_inversion"] = strong_inversion(sweep, model["ids"], unseen & inside, lines, source)
    figures["past_supply"] = strong_inversion(sweep, model["ids"], unseen & ~inside, lines, f"{source}: past the reach")[0]

    # I_eff bias points
    effective = []
    for temperature in np.unique(sweep["temperature"]):
        high = _point(sweep, "idvg_half", vdd, vdd / 2, temperature, source)
        low = _point(sweep, "idvd_half", vdd / 2, vdd, temperature, source)
        reference = 0.5 * (sweep["ids"][high] + sweep["ids"][low])
        fitted = 0.5 * (model["ids"][high] + model["ids"][low])
        effective.append({
            "temperature": float(temperature),
            "unseen": bool(unseen[high] and unseen[low]),
            "high": float(relative(model["ids"][high], sweep["ids"][high])),
            "low": float(relative(model["ids"][low], sweep["ids"][low])),
            "effective": float(relative(fitted, reference)),
        })
    figures["effective"] = effective

    # Leakage currents, each on its own
    leakage = {}
    for name in CURRENT_NAMES:
        chosen = unseen & (sweep["vds"] >= 0) & split.above_floor(sweep[name], name)
        if not chosen.any():
            leakage[name] = None
            continue
        median, p95 = spread(relative(model[name][chosen], sweep[name][chosen]), f"{source}: {name}")
        leakage[name] = {"points": int(chosen.sum()), "median": median, "p95": p95}
    figures["leakage"] = leakage

    # Off current, channel plus GIDL
    off = []
    for temperature in np.unique(sweep["temperature"]):
        for vgs in (-0.01, 0.0, 0.01):
            index = _point(sweep, "idvg_high", vgs, vdd, temperature, source)
            reference = sweep["ids"][index] + sweep["igidl"][index]
            fitted = model["ids"][index] + model["igidl"][index]
            off.append({
                "temperature": float(temperature), "vgs": vgs, "unseen": bool(unseen[index]),
                "reference": float(reference), "error": float(relative(fitted, reference)),
                "gidl_share": float(sweep["igidl"][index] / reference),
            })
    figures["off"] = off

    # C-V at each drain bias
    cv_rows = []
    for vds in levels(sweep["cv_vds"]):
        chosen = cv_unseen & (np.abs(sweep["cv_vds"] - vds) < MATCH)
        row = {"vds": float(vds), "points": int(chosen.sum())}
        for name in CAPACITANCES:
            median, p95 = spread(relative(capacitance[name][chosen], sweep[name][chosen]), f"{source}: {name}")
            row[name] = {"median": median, "p95": p95}
        cv_rows.append(row)
    figures["capacitance"] = cv_rows
    return figures
