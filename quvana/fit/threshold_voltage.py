"""Constant-current threshold voltage"""

from dataclasses import dataclass

import numpy as np

from quvana.fit.sweeps import DRAWN_LENGTH, LEVEL_MATCH, SWEEP_FINS, FigureError, levels
from quvana.model import parameters

# Criterion current per W/L square
CRITICAL_CURRENT = 100e-9

THRESHOLD_SWEEPS = ("idvg_low", "idvg_high")


@dataclass(frozen=True)
class ThresholdLine:
    intercept: float
    slope: float
    points: tuple[tuple[float, float], ...]

    def at(self, vds):
        return self.intercept + self.slope * np.asarray(vds)


def critical_current(nfin: int = SWEEP_FINS, length: float = DRAWN_LENGTH) -> float:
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
        raise FigureError(f"{where}: the channel current does not cross {level:.3g} A inside the sweep")
    upper = above[0]
    lower = upper - 1
    if current[lower] <= 0:
        raise FigureError(f"{where}: current {current[lower]:.3g} A below the crossing is not positive")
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
                curve = chosen & (np.abs(sweep["vds"] - vds) < LEVEL_MATCH)
                where = f"{source}: {name} at {temperature:g} C and V_ds = {vds:g} V"
                points.append((float(vds), crossing(sweep["vgs"][curve], sweep["ids"][curve], level, where)))
        if len(points) < 2:
            raise FigureError(f"{source}: fewer than two Id-Vg curves at {temperature:g} C for the V_T line")

        # Fit the V_T line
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
            raise FigureError(f"no V_T line at {value:g} C")
        chosen = temperature == value
        gate_to_lower = vgs[chosen] - np.minimum(vds[chosen], 0.0)
        result[chosen] = gate_to_lower - lines[float(value)].at(np.abs(vds[chosen]))
    return result
