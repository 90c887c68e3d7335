"""VS model parameter table"""

import math
from dataclasses import dataclass

from quvana.model.temperature import REFERENCE_KELVIN, thermal_velocity

# Insulator
VACUUM_PERMITTIVITY = 8.8541878128e-12
OXIDE_PERMITTIVITY = 3.9 * VACUUM_PERMITTIVITY

# Thermal velocity bounds from effective masses of 0.1 to 1 m_0
LIGHTEST_MASS = 0.1
HEAVIEST_MASS = 1.0

# Bounds of mu0's temperature exponent vtht + ute - 1, which the fit varies in place of ute
MOBILITY_EXPONENT = (-3.0, 3.0)


class ParameterError(ValueError):
    """An unknown, missing or out-of-bounds parameter."""


@dataclass(frozen=True)
class Parameter:
    name: str
    unit: str
    default: float
    lower: float
    upper: float
    fitted: bool
    description: str
    through: tuple[str, ...] = ()
    logarithmic: bool = False
    vanishing: bool = False


PARAMETERS = (
    # Charge, eqs. 1 and 2
    Parameter("cq", "F/m^2", 0.25, 0.05, 5.0, True,
              "quantum and centroid capacitance C_Q of the inversion layer"),
    Parameter("nq", "", 1.0, 0.5, 4.0, False,
              "DOS nonlinearity n_q; 1 for the two-dimensional subbands of a silicon fin"),
    Parameter("ctr", "F/m^2", 0.0, 0.0, 0.5, False, "trap capacitance C_tr; no trap charge in a silicon fin"),
    Parameter("phitr", "V", 0.05, 0.01, 0.3, False, "trap voltage phi_tr"),
    Parameter("phitail", "V", 0.0, 0.0, 0.05, False, "band-tail voltage phi_tail; inactive from -40 to 125 C"),
    Parameter("ntail", "", 4.0, 1.0, 10.0, False, "band-tail smoothing factor n_tail"),

    # Threshold and ideality, eqs. 3 and 4
    Parameter("vt0", "V", 0.25, -0.3, 0.8, True, "long-channel threshold voltage V_T0 at 300 K"),
    Parameter("dvt0", "V", 0.0, -0.5, 0.5, False, "threshold roll-off factor dvt0"),
    Parameter("lsc1", "m", 10e-9, 1e-9, 100e-9, False, "threshold scaling length l_sc1"),
    Parameter("eta0", "", 0.05, 0.0, 0.3, True, "long-channel DIBL factor eta_0"),
    Parameter("deta", "", 0.0, 0.0, 1.0, False, "DIBL roll-off factor d_eta"),
    Parameter("n0", "", 1.1, 1.0, 2.0, True, "long-channel ideality factor n_0"),
    Parameter("dn0", "", 0.0, 0.0, 2.0, False, "swing degradation factor dn0"),
    Parameter("nd", "1/V", 0.0, 0.0, 0.5, True, "punch-through factor n_d", vanishing=True),
    Parameter("dnd", "1/V", 0.0, 0.0, 1.0, False, "punch-through degradation factor dnd"),
    Parameter("lsc2", "m", 10e-9, 1e-9, 100e-9, False, "ideality scaling length l_sc2"),
    Parameter("kbody", "", 0.0, 0.0, 1.0, False, "threshold shift per volt of V_sb; no body effect in ASAP7 fins"),

    # Transport, eqs. 5 to 9
    Parameter("lambda", "m", 10e-9, 1e-9, 50e-9, True, "mean free path lambda"),
    Parameter("vth", "m/s", 1.2e5, float(thermal_velocity(REFERENCE_KELVIN, HEAVIEST_MASS)),
              float(thermal_velocity(REFERENCE_KELVIN, LIGHTEST_MASS)), True, "thermal velocity v_th at 300 K"),
    Parameter("vsat0", "m/s", 8e4, 2e4, 3e5, True, "long-channel saturation velocity v_sat0 at 300 K"),
    Parameter("lambdasat", "m", 0.0, 0.0, 50e-9, False, "saturation velocity scaling lambda_sat"),
    Parameter("beta1", "", 4.0, 1.0, 10.0, True, "velocity saturation exponent beta_1"),
    Parameter("beta2", "", 4.0, 1.2, 20.0, True, "saturation knee exponent beta_2 at 300 K"),
    Parameter("ua", "", 0.2, 0.0, 5.0, True, "mobility degradation factor UA"),
    Parameter("eu", "", 1.0, 0.1, 3.0, True, "mobility degradation exponent EU", through=("ua",)),
    Parameter("ud", "", 0.1, 0.0, 5.0, True, "low-charge mobility degradation factor UD"),
    Parameter("ucs", "", 1.0, 0.05, 3.0, True, "low-charge mobility degradation exponent UCS", through=("ud",)),
    Parameter("ptwg", "1/V^3", 5.0, 0.0, 100.0, True,
              "saturation velocity loss with the channel charge and the square of its difference, PTWG"),

    # Charge partition, eq. 11b
    Parameter("theta", "1/V", 0.0, 0.0, 10.0, True, "nonequilibrium charge factor theta", vanishing=True),
    Parameter("thetasat", "1/V^2", 0.0, 0.0, 100.0, True, "velocity saturation factor of the charge partition", vanishing=True),
    Parameter("thetabt", "", 0.0, 0.0, 1.0, True, "share of the BT charge that the drain end loses at high V_ds", vanishing=True),

    # Temperature, eq. 12
    # Bound vsatt and beta2t so that every value inside the box keeps v_sat(T) above zero and beta_2(T)
    # at 1 or more from -40 to 125 C: |1 - T/300 K| reaches 0.327 at 125 C, and vsat0 and beta2 start
    # at 2e4 m/s and 1.2. The fit varies mu0's exponent vtht + ute - 1 within MOBILITY_EXPONENT in place
    # of ute, so ute's bounds are those that the exponent's and vtht's bounds give. beta2t is held at zero:
    # its standard error was 6% to 12% of its range on every card fitted, and a refit of TT/pmos_rvt from
    # currents scaled by 1 + 1e-12 moved it by 2.7% with every other parameter within 1%.
    Parameter("dvtt", "V", 0.0, -0.5, 0.5, True, "threshold temperature coefficient dvtt"),
    Parameter("vtht", "", 0.5, -1.0, 2.0, True, "thermal velocity temperature exponent vtht"),
    Parameter("ute", "", -1.0, -4.0, 5.0, True, "mobility temperature exponent ute"),
    Parameter("vsatt", "m/s", 0.0, -6e4, 6e4, True, "saturation velocity temperature coefficient vsatt"),
    Parameter("beta2t", "", 0.0, -0.6, 0.6, False, "beta_2 temperature coefficient beta2t"),
    Parameter("ptwgt", "1/K", 0.0, -0.01, 0.01, True, "temperature coefficient of ptwg", through=("ptwg",)),

    # Card geometry
    # Each fitted card holds the fin, oxide and length offsets of the kit card it fits. C_ins is
    # 3.9*eps0/eot, the I-V length is L + xl - 2*lint and the charge length is L + xl - 2*dlc, as in
    # BSIM-CMG.
    Parameter("hfin", "m", 32e-9, 1e-9, 100e-9, False, "fin height of the kit card"),
    Parameter("tfin", "m", 6.5e-9, 1e-9, 30e-9, False, "fin thickness of the kit card"),
    Parameter("eot", "m", 1e-9, 0.5e-9, 2e-9, False, "equivalent oxide thickness of the kit card"),
    Parameter("xl", "m", 1e-9, -10e-9, 10e-9, False, "gate length offset of the kit card"),
    Parameter("lint", "m", -2e-9, -10e-9, 10e-9, False, "I-V length reduction a side of the kit card"),
    Parameter("dlc", "m", 0.0, -10e-9, 10e-9, False, "C-V length reduction a side of the kit card"),

    # Series resistance
    # The channel current is divided by 1 + G_ch*(rs + rd)/nfin, the rdsmod = 0 form of the kit cards' BSIM-CMG.
    Parameter("rs", "ohm", 1000.0, 0.0, 20000.0, True, "source series resistance of one fin"),
    Parameter("rd", "ohm", 1000.0, 0.0, 20000.0, True, "drain series resistance of one fin"),

    # Overlap and junction charge
    Parameter("cgso", "F", 1e-17, 0.0, 1e-16, True, "gate-source overlap and fringe capacitance of one fin"),
    Parameter("cgdo", "F", 1e-17, 0.0, 1e-16, True, "gate-drain overlap and fringe capacitance of one fin"),
    Parameter("cdsb", "F", 0.0, 0.0, 1e-16, True, "drain-body and source-body capacitance of one fin", vanishing=True),

    # Gate-induced drain and source leakage
    # The leakage prefactors span decades from card to card, so the fit varies their logarithms and they
    # never reach zero.
    Parameter("agidl", "A/(m*V)", 3e-4, 1e-9, 1.0, True, "GIDL and GISL prefactor per width and volt",
              logarithmic=True),
    Parameter("bgidl", "V", 0.03, 0.0, 5.0, True, "GIDL and GISL exponential coefficient at 300 K", through=("agidl",)),
    Parameter("egidl", "V", 0.1, -1.0, 2.0, True, "GIDL and GISL band bending offset", through=("agidl",)),
    Parameter("cgidl", "V^3", 0.5, 1e-3, 10.0, False, "GIDL and GISL body-bias parameter", through=("agidl",)),
    Parameter("tgidl", "1/K", 0.0, -0.02, 0.02, True, "temperature coefficient of bgidl", through=("agidl",)),

    # Gate tunnelling
    Parameter("aigc", "A/(m^2*V^2)", 700.0, 1e-3, 1e6, True, "gate-channel tunnelling prefactor", logarithmic=True),
    Parameter("bigc", "1/V", 2.0, -20.0, 20.0, True, "linear gate-channel tunnelling exponent", through=("aigc",)),
    Parameter("cigc", "1/V^2", 0.0, -10.0, 10.0, True, "quadratic gate-channel tunnelling exponent", through=("aigc",)),
    Parameter("pigcd", "1/V", 1.0, 0.01, 10.0, True, "gate current partition between the channel ends",
              through=("aigc",)),
    Parameter("igt", "", 0.0, -5.0, 10.0, True, "gate tunnelling temperature exponent", through=("aigc", "aigsd")),

    # Gate edge tunnelling to source and drain
    Parameter("aigsd", "A/(m*V^2)", 3e-6, 1e-12, 1e-2, True, "gate-source and gate-drain edge tunnelling prefactor",
              logarithmic=True),
    Parameter("bigsd", "1/V", -1.0, -20.0, 20.0, True, "linear edge tunnelling exponent", through=("aigsd",)),
    Parameter("cigsd", "1/V^2", 2.0, -10.0, 10.0, True, "quadratic edge tunnelling exponent", through=("aigsd",)),
    Parameter("vfbsd", "V", 0.25, -0.5, 1.0, True, "flat-band voltage of the source and drain overlap",
              through=("aigsd",)),
)

BY_NAME = {parameter.name: parameter for parameter in PARAMETERS}


# Lookups
def parameter(name: str) -> Parameter:
    """The table entry of one parameter; an unknown name raises ParameterError."""
    try:
        return BY_NAME[name]
    except KeyError:
        raise ParameterError(f"unknown VS parameter '{name}'") from None


def defaults() -> dict[str, float]:
    return {entry.name: entry.default for entry in PARAMETERS}


def fitted_names() -> tuple[str, ...]:
    return tuple(entry.name for entry in PARAMETERS if entry.fitted)


def bounds(name: str) -> tuple[float, float]:
    entry = parameter(name)
    return entry.lower, entry.upper


# Checks
def check(values: dict, source: str) -> dict[str, float]:
    """Complete values with defaults after checking names, types and bounds; errors name the source."""
    unknown = sorted(set(values) - set(BY_NAME))
    if unknown:
        raise ParameterError(f"{source}: unknown VS parameter(s) {', '.join(unknown)}")

    checked = defaults()
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{source}: parameter {name} is {value!r}, not a number")
        if not math.isfinite(value):
            raise ParameterError(f"{source}: parameter {name} is {value}")
        entry = BY_NAME[name]
        if not entry.lower <= value <= entry.upper:
            raise ParameterError(
                f"{source}: parameter {name} = {value:g} {entry.unit} is outside [{entry.lower:g}, {entry.upper:g}]"
            )
        checked[name] = float(value)
    return checked


# Device width
def fin_width(values: dict, nfin):
    """ASAP7 channel width: each fin conducts on both sidewalls and its top."""
    return nfin * (2.0 * values["hfin"] + values["tfin"])


# Card geometry
GEOMETRY = ("hfin", "tfin", "eot", "xl", "lint", "dlc")


def insulator_capacitance(values: dict):
    """C_ins of eq. 1 from the card's equivalent oxide thickness."""
    return OXIDE_PERMITTIVITY / values["eot"]


def transport_length(values: dict, length):
    """BSIM-CMG's I-V length L + xl - 2*lint of a drawn gate length."""
    return length + values["xl"] - 2.0 * values["lint"]


def charge_length(values: dict, length):
    """BSIM-CMG's C-V length L + xl - 2*dlc of a drawn gate length."""
    return length + values["xl"] - 2.0 * values["dlc"]


# Temperature exponents
def mobility_exponent(values: dict) -> float:
    """Exponent m of mu0 proportional to T^m, eq. 12c with v_th of eq. 12b: vtht + ute - 1."""
    return values["vtht"] + values["ute"] - 1.0


def ute_of(exponent: float, vtht: float) -> float:
    return exponent - vtht + 1.0


# Multipliers
def multipliers() -> tuple[str, ...]:
    """Parameters that others act through, in table order; each one's term vanishes at zero."""
    named = {name for entry in PARAMETERS for name in entry.through}
    return tuple(entry.name for entry in PARAMETERS if entry.name in named)


def vanishable() -> tuple[str, ...]:
    """Parameters that a fit can take to zero: multipliers, and terms marked vanishing, fitted on a linear scale from a lower bound of zero."""
    named = set(multipliers())
    return tuple(entry.name for entry in PARAMETERS
                 if (entry.name in named or entry.vanishing) and not entry.logarithmic and entry.lower == 0.0)


def silenced(fixed_multipliers) -> tuple[str, ...]:
    """Parameters that act only through multipliers held at zero, in table order."""
    fixed = set(fixed_multipliers)
    return tuple(entry.name for entry in PARAMETERS if entry.through and set(entry.through) <= fixed)
