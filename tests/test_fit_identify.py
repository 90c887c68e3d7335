"""Parameter identifiability of a fit"""

from itertools import permutations

import numpy as np
import pytest

from quvana.fit import identify

# Hand data: a line y = 1 + 2 t with fixed noise
TIMES = np.arange(6.0)
NOISE = np.array([0.03, -0.02, 0.05, -0.04, 0.01, -0.03])
SAMPLES = 1.0 + 2.0 * TIMES + NOISE
WIDE = (np.array([-10.0, -10.0]), np.array([10.0, 10.0]))


def line(parameters):
    return parameters[0] + parameters[1] * TIMES - SAMPLES


def line_fit() -> tuple[np.ndarray, dict]:
    """Least-squares intercept and slope, with their textbook standard errors and correlation."""
    count = TIMES.size
    mean = TIMES.mean()
    spread = np.sum((TIMES - mean) ** 2)
    slope = np.sum((TIMES - mean) * (SAMPLES - SAMPLES.mean())) / spread
    intercept = SAMPLES.mean() - slope * mean
    fitted = np.array([intercept, slope])
    variance = np.sum(line(fitted) ** 2) / (count - 2)
    return fitted, {
        "a": np.sqrt(variance * (1.0 / count + mean**2 / spread)),
        "b": np.sqrt(variance / spread),
        "correlation": -mean / np.sqrt(np.sum(TIMES**2) / count),
    }


def correlated(correlation, count: int = 8):
    """Linear residual whose fitted parameters have the given correlation matrix, and its fitted point."""
    correlation = np.asarray(correlation, dtype=float)
    size = len(correlation)
    factor = np.linalg.cholesky(np.linalg.inv(correlation))
    orthonormal, _ = np.linalg.qr(np.cos(np.outer(np.arange(1, count + 1), np.arange(1, size + 1))))
    design = orthonormal @ factor.T
    samples = design @ np.arange(1.0, size + 1) + 0.01 * np.sin(1.7 * np.arange(count))

    def residual(parameters):
        return design @ parameters - samples

    fitted = np.linalg.lstsq(design, samples, rcond=None)[0]
    return residual, fitted


# Hand calculations
def test_a_line_fit_matches_the_textbook_forms():
    print("identify: line through six noisy points, intercept a and slope b")
    fitted, expected = line_fit()
    result = identify.identify(line, ("a", "b"), fitted, *WIDE)
    print(f"identify: standard errors {result.standard_errors}, strongest {result.strongest}")
    assert result.passed
    assert result.problems == ()
    assert result.names == ("a", "b")
    assert result.standard_errors["a"] == pytest.approx(expected["a"], rel=1e-6)
    assert result.standard_errors["b"] == pytest.approx(expected["b"], rel=1e-6)
    assert result.strongest["a"][0] == "b"
    assert result.strongest["b"][0] == "a"
    assert result.strongest["a"][1] == pytest.approx(expected["correlation"], rel=1e-6)
    assert result.strongest["b"][1] == pytest.approx(expected["correlation"], rel=1e-6)


def test_a_single_parameter_has_no_partner():
    print("identify: mean of six noisy points")
    samples = SAMPLES - 2.0 * TIMES
    result = identify.identify(lambda parameters: parameters[0] - samples, ["a"], [samples.mean()], [-10.0], [10.0])
    assert result.passed
    assert result.strongest == {"a": ("", 0.0)}
    assert result.standard_errors["a"] == pytest.approx(samples.std(ddof=1) / np.sqrt(samples.size), rel=1e-6)


# Standard errors
@pytest.mark.parametrize("share, determined", [(0.0099, True), (0.0101, False)])
def test_a_standard_error_past_its_share_of_the_range_is_named(share, determined):
    print(f"identify: slope standard error at {share:.2%} of its range")
    fitted, expected = line_fit()
    span = expected["b"] / share
    lower = np.array([-10.0, fitted[1] - 0.5 * span])
    upper = np.array([10.0, fitted[1] + 0.5 * span])
    result = identify.identify(line, ("a", "b"), fitted, lower, upper)
    print(f"identify: wide standard errors {list(result.wide)}")
    assert result.passed
    assert result.determined == determined
    assert result.standard_errors["b"] == pytest.approx(expected["b"], rel=1e-6)
    if not determined:
        assert len(result.wide) == 1
        assert result.wide[0].startswith("b: standard error")
        assert "1.010% of its range" in result.wide[0]


# Correlations
@pytest.mark.parametrize("correlation, determined", [(0.9899, True), (0.9901, False), (-0.9899, True), (-0.9901, False)])
def test_a_correlation_past_the_limit_is_named(correlation, determined):
    print(f"identify: two parameters at correlation {correlation:+}")
    residual, fitted = correlated([[1.0, correlation], [correlation, 1.0]])
    result = identify.identify(residual, ("p", "q"), fitted, [-10.0, -10.0], [10.0, 10.0])
    print(f"identify: correlations past the limit {list(result.correlated)}")
    assert result.strongest["p"] == ("q", pytest.approx(correlation, rel=1e-6))
    assert result.strongest["q"] == ("p", pytest.approx(correlation, rel=1e-6))
    assert result.passed
    assert result.determined == determined
    if not determined:
        assert result.correlated == (f"p and q: correlation {correlation:+.5f}, beyond ±0.99",)


@pytest.mark.parametrize("order", list(permutations("abc")))
def test_the_strongest_partner_is_the_largest_magnitude_in_any_order(order):
    print(f"identify: correlations a-b +0.5, a-c -0.7, b-c -0.2, parameters in order {''.join(order)}")
    matrix = {("a", "b"): 0.5, ("a", "c"): -0.7, ("b", "c"): -0.2}
    correlation = [[1.0 if first == second else matrix.get((first, second), matrix.get((second, first)))
                    for second in order] for first in order]
    residual, fitted = correlated(correlation)
    result = identify.identify(residual, order, fitted, [-10.0] * 3, [10.0] * 3)
    assert result.passed
    assert result.strongest["a"] == ("c", pytest.approx(-0.7, rel=1e-6))
    assert result.strongest["b"] == ("a", pytest.approx(0.5, rel=1e-6))
    assert result.strongest["c"] == ("a", pytest.approx(-0.7, rel=1e-6))


# Singular matrices
def test_a_parameter_without_effect_is_named_singular():
    fitted, _ = line_fit()
    for value in (0.4, -10.0):
        print(f"identify: line with a third parameter c = {value:g} that the residual ignores, bounds -10 to 10")
        result = identify.identify(line, ("a", "b", "c"), [*fitted, value], [-10.0] * 3, [10.0] * 3)
        print(f"identify: problems {list(result.problems)}")
        assert not result.passed
        assert len(result.problems) == 1
        assert result.problems[0].startswith("c: no effect on the residual")
        assert result.standard_errors == dict.fromkeys("abc", np.inf)
        assert all(partner == "" and np.isnan(value) for partner, value in result.strongest.values())


def test_parameters_entering_only_as_a_sum_are_named_singular():
    print("identify: intercept split into a + b beside a slope c")
    result = identify.identify(lambda parameters: line([parameters[0] + parameters[1], parameters[2]]),
                               ("a", "b", "c"), [0.3, 0.7, 2.0], [-10.0] * 3, [10.0] * 3)
    print(f"identify: problems {list(result.problems)}")
    assert not result.passed
    assert len(result.problems) == 1
    assert result.problems[0].startswith("a, b: the Jacobian is singular along them")
    assert all(value == np.inf for value in result.standard_errors.values())


# Inputs that cannot be judged
def beyond(parameters, fitted):
    return line(parameters) if parameters[1] <= fitted[1] else np.full(TIMES.size, np.nan)


def test_a_nan_residual_fails():
    fitted, _ = line_fit()
    print("identify: NaN above the fitted slope")
    with pytest.raises(identify.IdentifyError, match="stepping b: the residual is nan on row 0"):
        identify.identify(lambda parameters: beyond(parameters, fitted), ("a", "b"), fitted, *WIDE)
    with pytest.raises(identify.IdentifyError, match="stepping parameter 1: the residual is nan"):
        identify.jacobian(lambda parameters: beyond(parameters, fitted), fitted, *WIDE)

    print("identify: NaN at the fitted point")
    with pytest.raises(identify.IdentifyError, match="at the fitted point: the residual is nan on row 2"):
        identify.identify(lambda parameters: np.where(TIMES == 2.0, np.nan, line(parameters)), ("a", "b"), fitted, *WIDE)


def test_garbled_inputs_fail():
    fitted, _ = line_fit()
    print("identify: three names for two parameters, short bounds, a matrix residual")
    with pytest.raises(identify.IdentifyError, match="3 names for 2 parameters"):
        identify.identify(line, ("a", "b", "c"), fitted, *WIDE)
    with pytest.raises(identify.IdentifyError, match="shapes"):
        identify.identify(line, ("a", "b"), fitted, [-10.0], [10.0, 10.0])
    with pytest.raises(identify.IdentifyError, match="not one dimension"):
        identify.identify(lambda parameters: np.outer(line(parameters), line(parameters)), ("a", "b"), fitted, *WIDE)
    with pytest.raises(identify.IdentifyError, match="stepping a: the residual has 5 values, 6 at the fitted point"):
        identify.identify(lambda parameters: line(parameters)[: 6 if parameters[0] == fitted[0] else 5],
                          ("a", "b"), fitted, *WIDE)

    print("identify: slope outside its bounds, bounds reversed")
    with pytest.raises(identify.IdentifyError, match="b: 1.99.* is outside its bounds 3 to 4"):
        identify.identify(line, ("a", "b"), fitted, [-10.0, 3.0], [10.0, 4.0])
    with pytest.raises(identify.IdentifyError, match="a: lower bound 10 is not below upper bound -10"):
        identify.identify(line, ("a", "b"), fitted, [10.0, -10.0], [-10.0, 10.0])

    print("identify: a line through two points")
    with pytest.raises(identify.IdentifyError, match="2 residuals for 2 parameters"):
        identify.identify(lambda parameters: line(parameters)[:2], ("a", "b"), fitted, *WIDE)


# Steps at a bound
def test_the_step_at_a_bound_points_inward():
    print("identify: u on its lower bound, v on its upper bound, curved residual")
    lower, upper = np.array([0.5, -1.0]), np.array([1.5, 2.0])
    evaluated = []

    def residual(parameters):
        evaluated.append(parameters.copy())
        u, v = parameters
        return np.array([u**3, np.exp(u), u * v**2, np.sin(v), u + v])

    def exact(u, v):
        return np.array([[3 * u**2, 0.0], [np.exp(u), 0.0], [v**2, 2 * u * v], [0.0, np.cos(v)], [1.0, 1.0]])

    for point in ([0.5, 2.0], [1.5, -1.0], [1.0, 0.5]):
        print(f"identify: Jacobian at u = {point[0]}, v = {point[1]}")
        evaluated.clear()
        matrix = identify.jacobian(residual, point, lower, upper)
        assert matrix == pytest.approx(exact(*point), rel=1e-8, abs=1e-12)
        assert all(np.all(lower <= step) and np.all(step <= upper) for step in evaluated)
