"""Temperature laws"""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
ELECTRON_MASS = 9.1093837015e-31
ZERO_CELSIUS = 273.15
REFERENCE_KELVIN = 300.0


@dataclass(frozen=True)
class Scaled:
    thermal_voltage: np.ndarray
    vt0: np.ndarray
    vth: np.ndarray
    mu0: np.ndarray
    vsat0: np.ndarray
    beta2: np.ndarray
    bgidl: np.ndarray
    igc_factor: np.ndarray
    ptwg: np.ndarray


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / ELEMENTARY_CHARGE


def thermal_velocity(kelvin, mass_ratio):
    """Mean unidirectional velocity of nondegenerate carriers of an effective mass in units of m_0."""
    return np.sqrt(2.0 * BOLTZMANN * kelvin / (np.pi * mass_ratio * ELECTRON_MASS))


def positive_linear(coefficient, kelvin):
    """1 + coefficient*(T - 300 K), clamped smoothly above zero as BSIM-CMG clamps its linear laws."""
    linear = 1.0 + coefficient * (kelvin - REFERENCE_KELVIN) - 1e-6
    return 0.5 * (linear + np.sqrt(linear * linear + 4e-6))


def scale(values: dict, kelvin) -> Scaled:
    """Eq. 12 of the reference paper, and the laws that follow BSIM-CMG's tgidl, igt and ptwgt."""
    kelvin = np.asarray(kelvin, dtype=float)
    ratio = kelvin / REFERENCE_KELVIN
    phi_t = thermal_voltage(kelvin)

    # Scale eq. 12a to 12e
    vt0 = values["vt0"] + values["dvtt"] * (1.0 - ratio)
    vth = values["vth"] * ratio ** values["vtht"]
    mu0 = vth * values["lambda"] / (2.0 * phi_t) * ratio ** values["ute"]
    vsat0 = values["vsat0"] + values["vsatt"] * (1.0 - ratio)
    beta2 = values["beta2"] + values["beta2t"] * (ratio - 1.0)

    # Scale the leakage and saturation coefficients
    bgidl = values["bgidl"] * positive_linear(values["tgidl"], kelvin)
    igc_factor = ratio ** values["igt"]
    ptwg = values["ptwg"] * positive_linear(-values["ptwgt"], kelvin)

    return Scaled(phi_t, vt0, vth, mu0, vsat0, beta2, bgidl, igc_factor, ptwg)
