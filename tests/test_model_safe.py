"""VS model range tests"""

import itertools

import numpy as np
import pytest

from quvana import paths, spice
from quvana.model import agreement, cards, parameters, vs
from quvana.model.temperature import ZERO_CELSIUS, scale

CARD_FOLDER = paths.ROOT / "models" / "asap7" / "TT"
CARD_FILES = {"nmos_rvt": (1, "nmos_rvt.json"), "pmos_rvt": (-1, "pmos_rvt.json")}
TEMPERATURES = (-40.0, 25.0, 125.0)

# Terminal grids, in volts
LEVELS = (-3.0, -1.5, -0.5, 0.0, 0.5, 1.5, 3.0)
COARSE_LEVELS = (-3.0, 0.0, 3.0)
MIXED_POINTS = (
    (0.7, -3.0, 0.0, 0.0), (0.0, -3.0, 0.7, 0.0), (1.5, -1.5, 0.0, 0.0), (-0.7, 3.0, 0.7, -0.7), (3.0, 0.45, 0.0, 0.7),
)
FAR_POINTS = ((5.0, -10.0, 0.0, 0.0), (-5.0, -10.0, 0.0, 0.0))
KNEE_POINTS = tuple((drain, gate, 0.0, 0.0) for gate in (-3.0, 3.0) for drain in (-0.7, 0.0, 0.7))

# Every current and charge of vs.evaluate
QUANTITIES = ("ids", "ich", "igidl", "igisl", "igcs", "igcd", "igs", "igd", "id", "ig", "is", "ib", "qg", "qd", "qs", "qb")
TUNNELLING = ("igcs", "igcd", "igs", "igd")

# Knee steps and rounding allowance
KNEE_STEP = 1e-3
SLOPE_STEP = 1e-5
ROUNDING = 1e-12


def read_cards():
    found = {}
    for name, (device_type, file_name) in CARD_FILES.items():
        print("reading", CARD_FOLDER / file_name)
        found[name] = (device_type, cards.read_fitted(CARD_FOLDER / file_name))
    return found


def parameter_sets():
    found = read_cards()
    found["defaults n"] = (1, parameters.defaults())
    found["defaults p"] = (-1, parameters.defaults())
    return found


def faults(values, count, where, quantities=QUANTITIES):
    """One line for each quantity that is missing, short or not finite."""
    found = []
    for quantity in quantities:
        if quantity not in values:
            found.append(f"{where}: no {quantity}")
            continue
        column = np.asarray(values[quantity], dtype=float)
        if column.shape != (count,):
            found.append(f"{where}: {column.size} values of {quantity} for {count} points")
        elif not np.all(np.isfinite(column)):
            index = int(np.argmin(np.isfinite(column)))
            found.append(f"{where}: {quantity} is {column[index]} at point {index}")
    return found


def grid(levels, extra=()):
    return np.array(list(itertools.product(levels, repeat=4)) + list(extra), dtype=float)


# NumPy over the terminal grid
@pytest.mark.parametrize("celsius", TEMPERATURES)
def test_numpy_finite_within_three_volts(celsius):
    points = grid(LEVELS)
    found = []
    for name, (device_type, values) in parameter_sets().items():
        print(f"{name} at {celsius} C: evaluating {len(points)} points with every terminal in {LEVELS} V")
        result = vs.evaluate(values, *points.T, celsius, 1, 20e-9, device_type)
        found += faults(result, len(points), f"{name} at {celsius} C")
    assert found == []


@pytest.mark.parametrize("celsius", TEMPERATURES)
def test_numpy_finite_far_out(celsius):
    points = np.array(FAR_POINTS)
    found = []
    for name, (device_type, values) in parameter_sets().items():
        print(f"{name} at {celsius} C: V_gs = -10 V with V_ds = +5 and -5 V")
        result = vs.evaluate(values, *points.T, celsius, 1, 20e-9, device_type)
        found += faults(result, len(points), f"{name} at {celsius} C")
    assert found == []


# Verilog-A in ngspice over the coarse grid
def test_device_finite_within_three_volts(osdi):
    decks = {}
    counts = {}
    for name, (device_type, values) in read_cards().items():
        points = device_type * grid(COARSE_LEVELS, MIXED_POINTS)
        for celsius in TEMPERATURES:
            deck_name = f"safe-{name}-{celsius:g}C"
            decks[deck_name] = agreement.agreement_deck(deck_name, device_type, values, celsius, points, osdi)
            counts[deck_name] = len(points)

    # Run every deck
    print(f"running {len(decks)} decks of {max(counts.values())} points")
    results = spice.run_all(decks, jobs=2)

    found = []
    quantities = agreement.CURRENTS + agreement.CHARGES
    for deck_name, result in results.items():
        device = {quantity: result[f"@n1[{quantity}]"] for quantity in quantities if f"@n1[{quantity}]" in result}
        found += faults(device, counts[deck_name], deck_name, quantities)
    assert found == []


def test_device_tunnelling_matches_numpy_past_the_knee(osdi):
    # Short rs and rd so that NumPy and the device see the same ends without a node solve
    # An edge current of an ampere moves a drive's node by a microvolt across its 1 uOhm, so NumPy is
    # evaluated at the voltages the device saw rather than within agreement.BIAS_MATCH of the set ones.
    decks = {}
    cases = {}
    for name, (device_type, values) in read_cards().items():
        shorted = dict(values, rs=0.0, rd=0.0)
        points = device_type * np.array(KNEE_POINTS)
        deck_name = f"safe-knee-{name}"
        decks[deck_name] = agreement.agreement_deck(deck_name, device_type, shorted, 25.0, points, osdi)
        cases[deck_name] = (device_type, shorted)

    print(f"running {len(decks)} decks with rs = rd = 0 at 25 C")
    results = spice.run_all(decks, jobs=2)

    past_knee = {"gate": 0, "edge": 0}
    for deck_name, (device_type, values) in cases.items():
        result = results[deck_name]
        drain, gate, source, body = (np.array(result[f"v({node})"]) for _, node in agreement.TERMINALS)
        ours = vs.evaluate(values, drain, gate, source, body, 25.0, agreement.NFIN, agreement.DRAWN_LENGTH, device_type)
        rows = agreement.compare(ours, agreement.device_values(result, deck_name), TUNNELLING, deck_name)
        print(deck_name, " ".join(f"{row.quantity}:{row.ratio:.2g}" for row in rows))
        assert all(row.passed for row in rows)

        # Count the ends past the knee
        mirrored = [device_type * column for column in (drain, gate, source, body)]
        parts = vs.channel(values, *mirrored, np.array(25.0 + ZERO_CELSIUS), agreement.NFIN, agreement.DRAWN_LENGTH)
        v_gate_end = np.concatenate([mirrored[1] - mirrored[0], mirrored[1] - mirrored[2]])
        past_knee["edge"] += int(np.sum(np.sqrt((v_gate_end - values["vfbsd"]) ** 2 + 1e-4) > vs.TUNNELLING_KNEE))
        past_knee["gate"] += int(np.sum(parts["v_oxide"] > vs.TUNNELLING_KNEE))
    print("ends past the knee:", past_knee)
    assert past_knee["edge"] > 0 and past_knee["gate"] > 0


# Linear continuation
def coefficient_pairs():
    """(linear, quadratic) of both cards' gate and edge tunnelling and the corners of the table."""
    pairs = []
    for _, values in read_cards().values():
        pairs += [(values["bigc"], values["cigc"]), (values["bigsd"], values["cigsd"])]
    corners = itertools.product(parameters.bounds("bigsd"), parameters.bounds("cigsd"))
    return pairs + list(corners)


def test_exponent_is_the_quadratic_up_to_the_knee():
    knee = vs.TUNNELLING_KNEE
    voltage = np.append(np.linspace(0.0, knee, 2001), [np.nextafter(knee, 0.0), knee])
    for linear, quadratic in coefficient_pairs():
        print(f"comparing {linear:.4g}*V + {quadratic:.4g}*V^2 from 0 to {knee} V")
        assert np.array_equal(vs.tunnelling_exponent(voltage, linear, quadratic), linear * voltage + quadratic * voltage**2)


def test_exponent_value_and_slope_continuous_at_the_knee():
    knee = vs.TUNNELLING_KNEE
    step = SLOPE_STEP
    for linear, quadratic in coefficient_pairs():
        below, at, above = vs.tunnelling_exponent(np.array([knee - step, knee, knee + step]), linear, quadratic)
        tangent = linear + 2.0 * quadratic * knee
        rounding = 64 * np.finfo(float).eps * max(abs(below), abs(at), abs(above), 1.0)

        # Compare the one-sided slopes; the left one differs from the tangent by quadratic*step
        left = (at - below) / step
        right = (above - at) / step
        print(f"({linear:.4g}, {quadratic:.4g}): slope {left:.9g} left and {right:.9g} right of the knee")
        assert abs(above - below) <= 2.0 * step * abs(tangent) + abs(quadratic) * step**2 + rounding
        assert abs(right - tangent) <= rounding / step
        assert abs(left - right) <= abs(quadratic) * step + 2.0 * rounding / step


@pytest.mark.parametrize("side", [-1.0, 1.0])
def test_just_inside_and_just_past_the_knee(side):
    knee = vs.TUNNELLING_KNEE
    voltage = knee + side * KNEE_STEP
    print(f"evaluating the exponent at {voltage} V, {'past' if side > 0 else 'inside'} the {knee} V knee")
    for linear, quadratic in coefficient_pairs():
        value = vs.tunnelling_exponent(np.array(voltage), linear, quadratic)
        parabola = linear * voltage + quadratic * voltage**2
        tangent = linear * knee + quadratic * knee**2 + (linear + 2.0 * quadratic * knee) * (voltage - knee)

        # The parabola and its tangent part by quadratic*step^2
        assert parabola - tangent == pytest.approx(quadratic * KNEE_STEP**2, rel=1e-6, abs=ROUNDING)
        if side < 0:
            assert value == parabola
        else:
            assert value == pytest.approx(tangent, rel=ROUNDING, abs=ROUNDING)


def exponent_bound(voltage, linear, quadratic):
    """Largest quadratic value on [0, min(V, knee)] plus the rising slope at the knee times the distance past it."""
    knee = vs.TUNNELLING_KNEE
    inside = min(voltage, knee)
    candidates = [0.0, linear * inside + quadratic * inside**2]
    if quadratic < 0.0 and 0.0 < -linear / (2.0 * quadratic) < inside:
        vertex = -linear / (2.0 * quadratic)
        candidates.append(linear * vertex + quadratic * vertex**2)
    tangent = linear + 2.0 * quadratic * knee
    return max(candidates) + max(tangent, 0.0) * max(voltage - knee, 0.0)


def test_tunnelling_at_minus_three_volts_stays_below_the_tangent_bound():
    # Past the knee each exponent grows no faster than its slope at the knee, so a current stays below its
    # prefactor times exp of the largest quadratic value up to the knee and of that slope times the
    # distance past it. A parabola with a positive quadratic coefficient exceeds this by
    # exp(quadratic*(V - knee)^2). The channel is evaluated with its ends at V_d = V_s = V_b = 0, so that
    # no series drop moves them, and in the n frame, where the p card's V_g = -3 V is +3 V.
    kelvin = np.array(25.0 + ZERO_CELSIUS)
    past_knee = {"gate": 0, "edge": 0}
    for name, (device_type, values) in read_cards().items():
        gate = -3.0 * device_type
        parts = vs.channel(values, np.array(0.0), np.array(gate), np.array(0.0), np.array(0.0), kelvin, 1, 20e-9)
        width = parameters.fin_width(values, 1)
        factor = float(scale(values, kelvin).igc_factor)

        # Bound each end's edge current
        v_effective = np.sqrt((gate - values["vfbsd"]) ** 2 + 1e-4)
        edge_bound = (
            values["aigsd"] * width * abs(gate) * v_effective * factor
            * np.exp(exponent_bound(v_effective, values["bigsd"], values["cigsd"]))
        )
        past_knee["edge"] += int(v_effective > vs.TUNNELLING_KNEE)

        # Bound the gate current; at V_ds = 0 the two ends share all of it and v_top is 0
        v_oxide = float(parts["v_oxide"])
        gate_bound = (
            values["aigc"] * width * parameters.transport_length(values, 20e-9) * v_oxide * abs(gate) * factor
            * np.exp(exponent_bound(v_oxide, values["bigc"], values["cigc"]))
        )
        past_knee["gate"] += int(v_oxide > vs.TUNNELLING_KNEE)

        edge = max(abs(float(parts["edge_s"])), abs(float(parts["edge_d"])))
        gate_total = abs(float(parts["gate_si"] + parts["gate_di"]))
        print(f"{name}: edge {edge:.4e} A of {edge_bound:.4e} A at {v_effective:.3f} V,"
              f" gate {gate_total:.4e} A of {gate_bound:.4e} A at {v_oxide:.3f} V")
        assert edge <= edge_bound * (1.0 + ROUNDING)
        assert gate_total <= gate_bound * (1.0 + ROUNDING)
    print("ends past the knee:", past_knee)
    assert past_knee["edge"] > 0 and past_knee["gate"] > 0
