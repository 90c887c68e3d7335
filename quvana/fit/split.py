"""Fit and unseen split"""

import numpy as np

# Temperatures, degrees C
FIT_TEMPERATURES = (-40.0, 0.0, 25.0, 100.0, 125.0)
UNSEEN_TEMPERATURE = 75.0

REVERSED_SWEEP = "reversed"

# Id-Vg at V_ds = VDD/2 and Id-Vd at V_gs = VDD/2, through the I_eff points, never fitted
HALF_SUPPLY_SWEEPS = ("idvg_half", "idvd_half")

# Relative current residuals and errors leave out smaller currents, such as the V_ds = 0 row
CURRENT_FLOOR = 1e-15

# Leave out channel currents under ten times BSIM-CMG's own floor. Its channel current stops following
# the gate near 1e-15 A (6.4e-16 to 9.3e-16 A on nmos_rvt at TT from -40 to 25 C), and at -40 C those
# points held 0.5 of the temperature stage's cost of 0.7.
CHANNEL_FLOOR = 1e-14

# The fit weighs points fully up to this gate voltage above the lower terminal and this |V_ds|, and the
# device gate counts them there. Past it the sweeps show where the curves go beyond the supply.
FULL_WEIGHT_REACH = 0.8

# Printed biases sit within 1e-9 V of their grid value
BIAS_TOLERANCE = 1e-6


class SplitError(ValueError):
    """A point that belongs to neither side of the split."""


def _check_temperatures(temperature, source: str) -> None:
    known = np.isin(temperature, FIT_TEMPERATURES + (UNSEEN_TEMPERATURE,))
    if not np.all(known):
        stray = sorted({float(value) for value in np.asarray(temperature)[~known]})
        raise SplitError(f"{source}: temperature(s) {stray} C are in neither the fit nor the unseen set")


def fit_mask(sweep_names, index, temperature, source: str = "sweep") -> np.ndarray:
    """Points on even grid indices at the fit temperatures, reversed and half-supply curves left out."""
    sweep_names = np.asarray(sweep_names)
    index = np.asarray(index)
    temperature = np.asarray(temperature, dtype=float)
    _check_temperatures(temperature, source)
    even = index % 2 == 0
    seen_temperature = np.isin(temperature, FIT_TEMPERATURES)
    fitted_curve = (sweep_names != REVERSED_SWEEP) & ~np.isin(sweep_names, HALF_SUPPLY_SWEEPS)
    return even & seen_temperature & fitted_curve


def unseen_mask(sweep_names, index, temperature, source: str = "sweep") -> np.ndarray:
    """Odd grid indices, every point at 75 C, the half-supply curves and every reversed point."""
    return ~fit_mask(sweep_names, index, temperature, source)


def current_masks(sweep: dict, source: str = "sweep") -> tuple[np.ndarray, np.ndarray]:
    """Fit and unseen masks of the current points of a sweep file."""
    fit = fit_mask(sweep["sweep"], sweep["index"], sweep["temperature"], source)
    return fit, ~fit


def capacitance_masks(sweep: dict, source: str = "sweep") -> tuple[np.ndarray, np.ndarray]:
    """Fit and unseen masks of the C-V points of a sweep file."""
    names = np.full(len(sweep["cv_index"]), "cv")
    fit = fit_mask(names, sweep["cv_index"], sweep["cv_temperature"], source)
    return fit, ~fit


def within_full_weight(vgs, vds) -> np.ndarray:
    """Points whose gate above the lower terminal and whose |V_ds| are at most FULL_WEIGHT_REACH."""
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    gate_to_lower = vgs - np.minimum(vds, 0.0)
    return (gate_to_lower <= FULL_WEIGHT_REACH + BIAS_TOLERANCE) & (np.abs(vds) <= FULL_WEIGHT_REACH + BIAS_TOLERANCE)


def above_floor(current, kind: str) -> np.ndarray:
    """Points whose reference current counts: the channel current from CHANNEL_FLOOR, the others from CURRENT_FLOOR."""
    floor = CHANNEL_FLOOR if kind == "ids" else CURRENT_FLOOR
    return np.abs(np.asarray(current)) >= floor


def describe() -> list[tuple[str, str]]:
    """The split as rows of (set, rule) for the report."""
    fit_temperatures = ", ".join(f"{value:g}" for value in FIT_TEMPERATURES)
    return [
        ("fit", f"even grid index along the swept axis, at {fit_temperatures} C, V_ds >= 0"),
        ("unseen, between", "odd grid index of the fitted curves"),
        ("unseen, curves", "Id-Vg at V_ds = VDD/2 and Id-Vd at V_gs = VDD/2, every point at every temperature"),
        ("unseen, temperature", f"every point at {UNSEEN_TEMPERATURE:g} C"),
        ("unseen, reversed", "every reversed-V_ds point (V_ds = -0.05 and -0.35 V)"),
        ("both", f"points with the gate more than {FULL_WEIGHT_REACH:g} V above the lower terminal, or |V_ds| above"
                 f" {FULL_WEIGHT_REACH:g} V, enter the fit at a low weight and the device gate not at all"),
        ("both", f"current residuals and errors leave out channel currents below {CHANNEL_FLOOR:g} A and"
                 f" leakage currents below {CURRENT_FLOOR:g} A"),
    ]
