"""Reference paper identities and figures"""

import numpy as np
import pytest
import sympy
from scipy.integrate import quad

from quvana.model import vs
from quvana.model.temperature import thermal_velocity, thermal_voltage

# Figures quoted in the reference paper, sections III and II
PAPER_TRAP_VOLTAGE = 0.0604
PAPER_TRAP_KELVIN = 700.0
PAPER_VELOCITY = 1e5
PAPER_MASS_RATIO = 0.3
FIGURE_TOLERANCE = 0.02


def test_band_tail_integral_eq_2b():
    print("integrating both sides of eq. 2b with sympy")
    phi = sympy.Symbol("phi", real=True)
    phi_t, phi_tail, phi_eff = sympy.symbols("phi_t phi_tail phi_eff", positive=True)
    left = sympy.integrate(sympy.exp(phi / phi_t) + sympy.exp(phi / phi_tail), (phi, -sympy.oo, 0))
    right = sympy.integrate(sympy.exp(phi / phi_eff), (phi, -sympy.oo, 0))
    print("left", left, "right", right)
    assert sympy.simplify(left - (phi_t + phi_tail)) == 0
    assert sympy.simplify(right - phi_eff) == 0
    assert sympy.simplify(right.subs(phi_eff, phi_t + phi_tail) - left) == 0


def test_paper_trap_voltage_is_700_kelvin():
    value = float(thermal_voltage(PAPER_TRAP_KELVIN))
    print(f"kT/q at 700 K is {value:.5f} V against the paper's {PAPER_TRAP_VOLTAGE} V")
    assert value == pytest.approx(PAPER_TRAP_VOLTAGE, rel=FIGURE_TOLERANCE)


def test_paper_velocity_from_effective_mass():
    value = float(thermal_velocity(300.0, PAPER_MASS_RATIO))
    print(f"v_th at 300 K and 0.3 m_0 is {value:.4e} m/s against the paper's 1e7 cm/s")
    assert value == pytest.approx(PAPER_VELOCITY, rel=FIGURE_TOLERANCE)


@pytest.mark.parametrize("q_source, q_drain", [(0.01, 0.004), (0.01, 1e-4), (1e-4, 2e-5), (5e-3, 4.995e-3)])
def test_charge_partition_matches_ward_dutton(q_source, q_drain):
    print(f"integrating the DD channel from {q_source} to {q_drain} C/m^2")
    c_eff, n_phi = 0.03, 0.03

    # Integrate Ward-Dutton over the channel of eq. 1 with n_q = 1
    def potential(charge):
        return charge**2 / (2 * c_eff) + n_phi * charge

    def slope(charge):
        return charge / c_eff + n_phi

    total = potential(q_source) - potential(q_drain)
    gate = quad(lambda q: q * slope(q) / total, q_drain, q_source)[0]
    drain = -quad(lambda q: (potential(q_source) - potential(q)) / total * q * slope(q) / total, q_drain, q_source)[0]

    # Compare with eq. 10 as implemented
    gate_model, drain_model = vs.intrinsic_charges(q_source, q_drain, c_eff, n_phi, 0.0)
    print(f"gate {gate:.9e} against {gate_model:.9e}, drain {drain:.9e} against {drain_model:.9e}")
    assert gate_model == pytest.approx(gate, rel=1e-9)
    assert drain_model == pytest.approx(drain, rel=1e-9)


def test_exp_ratio_is_continuous_at_series_limit():
    print("evaluating (exp(z) - 1)/z on both sides of the series limit")
    limit = vs.SERIES_LIMIT
    for z in (limit, -limit):
        inside = vs.exp_ratio(np.array([np.nextafter(z, 0.0)]))[0]
        outside = vs.exp_ratio(np.array([z]))[0]
        assert inside == pytest.approx(outside, rel=1e-11)
    assert vs.exp_ratio(np.array([0.0]))[0] == 1.0
