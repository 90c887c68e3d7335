"""Virtual-source model in NumPy"""

import functools

import numpy as np

from quvana.model import parameters
from quvana.model.temperature import ZERO_CELSIUS, scale

# Smoothing of |V_dsi| and its sign, in volts
SMOOTHING = 5e-3

# Fixed Newton count of eqs. 1a and 5a, the same in va/quvana_vs.va
POTENTIAL_STEPS = 5

# Newton steps on phi are limited to a few n*phi_eff
DAMPING = 4.0

# Exponentials grow linearly past this argument
EXP_LIMIT = 80.0

# (exp(z) - 1)/z switches to its series below this |z|
SERIES_LIMIT = 1e-4

# Tunnelling exponents continue along their tangent past this voltage, so their currents cannot overflow
# 2 V clears the 1.5 V that |V_gd - vfbsd| and q_mobile/C_ins reach in the fit's sweeps.
TUNNELLING_KNEE = 2.0

# Finite-difference step of the capacitances, in volts
CHARGE_PROBE = 1e-5


# Smooth helpers
def smooth_abs(x):
    return x * np.tanh(x / SMOOTHING)


def smooth_sign(x):
    return np.tanh(x / SMOOTHING)


def hyperbolic_max(x, corner):
    return 0.5 * (x + np.sqrt(x * x + 4.0 * corner * corner))


def limited_exp(x):
    return np.exp(np.minimum(x, EXP_LIMIT)) * (1.0 + np.maximum(x - EXP_LIMIT, 0.0))


def tunnelling_exponent(voltage, linear, quadratic):
    """linear*V + quadratic*V^2 up to TUNNELLING_KNEE and its tangent beyond, for V >= 0."""
    inside = np.minimum(voltage, TUNNELLING_KNEE)
    tangent = linear + 2.0 * quadratic * TUNNELLING_KNEE
    return linear * inside + quadratic * inside**2 + tangent * np.maximum(voltage - TUNNELLING_KNEE, 0.0)


def softplus(x):
    return np.maximum(x, 0.0) + np.log(1.0 + np.exp(-np.abs(x)))


def exp_ratio(z):
    """(exp(z) - 1)/z, finite at z = 0."""
    small = np.abs(z) < SERIES_LIMIT
    safe = np.where(small, 1.0, z)
    series = 1.0 + z / 2.0 * (1.0 + z / 3.0 * (1.0 + z / 4.0))
    return np.where(small, series, (np.exp(safe) - 1.0) / safe)


# Eq. 1a and 5a
def solve_potential(overdrive, occupancy, n_phi, c_ins, c_q, nq, c_tr, phi_tr, c_eff):
    """phi of eq. 1a (occupancy 1) or eq. 5a (occupancy of eq. 5b) by damped Newton with a fixed count."""

    # Start from the closed form without q_Q and q_tr
    # Winitzki's form of the Lambert W function gives phi + occupancy*n_phi*exp(phi/n_phi) = overdrive.
    shifted = softplus(overdrive / n_phi + np.log(occupancy))
    lambert = shifted * (1.0 - np.log(1.0 + shifted) / (2.0 + shifted))
    phi = overdrive - n_phi * lambert

    # Refine with q_Q and q_tr
    # The exponentials that n_q = 1 repeats and that C_tr = 0 zeroes are skipped, which changes no number.
    quantum = c_ins / c_q
    trap = c_tr * phi_tr / c_eff
    for _ in range(POTENTIAL_STEPS):
        mobile_term = np.exp(phi / n_phi)
        quantum_term = mobile_term if nq == 1.0 else np.exp(nq * phi / n_phi)
        trap_term = np.exp(phi / phi_tr) if c_tr != 0.0 else 0.0
        residual = phi + occupancy * (n_phi * (mobile_term + quantum * quantum_term) + trap * trap_term) - overdrive
        slope = 1.0 + occupancy * (mobile_term + quantum * nq * quantum_term + trap * trap_term / phi_tr)
        step = residual / slope
        phi = phi - step / np.sqrt(1.0 + (step / (DAMPING * n_phi)) ** 2)
    return phi


# Intrinsic device
def channel(values, vdi, vgi, vsi, vbi, kelvin, nfin, length, charges=True):
    """Eqs. 1 to 11 and the extrinsic elements of the mirrored device, at its terminal voltages."""
    scaled = scale(values, kelvin)
    width = parameters.fin_width(values, nfin)
    transport = parameters.transport_length(values, length)
    charge_length = parameters.charge_length(values, length)

    # Read the insulator
    c_ins = parameters.insulator_capacitance(values)
    c_q = values["cq"]
    c_eff = 1.0 / (1.0 / c_ins + 1.0 / c_q)
    nq = values["nq"]
    c_tr = values["ctr"]
    phi_tr = values["phitr"]

    # Set the band-tail voltage, eq. 2c
    ntail = values["ntail"]
    phi_eff = (scaled.thermal_voltage ** ntail + values["phitail"] ** ntail) ** (1.0 / ntail)

    # Place the virtual source at the lower end
    vds = vdi - vsi
    vds_abs = smooth_abs(vds)
    v_top = 0.5 * (vsi + vdi) - 0.5 * vds_abs

    # Set V_T and n, eqs. 3 and 4
    rolloff_vt = 1.0 / (np.exp(transport / values["lsc1"]) - 1.0)
    rolloff_n = 1.0 / (np.exp(transport / values["lsc2"]) - 1.0)
    dibl = (values["eta0"] + values["deta"] * rolloff_vt) * vds_abs
    vt = scaled.vt0 - values["dvt0"] * rolloff_vt - dibl + values["kbody"] * (v_top - vbi)
    n = values["n0"] + values["dn0"] * rolloff_n + (values["nd"] + values["dnd"] * rolloff_n) * vds_abs
    n_phi = n * phi_eff

    # Solve the top of the barrier, eq. 5
    transmission = values["lambda"] / (values["lambda"] + transport)
    occupancy = (2.0 - transmission + transmission * np.exp(-vds_abs / phi_eff)) / 2.0
    overdrive_top = vgi - v_top - vt
    phi_top = solve_potential(overdrive_top, occupancy, n_phi, c_ins, c_q, nq, c_tr, phi_tr, c_eff)
    q_top = occupancy * c_ins * n_phi * np.exp(phi_top / n_phi)

    # Set mobility and saturation velocity, eqs. 8c and 8d
    # Eq. 8c normalises q_top by 0.0259 V at every temperature, as printed. The ud term is BSIM-CMG's
    # low-charge degradation, which lowers the mobility near threshold and fades as the charge grows.
    normalised = q_top / (0.0259 * c_eff)
    degradation = values["ua"] * normalised ** values["eu"] + values["ud"] / (0.5 * (1.0 + normalised)) ** values["ucs"]
    mu_eff = scaled.mu0 / (1.0 + degradation)
    v_sat = scaled.vsat0 * (1.0 + values["lambdasat"] / transport)
    v_dsat1 = v_sat * transport / mu_eff

    # Bound the minimum charge, eqs. 9a and 9b
    # Eq. 9b as printed exceeds q_topx in subthreshold; this form keeps 0 < q_min < q_topx.
    q_topx = 2.0 * q_top / (2.0 - transmission + transmission * np.exp(-vds_abs / phi_eff))
    relative = q_topx / (c_eff * v_dsat1)
    square_root = np.sqrt(1.0 + 2.0 * relative)
    q_min = q_topx * 2.0 * relative / (square_root + 1.0) ** 2

    # Set the saturation voltages, eqs. 9c and 9d
    def trap_charge(charge):
        return c_tr * phi_tr * (charge / (c_ins * n_phi)) ** (n_phi / phi_tr)

    v_dsat2 = (
        2.0 * q_topx / (square_root + 1.0) / c_ins
        + (q_topx**nq - q_min**nq) / (c_q * (c_ins * n_phi) ** (nq - 1.0))
        + n_phi * np.log((square_root + 1.0) ** 2 / (2.0 * relative))
        + (trap_charge(q_topx) - trap_charge(q_min)) / c_eff
    )
    v_dsat_d = v_dsat2 + limited_exp(-vds / phi_eff)
    v_dsat_s = v_dsat2 + limited_exp(vds / phi_eff)

    # Set the channel potentials, eq. 9e
    beta2 = scaled.beta2
    drop_d = (1.0 + (vds_abs / v_dsat_d) ** beta2) ** (1.0 / beta2)
    drop_s = (1.0 + (vds_abs / v_dsat_s) ** beta2) ** (1.0 / beta2)
    v_c_d = vsi + vds / drop_d
    v_c_s = vdi - vds / drop_s

    # Solve both ends, eq. 1
    overdrive_s = vgi - v_c_s - vt
    overdrive_d = vgi - v_c_d - vt
    phi_s = solve_potential(overdrive_s, 1.0, n_phi, c_ins, c_q, nq, c_tr, phi_tr, c_eff)
    phi_d = solve_potential(overdrive_d, 1.0, n_phi, c_ins, c_q, nq, c_tr, phi_tr, c_eff)
    q_s = c_ins * n_phi * np.exp(phi_s / n_phi)
    q_d = c_ins * n_phi * np.exp(phi_d / n_phi)
    q_quantum_d = c_ins**2 / c_q * n_phi * np.exp(nq * phi_d / n_phi)
    q_trap_s = c_tr * phi_tr * np.exp(phi_s / phi_tr)
    q_trap_d = c_tr * phi_tr * np.exp(phi_d / phi_tr)

    # Divide the charge differences by phi_s - phi_d
    # Each difference of eq. 8 is phi_s - phi_d times a positive factor, and phi_s - phi_d is V_dsi
    # times a positive factor, so the current is written as V_dsi times a ratio that is finite at V_dsi = 0.
    delta_phi = phi_s - phi_d
    z = delta_phi / n_phi
    ratio_mobile = q_d * exp_ratio(z) / n_phi
    ratio_quantum = q_quantum_d * nq * exp_ratio(nq * z) / n_phi
    ratio_trap = q_trap_d * exp_ratio(delta_phi / phi_tr) / phi_tr
    ratio_power = q_d ** (nq + 1.0) * (nq + 1.0) * exp_ratio((nq + 1.0) * z) / n_phi
    ratio_product = q_d * q_trap_d * exp_ratio(z + delta_phi / phi_tr) * (1.0 / n_phi + 1.0 / phi_tr)
    numerator_ratio = (
        ratio_mobile * ((q_s + q_d) / (2.0 * c_ins) + n_phi)
        + nq * ratio_power / ((nq + 1.0) * c_q * (c_ins * n_phi) ** (nq - 1.0))
        + n_phi * ratio_product / ((n_phi + phi_tr) * c_eff)
    )
    potential_ratio = 1.0 + ratio_mobile / c_ins + ratio_quantum / c_ins + ratio_trap / c_eff
    channel_ratio = 1.0 / drop_d + 1.0 / drop_s - 1.0

    # Set the DD velocity, eqs. 8a and 8b
    phi_sd = delta_phi * (ratio_mobile / c_ins + ratio_quantum / c_ins + ratio_trap / c_eff)
    beta1 = values["beta1"]
    saturation = (1.0 + (smooth_abs(phi_sd) / v_dsat1) ** beta1) ** (1.0 / beta1)

    # Lower the saturation velocity with charge, as BSIM-CMG's PTWG term does
    mean_channel = 0.5 * (q_s + q_d)
    charge_difference = (q_s - q_d) / c_eff
    saturation = saturation + 0.5 * scaled.ptwg * (mean_channel / c_eff) * charge_difference**2
    v_dd_ratio = mu_eff / (q_top * transport) * numerator_ratio * channel_ratio / potential_ratio / saturation

    # Combine with the BT velocity, eqs. 6a and 6b
    v_bt_ratio = scaled.vth / (2.0 * phi_eff)
    v_eff = vds * v_bt_ratio * v_dd_ratio / (v_bt_ratio + v_dd_ratio)
    intrinsic_current = width * q_top * v_eff / (1.0 + (v_eff / scaled.vth) ** 4) ** 0.25

    # Divide by the series resistance, as BSIM-CMG's rdsmod = 0 does
    # The channel conductance is W*mu_eff*(q_ia + (2 - eta)*C_eff*n*phi_eff)/(L*saturation), eta falling from 1
    # in weak inversion to 0 in strong, which is BSIM-CMG's beta*ids0_ov_dqi/(Dmob*Dvsat) in the VS charges.
    thermal_charge = c_eff * n_phi
    eta = thermal_charge / (thermal_charge + mean_channel)
    conductance = width * mu_eff * (mean_channel + (2.0 - eta) * thermal_charge) / (transport * saturation)
    resistance_factor = 1.0 + conductance * (values["rs"] + values["rd"]) / nfin
    current = intrinsic_current / resistance_factor

    # Blend DD and BT end charges, eq. 11a
    # The BT charge is the top-of-barrier charge at the source end; the drain end loses the share
    # thetabt*(1 - exp(-|V_dsi|/phi_eff)) of it, the carriers that the drain field speeds up.
    loss = values["thetabt"] * (1.0 - np.exp(-vds_abs / phi_eff))
    drain_weight = 0.5 * (1.0 + smooth_sign(vds))
    q_source = (1.0 - transmission) * q_s + transmission * q_top * (1.0 - loss * (1.0 - drain_weight))
    q_drain = (1.0 - transmission) * q_d + transmission * q_top * (1.0 - loss * drain_weight)
    q_mobile = 0.5 * (q_source + q_drain)

    # Leak from drain and source to body
    gidl = gate_induced_leakage(values, scaled, width, vdi - vgi, vdi - vbi)
    gisl = gate_induced_leakage(values, scaled, width, vsi - vgi, vsi - vbi)

    # Tunnel from gate to channel
    v_oxide = q_mobile / c_ins
    gate_current = (
        values["aigc"] * width * transport * v_oxide * (vgi - v_top)
        * np.exp(tunnelling_exponent(v_oxide, values["bigc"], values["cigc"])) * scaled.igc_factor
    )

    # Split the gate current between the ends, as BSIM-CMG's pigcd does
    partition = values["pigcd"] * vds_abs * channel_ratio
    decay = np.exp(-partition)
    spread = partition**2 + 2e-4
    gate_near = gate_current * (partition + decay - 1.0 + 1e-4) / spread
    gate_far = gate_current * (1.0 - (partition + 1.0) * decay + 1e-4) / spread
    source_weight = 0.5 * (1.0 + smooth_sign(vds))
    gate_si = source_weight * gate_near + (1.0 - source_weight) * gate_far
    gate_di = (1.0 - source_weight) * gate_near + source_weight * gate_far

    # Tunnel from gate to the source and drain overlaps
    edge_s = edge_tunnelling(values, scaled, width, vgi - vsi)
    edge_d = edge_tunnelling(values, scaled, width, vgi - vdi)

    result = {
        "current": current,
        "resistance_factor": resistance_factor,
        "gidl": gidl,
        "gisl": gisl,
        "gate_si": gate_si,
        "gate_di": gate_di,
        "edge_s": edge_s,
        "edge_d": edge_d,
        "v_oxide": v_oxide,
        "q_top": q_top,
        "q_topx": q_topx,
        "q_min": q_min,
        "v_dsat1": v_dsat1,
        "v_dsat2": v_dsat2,
        "v_dsat_d": v_dsat_d,
        "v_dsat_s": v_dsat_s,
        "charge_source": q_s,
        "charge_drain": q_d,
        "saturation": saturation,
        "mobility": mu_eff,
    }
    if not charges:
        return result

    # Measure the residuals of eqs. 1a and 5a in C/m^2
    charge = functools.partial(potential_charge, n_phi=n_phi, c_ins=c_ins, c_q=c_q, nq=nq, c_tr=c_tr, phi_tr=phi_tr, c_eff=c_eff)
    result["residual_top"] = c_ins * (overdrive_top - phi_top) - occupancy * charge(phi_top)
    result["residual_source"] = c_ins * (overdrive_s - phi_s) - charge(phi_s)
    result["residual_drain"] = c_ins * (overdrive_d - phi_d) - charge(phi_d)

    # Integrate the intrinsic charges, eqs. 10 and 11b
    k_bt = np.sqrt(1.0 + values["theta"] * vds_abs)
    gate_density, drain_density = intrinsic_charges(
        q_source + q_trap_s, q_drain + q_trap_d, c_eff, n_phi, values["thetasat"]
    )
    gate_intrinsic = width * charge_length * gate_density * k_bt
    drain_intrinsic = width * charge_length * drain_density * k_bt
    source_intrinsic = -gate_intrinsic - drain_intrinsic

    # Add overlap and junction charge
    overlap_s = nfin * values["cgso"] * (vgi - vsi)
    overlap_d = nfin * values["cgdo"] * (vgi - vdi)
    junction_d = nfin * values["cdsb"] * (vdi - vbi)
    junction_s = nfin * values["cdsb"] * (vsi - vbi)
    result["qg"] = gate_intrinsic + overlap_s + overlap_d
    result["qd"] = drain_intrinsic - overlap_d + junction_d
    result["qs"] = source_intrinsic - overlap_s + junction_s
    result["qb"] = -junction_d - junction_s
    return result


def intrinsic_charges(q_source, q_drain, c_eff, n_phi, thetasat):
    """Gate and drain charge densities of eqs. 10a to 10e from the end charges, trap charge included."""
    # Eq. 10 as printed halves dq and leaves the 1/2 out of Q_Di, which puts all charge on the drain at
    # V_dsi = 0. With dq the full difference and the 1/2 in place, both equal the Ward-Dutton integrals
    # of the DD channel of eq. 1 with n_q = 1.
    q_average = 0.5 * (q_source + q_drain)
    dq = q_source - q_drain

    # Shrink K_q with velocity saturation
    # As BSIM-CMG's DvsatCV does, this moves charge toward the drain as dq grows in strong inversion and
    # leaves V_dsi = 0 and weak inversion alone; thetasat = 0 keeps eq. 10c as printed. thetasat multiplies
    # the square so that a fit starting from 0 sees a slope.
    saturation = np.sqrt(1.0 + thetasat * (dq / c_eff) ** 2)
    k_q = 2.0 * (q_average + c_eff * n_phi) / saturation
    gate = q_average + dq**2 / (6.0 * k_q)
    drain = -0.5 * (q_average - dq / 6.0 * (1.0 - dq / k_q * (1.0 + dq / (5.0 * k_q))))
    return gate, drain


def potential_charge(phi, n_phi, c_ins, c_q, nq, c_tr, phi_tr, c_eff):
    """Right side of eq. 1a times C_ins, per unit occupancy."""
    mobile = c_ins * n_phi * np.exp(phi / n_phi)
    quantum = c_ins**2 / c_q * n_phi * np.exp(nq * phi / n_phi)
    trap = c_tr * phi_tr * np.exp(phi / phi_tr)
    return mobile + quantum + c_ins / c_eff * trap


def gate_induced_leakage(values, scaled, width, v_end_gate, v_end_body):
    """GIDL or GISL of one end in BSIM-CMG's form, the field written in volts."""
    band_bending = hyperbolic_max(v_end_gate - values["egidl"], 1e-3)
    cube = v_end_body**3
    body_factor = hyperbolic_max(cube / (values["cgidl"] + np.abs(cube) + 1e-5), 1e-6) - 1e-6
    return values["agidl"] * width * band_bending * np.exp(-scaled.bgidl / band_bending) * body_factor


def edge_tunnelling(values, scaled, width, v_gate_end):
    """Gate-to-source or gate-to-drain overlap tunnelling in BSIM-CMG's form, the exponent written in volts."""
    v_effective = np.sqrt((v_gate_end - values["vfbsd"]) ** 2 + 1e-4)
    exponent = tunnelling_exponent(v_effective, values["bigsd"], values["cigsd"])
    return values["aigsd"] * width * v_gate_end * v_effective * np.exp(exponent) * scaled.igc_factor


# Terminal device
def _currents_out(values, vd, vg, vs, vb, kelvin, nfin, length, charges=False):
    """Currents out of the drain and source terminals into the device, and the channel's parts."""
    parts = channel(values, vd, vg, vs, vb, kelvin, nfin, length, charges=charges)
    out_of_drain = parts["current"] + parts["gidl"] - parts["gate_di"] - parts["edge_d"]
    out_of_source = -parts["current"] + parts["gisl"] - parts["gate_si"] - parts["edge_s"]
    return out_of_drain, out_of_source, parts


def evaluate(params: dict, vd, vg, vs, vb=0.0, temperature=25.0, nfin=1, length=20e-9, device_type=1) -> dict:
    """Terminal currents, charges and leakage of one VS device, vectorised over bias points."""
    values = parameters.check(params, "evaluate")
    if device_type not in (1, -1):
        raise ValueError(f"device_type is {device_type!r}, not 1 or -1")
    vd, vg, vs, vb, celsius = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vd, vg, vs, vb, temperature)))
    kelvin = celsius + ZERO_CELSIUS

    # Mirror a p device
    vd, vg, vs, vb = (device_type * x for x in (vd, vg, vs, vb))

    # Evaluate the device
    out_of_drain, out_of_source, parts = _currents_out(values, vd, vg, vs, vb, kelvin, nfin, length, charges=True)
    gate = parts["gate_si"] + parts["gate_di"] + parts["edge_s"] + parts["edge_d"]

    # Restore the device polarity
    # As in BSIM-CMG, ids keeps the device's sign for either sign of V_ds. Unlike BSIM-CMG, which
    # exchanges them at V_ds < 0, igcs, igcd, igs and igd are the gate currents to the source and drain
    # terminals.
    return {
        "ids": device_type * np.abs(parts["current"]),
        "ich": device_type * parts["current"],
        "igidl": device_type * parts["gidl"],
        "igisl": device_type * parts["gisl"],
        "igcs": device_type * parts["gate_si"],
        "igcd": device_type * parts["gate_di"],
        "igs": device_type * parts["edge_s"],
        "igd": device_type * parts["edge_d"],
        "id": device_type * out_of_drain,
        "ig": device_type * gate,
        "is": device_type * out_of_source,
        "ib": -device_type * (parts["gidl"] + parts["gisl"]),
        "qg": device_type * parts["qg"],
        "qd": device_type * parts["qd"],
        "qs": device_type * parts["qs"],
        "qb": device_type * parts["qb"],
    }


def capacitances(params, vd, vg, vs, vb=0.0, temperature=25.0, nfin=1, length=20e-9, device_type=1) -> dict:
    """cgg, cgd, cdg and cdd at the terminals by central differences of the terminal charges."""
    def charges(vd_shift, vg_shift):
        result = evaluate(params, np.add(vd, vd_shift), np.add(vg, vg_shift), vs, vb, temperature, nfin, length, device_type)
        return result["qg"], result["qd"]

    # Step the gate and the drain
    qg_gate_up, qd_gate_up = charges(0.0, CHARGE_PROBE)
    qg_gate_down, qd_gate_down = charges(0.0, -CHARGE_PROBE)
    qg_drain_up, qd_drain_up = charges(CHARGE_PROBE, 0.0)
    qg_drain_down, qd_drain_down = charges(-CHARGE_PROBE, 0.0)
    span = 2.0 * CHARGE_PROBE
    return {
        "cgg": (qg_gate_up - qg_gate_down) / span,
        "cgd": -(qg_drain_up - qg_drain_down) / span,
        "cdg": -(qd_gate_up - qd_gate_down) / span,
        "cdd": (qd_drain_up - qd_drain_down) / span,
    }
