"""Parameter identifiability of a fit"""

from dataclasses import dataclass
from typing import Callable

import numpy as np

# Largest standard error, as a share of the parameter's bound range
# The test is against the range and never the value, since a relative test divides by values near zero.
STANDARD_ERROR_SHARE = 0.01

# Largest magnitude of a correlation between two parameters
CORRELATION_LIMIT = 0.99

# Difference step as a share of the bound range
# A millionth of the range lies near the cube root of double precision, where a central difference's
# truncation and rounding errors balance.
STEP_SHARE = 1e-6

# Smallest singular value over the largest, of the Jacobian scaled to unit columns, below which it is singular
# Rounding a value and its step leaves a relative error of about 2.2e-16 / STEP_SHARE = 2e-10 in a difference,
# more where the value is large beside its range, so the limit sits well above that noise. A ratio this small
# already puts the correlation of the parameters it names far past the correlation limit, so the limit only
# decides which problem names them.
SINGULAR_LIMIT = 1e-8

# Parameters named along a null direction hold at least this share of its largest component
NULL_SHARE = 0.1

Residual = Callable[[np.ndarray], np.ndarray]


class IdentifyError(ValueError):
    """A fit whose parameters cannot be judged."""


@dataclass(frozen=True)
class Identified:
    names: tuple[str, ...]
    standard_errors: dict[str, float]
    strongest: dict[str, tuple[str, float]]
    problems: tuple[str, ...]
    wide: tuple[str, ...] = ()
    correlated: tuple[str, ...] = ()

    @property
    def passed(self) -> bool:
        """No parameter without effect and no singular direction."""
        return not self.problems

    @property
    def determined(self) -> bool:
        """Passed, with every standard error within its share of the range and every correlation within the limit."""
        return self.passed and not self.wide and not self.correlated


# Input checks
def _bounds(x, lower, upper, step_share: float, labels) -> tuple[np.ndarray, ...]:
    arrays = []
    for key, values in (("x", x), ("lower", lower), ("upper", upper)):
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise IdentifyError(f"{key} is not numeric: {error}") from error
        if values.ndim != 1 or values.size == 0:
            raise IdentifyError(f"{key} has shape {values.shape}, not one dimension of one value or more")
        if not np.all(np.isfinite(values)):
            raise IdentifyError(f"{key} holds a non-finite value")
        arrays.append(values)
    x, lower, upper = arrays
    if not x.shape == lower.shape == upper.shape:
        raise IdentifyError(f"x, lower and upper have shapes {x.shape}, {lower.shape} and {upper.shape}")
    if len(labels) != x.size:
        raise IdentifyError(f"{len(labels)} names for {x.size} parameters")

    # Check each range and position
    for number, label in enumerate(labels):
        if not lower[number] < upper[number]:
            raise IdentifyError(f"{label}: lower bound {lower[number]:g} is not below upper bound {upper[number]:g}")
        if not lower[number] <= x[number] <= upper[number]:
            raise IdentifyError(f"{label}: {x[number]:g} is outside its bounds {lower[number]:g} to {upper[number]:g}")

    # Keep two steps inside the range, as the one-sided difference needs them
    if not 0.0 < step_share <= 0.25:
        raise IdentifyError(f"step share {step_share:g} is not above 0 and at most 0.25")
    return x, lower, upper


def _evaluate(residual: Residual, point: np.ndarray, count: int | None, where: str) -> np.ndarray:
    values = np.asarray(residual(point.copy()), dtype=float)
    if values.ndim != 1:
        raise IdentifyError(f"{where}: the residual has shape {values.shape}, not one dimension")
    if count is not None and values.size != count:
        raise IdentifyError(f"{where}: the residual has {values.size} values, {count} at the fitted point")
    if not np.all(np.isfinite(values)):
        bad = int(np.nonzero(~np.isfinite(values))[0][0])
        raise IdentifyError(f"{where}: the residual is {values[bad]} on row {bad}")
    return values


# Finite differences
def _differences(residual: Residual, x, lower, upper, step_share: float, labels, at_x) -> np.ndarray:
    count = at_x.size
    columns = []
    for number, label in enumerate(labels):
        where = f"stepping {label}"
        step = step_share * (upper[number] - lower[number])

        # Step both ways, or twice inward where a central step would leave the bounds
        inward = 0.0
        if x[number] - step < lower[number]:
            inward = 1.0
        elif x[number] + step > upper[number]:
            inward = -1.0
        offsets = (inward * step, 2.0 * inward * step) if inward else (step, -step)
        near, far = x.copy(), x.copy()
        near[number] += offsets[0]
        far[number] += offsets[1]

        # Use the actual spacing of the points, and refuse a step lost in the value's rounding
        first = near[number] - x[number]
        second = far[number] - x[number]
        if first == 0.0 or second == 0.0 or first == second:
            raise IdentifyError(f"{where}: a step of {step:g} is lost in the rounding of {x[number]:g}")
        at_near = _evaluate(residual, near, count, where)
        at_far = _evaluate(residual, far, count, where)

        # Take a central difference
        if not inward:
            columns.append((at_near - at_far) / (first - second))
            continue

        # Take the three-point one-sided difference, of second order like the central one
        # Form it from differences to the fitted point, so that a parameter without effect gives an exact zero.
        columns.append((second**2 * (at_near - at_x) - first**2 * (at_far - at_x))
                       / (first * second * (second - first)))
    return np.column_stack(columns)


def jacobian(residual: Residual, x, lower, upper, step_share: float = STEP_SHARE) -> np.ndarray:
    """Derivatives of the residual vector by each parameter, one column a parameter."""
    labels = [f"parameter {number}" for number in range(np.size(x))]
    x, lower, upper = _bounds(x, lower, upper, step_share, labels)
    at_x = _evaluate(residual, x, None, "at the fitted point")
    return _differences(residual, x, lower, upper, step_share, labels, at_x)


# Singularity
def _singular(names: tuple[str, ...], matrix: np.ndarray) -> tuple[list[str], np.ndarray, np.ndarray, np.ndarray]:
    """Problems of a singular matrix, and the column norms, singular values and right vectors of the rest."""
    norms = np.linalg.norm(matrix, axis=0)
    problems = [f"{names[number]}: no effect on the residual, its Jacobian column is zero"
                for number in np.nonzero(norms == 0.0)[0]]
    kept = np.nonzero(norms > 0.0)[0]
    if kept.size == 0:
        return problems, norms, np.zeros(0), np.zeros((0, 0))

    # Name the largest components of each direction below the limit
    _, values, right = np.linalg.svd(matrix[:, kept] / norms[kept], full_matrices=False)
    for row in np.nonzero(values < SINGULAR_LIMIT * values[0])[0]:
        direction = np.abs(right[row])
        named = [names[kept[number]] for number in np.nonzero(direction >= NULL_SHARE * direction.max())[0]]
        problems.append(
            f"{', '.join(named)}: the Jacobian is singular along them, smallest singular value"
            f" {values[row] / values[0]:.3g} of the largest, below {SINGULAR_LIMIT:g}")
    return problems, norms, values, right


def identify(residual: Residual, names, x, lower, upper) -> Identified:
    """Standard errors, strongest correlations and identifiability problems of the free parameters at a fit."""
    names = tuple(names)
    if not all(isinstance(name, str) and name for name in names) or len(set(names)) != len(names):
        raise IdentifyError(f"names {names} are not distinct non-empty strings")
    x, lower, upper = _bounds(x, lower, upper, STEP_SHARE, names)
    count = x.size

    # Check the residual at the fitted point
    at_x = _evaluate(residual, x, None, "at the fitted point")
    if at_x.size < count + 1:
        raise IdentifyError(f"{at_x.size} residuals for {count} parameters, fewer than parameters + 1")
    matrix = _differences(residual, x, lower, upper, STEP_SHARE, names, at_x)

    # Report nothing further of a singular matrix
    problems, norms, values, right = _singular(names, matrix)
    if problems:
        return Identified(names, dict.fromkeys(names, np.inf), dict.fromkeys(names, ("", np.nan)), tuple(problems))

    # Invert the normal matrix through the singular values of the scaled Jacobian
    scaled_inverse = (right.T / values**2) @ right
    variance = at_x @ at_x / (at_x.size - count)
    errors = np.sqrt(variance * np.diag(scaled_inverse)) / norms
    spread = np.sqrt(np.diag(scaled_inverse))
    correlation = scaled_inverse / np.outer(spread, spread)

    # Judge each standard error against its range
    wide = []
    standard_errors = {}
    for number, name in enumerate(names):
        error = float(errors[number])
        standard_errors[name] = error
        span = upper[number] - lower[number]
        if not error <= STANDARD_ERROR_SHARE * span:
            wide.append(f"{name}: standard error {error:.4g} is {error / span:.3%} of its range"
                         f" {lower[number]:g} to {upper[number]:g}, above {STANDARD_ERROR_SHARE:.0%}")

    # Find each parameter's strongest partner and judge each pair once
    correlated = []
    strongest = {}
    for number, name in enumerate(names):
        others = [other for other in range(count) if other != number]
        if not others:
            strongest[name] = ("", 0.0)
            continue
        partner = max(others, key=lambda other: abs(correlation[number, other]))
        strongest[name] = (names[partner], float(correlation[number, partner]))
        for other in others:
            if other > number and not abs(correlation[number, other]) <= CORRELATION_LIMIT:
                correlated.append(f"{name} and {names[other]}: correlation {correlation[number, other]:+.5f},"
                                  f" beyond ±{CORRELATION_LIMIT:g}")
    return Identified(names, standard_errors, strongest, (), tuple(wide), tuple(correlated))
