"""Unseen-point errors of a fitted card"""

import numpy as np

from quvana.fit import split
from quvana.fit.sweeps import CAPACITANCES, CURRENTS, DRAWN_LENGTH, LEVEL_MATCH, SWEEP_FINS, FigureError, levels
from quvana.fit.threshold_voltage import overdrive, threshold_lines
from quvana.model import vs

# Strong-inversion overdrive
STRONG_INVERSION = 0.1


# Statistics
def relative(model, reference) -> np.ndarray:
    reference = np.asarray(reference, dtype=float)
    return (np.asarray(model, dtype=float) - reference) / np.abs(reference)


def spread(errors, name: str) -> tuple[float, float]:
    """Median and 95th percentile of |error|, numpy's linear interpolation between ranks."""
    magnitude = np.abs(np.asarray(errors, dtype=float))
    if magnitude.size == 0:
        raise FigureError(f"{name}: no points to form a median")
    if not np.all(np.isfinite(magnitude)):
        raise FigureError(f"{name}: the model gave a non-finite value")
    return float(np.median(magnitude)), float(np.percentile(magnitude, 95.0))


# Model values in sweep terms
CURRENT_NAMES = tuple(name for name in CURRENTS if name != "ids")

# Probe steps, (drain, gate) pairs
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

    # Stack currents and probe copies
    gate = [polarity * vgs] + [np.add(polarity * cv_vgs, gate_step * probe) for _, gate_step in PROBES]
    drain = [polarity * vds] + [np.add(polarity * cv_vds, drain_step * probe) for drain_step, _ in PROBES]
    kelvin = [temperature] + [cv_temperature] * len(PROBES)
    result = vs.evaluate(values, np.concatenate(drain), np.concatenate(gate), 0.0, 0.0,
                         np.concatenate(kelvin), SWEEP_FINS, DRAWN_LENGTH, polarity)

    # Read the currents
    currents = {"ids": polarity * result["ich"][:count]}
    for name in CURRENT_NAMES:
        currents[name] = polarity * result[name][:count]

    # Difference charges as vs.capacitances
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
        & (np.abs(sweep["vgs"] - vgs) < LEVEL_MATCH)
        & (np.abs(sweep["vds"] - vds) < LEVEL_MATCH)
        & (sweep["temperature"] == temperature)
    )
    found = np.nonzero(chosen)[0]
    if len(found) != 1:
        raise FigureError(f"{source}: {len(found)} {name} points at V_gs = {vgs:g} V, V_ds = {vds:g} V, {temperature:g} C")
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

    # Strong inversion by reach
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

    # Leakage currents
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
        chosen = cv_unseen & (np.abs(sweep["cv_vds"] - vds) < LEVEL_MATCH)
        row = {"vds": float(vds), "points": int(chosen.sum())}
        for name in CAPACITANCES:
            median, p95 = spread(relative(capacitance[name][chosen], sweep[name][chosen]), f"{source}: {name}")
            row[name] = {"median": median, "p95": p95}
        cv_rows.append(row)
    figures["capacitance"] = cv_rows
    return figures
