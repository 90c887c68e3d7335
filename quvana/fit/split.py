"""Fit and unseen split"""

import numpy as np

# Temperatures, degrees C
FIT_TEMPERATURES = (-40.0, 0.0, 25.0, 100.0, 125.0)
UNSEEN_TEMPERATURE = 75.0

REVERSED_SWEEP = "reversed"

# Relative current residuals and errors leave out smaller currents, such as the V_ds = 0 row
CURRENT_FLOOR = 1e-15


class SplitError(ValueError):
    """A point that belongs to neither side of the split."""


def _check_temperatures(temperature, source: str) -> None:
    known = np.isin(temperature, FIT_TEMPERATURES + (UNSEEN_TEMPERATURE,))
    if not np.all(known):
        stray = sorted({float(value) for value in np.asarray(temperature)[~known]})
        raise SplitError(f"{source}: temperature(s) {stray} C are in neither the fit nor the unseen set")


def fit_mask(sweep_names, index, temperature, source: str = "sweep") -> np.ndarray:
    """Points on even grid indices at the fit temperatures, reversed points left out."""
    sweep_names = np.asarray(sweep_names)
    index = np.asarray(index)
    temperature = np.asarray(temperature, dtype=float)
    _check_temperatures(temperature, source)
    even = index % 2 == 0
    seen_temperature = np.isin(temperature, FIT_TEMPERATURES)
    forward = sweep_names != REVERSED_SWEEP
    return even & seen_temperature & forward


def unseen_mask(sweep_names, index, temperature, source: str = "sweep") -> np.ndarray:
    """Odd grid indices, every point at 75 C and every reversed point."""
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


def above_floor(current) -> np.ndarray:
    return np.abs(np.asarray(current)) >= CURRENT_FLOOR


def describe() -> list[tuple[str, str]]:
    """The split as rows of (set, rule) for the report."""
    fit_temperatures = ", ".join(f"{value:g}" for value in FIT_TEMPERATURES)
    return [
        ("fit", f"even grid index along the swept axis, at {fit_temperatures} C, V_ds >= 0"),
        ("unseen", "odd grid index at every temperature"),
        ("unseen", f"every point at {UNSEEN_TEMPERATURE:g} C"),
        ("unseen", "every reversed-V_ds point (V_ds = -0.05 and -0.35 V)"),
        ("both", f"relative current residuals and errors leave out currents below {CURRENT_FLOOR:g} A"),
    ]
