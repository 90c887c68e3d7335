"""External-equivalent series resistance"""

from dataclasses import dataclass

import numpy as np

from quvana.fit import points
from quvana.fit.sweeps import DeviceModel, SweepError

# Search for R, ohms on each side
# BSIM-CMG with rdsmod = 0 divides the channel current by 1 + G_ch * R_ds instead of lowering the
# gate drive, so the external rs = rd = R that matches it is found point by point: the root of
# f(R) = I_int(V_gs - I*R, V_ds - 2*I*R) - I, which falls with R. Each round cuts the bracket into
# DIVISIONS steps; after ROUNDS rounds it is 20000 / 20**4 = 0.125 ohm wide before the last
# linear interpolation.
SEARCH_LOWEST = 0.0
SEARCH_HIGHEST = 20000.0
DIVISIONS = 20
ROUNDS = 4


class ResistanceError(SweepError):
    """A bias point that no external resistance can match."""


@dataclass(frozen=True)
class ResistanceRange:
    lowest: float
    lowest_vgs: float
    lowest_vds: float
    highest: float
    highest_vgs: float
    highest_vds: float
    count: int


def _point(vgs, vds, ids, index: int) -> str:
    return f"point {index} (vgs={vgs[index]:g} V, vds={vds[index]:g} V, ids={ids[index]:.6e} A)"


def _check_points(vgs, vds, ids) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    vgs, vds, ids = (np.atleast_1d(np.asarray(values, dtype=float)) for values in (vgs, vds, ids))
    if vgs.ndim != 1 or not vgs.shape == vds.shape == ids.shape:
        raise ResistanceError(f"bias and current lists differ in shape: {vgs.shape}, {vds.shape}, {ids.shape}")
    if len(vgs) == 0:
        raise ResistanceError("no bias points given")
    for index in range(len(vgs)):
        values = (vgs[index], vds[index], ids[index])
        if not all(np.isfinite(values)):
            raise ResistanceError(f"{_point(vgs, vds, ids, index)} holds a value that is not a finite number")
        if vds[index] <= 0 or ids[index] <= 0:
            raise ResistanceError(f"{_point(vgs, vds, ids, index)}: the search takes V_ds > 0 and ids > 0 only")
    return vgs, vds, ids


def _mismatch(intrinsic: DeviceModel, vgs, vds, ids, resistance, temperature, jobs) -> np.ndarray:
    # Evaluate f at every point's row of resistances in one set of runs
    gate = vgs[:, None] - ids[:, None] * resistance
    drain = vds[:, None] - 2 * ids[:, None] * resistance
    data = points.operating_points(intrinsic, gate.ravel(), drain.ravel(), temperature, jobs)
    return data["ids"].reshape(resistance.shape) - ids[:, None]


def equivalent_resistance(intrinsic: DeviceModel, vgs, vds, ids, temperature: float, jobs=None) -> np.ndarray:
    """R on each side that puts the intrinsic copy's current at ids, point by point, in ohms."""
    vgs, vds, ids = _check_points(vgs, vds, ids)
    count = len(vgs)
    lower = np.full(count, SEARCH_LOWEST)
    upper = np.full(count, SEARCH_HIGHEST)

    # Check the sign change across the search range
    ends = _mismatch(intrinsic, vgs, vds, ids, np.stack([lower, upper], axis=1), temperature, jobs)
    lower_mismatch, upper_mismatch = ends[:, 0], ends[:, 1]
    for index in range(count):
        if not lower_mismatch[index] >= 0 > upper_mismatch[index]:
            raise ResistanceError(
                f"{_point(vgs, vds, ids, index)}: no R on [{SEARCH_LOWEST:g}, {SEARCH_HIGHEST:g}] ohm matches;"
                f" the intrinsic current less ids is {lower_mismatch[index]:.6e} A at R = {SEARCH_LOWEST:g}"
                f" and {upper_mismatch[index]:.6e} A at R = {SEARCH_HIGHEST:g}"
            )

    # Narrow each bracket on finer grids
    steps = np.arange(DIVISIONS + 1) / DIVISIONS
    for _ in range(ROUNDS):
        grid = lower[:, None] + (upper - lower)[:, None] * steps
        mismatch = np.empty_like(grid)
        mismatch[:, 0] = lower_mismatch
        mismatch[:, -1] = upper_mismatch
        mismatch[:, 1:-1] = _mismatch(intrinsic, vgs, vds, ids, grid[:, 1:-1], temperature, jobs)

        # Take the step where f turns negative, which must be its only sign change
        negative = mismatch < 0
        changes = np.count_nonzero(negative[:, 1:] != negative[:, :-1], axis=1)
        wrong = np.flatnonzero(changes != 1)
        if len(wrong):
            index = wrong[0]
            raise ResistanceError(
                f"{_point(vgs, vds, ids, index)}: f(R) changes sign {changes[index]} times"
                f" on [{lower[index]:g}, {upper[index]:g}] ohm"
            )
        step = np.argmax(negative, axis=1) - 1
        rows = np.arange(count)
        lower, upper = grid[rows, step], grid[rows, step + 1]
        lower_mismatch, upper_mismatch = mismatch[rows, step], mismatch[rows, step + 1]

    # Interpolate linearly in the last bracket
    return lower + (upper - lower) * lower_mismatch / (lower_mismatch - upper_mismatch)


def resistance_range(vgs, vds, resistance) -> ResistanceRange:
    """Lowest and highest R of a set of points, with the bias of each."""
    vgs, vds, resistance = (np.atleast_1d(np.asarray(values, dtype=float)) for values in (vgs, vds, resistance))
    if vgs.ndim != 1 or not vgs.shape == vds.shape == resistance.shape:
        shapes = f"{vgs.shape}, {vds.shape}, {resistance.shape}"
        raise ResistanceError(f"bias and resistance lists differ in shape: {shapes}")
    if len(resistance) == 0:
        raise ResistanceError("no resistances given")
    stray = np.flatnonzero(~(np.isfinite(resistance) & np.isfinite(vgs) & np.isfinite(vds)))
    if len(stray):
        index = stray[0]
        raise ResistanceError(
            f"resistance {resistance[index]:g} ohm at vgs={vgs[index]:g} V, vds={vds[index]:g} V is not a finite number"
        )

    lowest = int(np.argmin(resistance))
    highest = int(np.argmax(resistance))
    return ResistanceRange(
        lowest=float(resistance[lowest]),
        lowest_vgs=float(vgs[lowest]),
        lowest_vds=float(vds[lowest]),
        highest=float(resistance[highest]),
        highest_vgs=float(vgs[highest]),
        highest_vds=float(vds[highest]),
        count=len(resistance),
    )


def measure_range(intrinsic: DeviceModel, vgs, vds, ids, temperature: float, jobs=None) -> ResistanceRange:
    """Range of the external-equivalent R over a set of points of the full card."""
    resistance = equivalent_resistance(intrinsic, vgs, vds, ids, temperature, jobs)
    return resistance_range(vgs, vds, resistance)
