// Quvana virtual-source FET

`include "disciplines.vams"

// Physical constants, the values of quvana/model/temperature.py
`define BOLTZMANN 1.380649e-23
`define ELEMENTARY_CHARGE 1.602176634e-19
`define REFERENCE_KELVIN 300.0
`define OXIDE_PERMITTIVITY (3.9 * 8.8541878128e-12)

// Numerical constants, the values of quvana/model/vs.py
`define SMOOTHING 5e-3
`define POTENTIAL_STEPS 5
`define DAMPING 4.0
`define EXP_LIMIT 80.0
`define SERIES_LIMIT 1e-4
`define TUNNELLING_KNEE 2.0

module quvana_vs(d, g, s, b);
inout d, g, s, b;
electrical d, g, s, b;

// Device polarity and instance
parameter integer type = 1 from [-1:1] exclude 0;
(* type="instance", desc="gate length", units="m" *)
parameter real L = 20e-9 from (0:inf);
(* type="instance", desc="number of fins", units="" *)
parameter real nfin = 1 from [1:inf);

// Table parameters, written from quvana/model/parameters.py by make osdi
`include "quvana_vs_parameters.vams"

// Operating-point values
(* desc="channel current", units="A" *) real ids;
(* desc="gate-induced drain leakage", units="A" *) real igidl;
(* desc="gate-induced source leakage", units="A" *) real igisl;
(* desc="gate-channel tunnelling current to the source", units="A" *) real igcs;
(* desc="gate-channel tunnelling current to the drain", units="A" *) real igcd;
(* desc="gate-source edge tunnelling current", units="A" *) real igs;
(* desc="gate-drain edge tunnelling current", units="A" *) real igd;
(* desc="gate charge", units="C" *) real qg;
(* desc="drain charge", units="C" *) real qd;
(* desc="source charge", units="C" *) real qs;
(* desc="body charge", units="C" *) real qb;

// Bias
real vdi, vgi, vsi, vbi, vds, vds_abs, v_top, kelvin, ratio, width, area, transport, charge_length;

// Temperature laws, eq. 12
real phi_t, vt0_t, vth_t, mu0_t, vsat0_t, beta2_t, linear, bgidl_t, igc_factor, ptwg_t;

// Charge and transport
real c_ins, c_eff, phi_eff, rolloff_vt, rolloff_n, dibl, vt, n, n_phi;
real transmission, occupancy, overdrive_top, phi_top, q_top, normalised, mu_eff, v_sat, v_dsat1;
real q_topx, relative, square_root, q_min, quantum_drop, trap_drop, v_dsat2, v_dsat_d, v_dsat_s, drop_d, drop_s, v_c_d, v_c_s;
real phi_s, phi_d, q_s, q_d, q_quantum_d, q_trap_s, q_trap_d;
real delta_phi, z, ratio_mobile, ratio_quantum, ratio_trap, ratio_power, ratio_product, power_term;
real numerator_ratio, potential_ratio, channel_ratio, phi_sd, saturation, charge_difference;
real v_dd_ratio, v_bt_ratio, v_eff, intrinsic_current, mean_channel, thermal_charge, eta, conductance;
real resistance_factor, current;

// Charges
real loss, drain_weight, q_source, q_drain, q_mobile, k_bt, q_average, dq, saturation_cv, k_q;
real gate_intrinsic, drain_intrinsic, source_intrinsic, overlap_s, overlap_d, junction_d, junction_s;
real charge_g, charge_d, charge_b;

// Leakage
real gidl, gisl;
real v_oxide, gate_current, partition, decay, spread, gate_near, gate_far, source_weight, gate_si, gate_di;
real edge_s, edge_d;

// Smooth helpers
analog function real softplus;
    input x;
    real x;
    begin
        softplus = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
    end
endfunction

analog function real limited_exp;
    input x;
    real x;
    begin
        if (x > `EXP_LIMIT)
            limited_exp = exp(`EXP_LIMIT) * (1.0 + x - `EXP_LIMIT);
        else
            limited_exp = exp(x);
    end
endfunction

analog function real exp_ratio;
    input z;
    real z;
    begin
        if (abs(z) < `SERIES_LIMIT)
            exp_ratio = 1.0 + z / 2.0 * (1.0 + z / 3.0 * (1.0 + z / 4.0));
        else
            exp_ratio = (exp(z) - 1.0) / z;
    end
endfunction

analog function real hyperbolic_max;
    input x, corner;
    real x, corner;
    begin
        hyperbolic_max = 0.5 * (x + sqrt(x * x + 4.0 * corner * corner));
    end
endfunction

// Tunnelling exponent, continued along its tangent past the knee so that the currents cannot overflow
analog function real tunnelling_exponent;
    input voltage, linear, quadratic;
    real voltage, linear, quadratic;
    begin
        if (voltage > `TUNNELLING_KNEE)
            tunnelling_exponent = linear * `TUNNELLING_KNEE + quadratic * `TUNNELLING_KNEE * `TUNNELLING_KNEE
                + (linear + 2.0 * quadratic * `TUNNELLING_KNEE) * (voltage - `TUNNELLING_KNEE);
        else
            tunnelling_exponent = linear * voltage + quadratic * voltage * voltage;
    end
endfunction

// Gate-to-source or gate-to-drain overlap tunnelling
analog function real edge_tunnelling;
    input gate_to_end, prefactor, linear, quadratic, flat_band, factor, channel_width;
    real gate_to_end, prefactor, linear, quadratic, flat_band, factor, channel_width;
    real v_effective;
    begin
        v_effective = sqrt(pow(gate_to_end - flat_band, 2) + 1e-4);
        edge_tunnelling = prefactor * channel_width * gate_to_end * v_effective
            * exp(tunnelling_exponent(v_effective, linear, quadratic)) * factor;
    end
endfunction

// Eq. 1a and 5a by damped Newton with a fixed count
analog function real solve_potential;
    input overdrive, occupancy, n_phi, c_ins, c_q, nq, c_tr, phi_tr, c_eff;
    real overdrive, occupancy, n_phi, c_ins, c_q, nq, c_tr, phi_tr, c_eff;
    real shifted, lambert, phi, quantum, trap, mobile_term, quantum_term, trap_term, residual, slope, step;
    integer count;
    begin
        // Start from the closed form without q_Q and q_tr
        shifted = softplus(overdrive / n_phi + ln(occupancy));
        lambert = shifted * (1.0 - ln(1.0 + shifted) / (2.0 + shifted));
        phi = overdrive - n_phi * lambert;

        // Refine with q_Q and q_tr
        // The exponentials that n_q = 1 repeats and that C_tr = 0 zeroes are skipped, which changes no number.
        quantum = c_ins / c_q;
        trap = c_tr * phi_tr / c_eff;
        for (count = 0; count < `POTENTIAL_STEPS; count = count + 1) begin
            mobile_term = exp(phi / n_phi);
            if (nq == 1.0)
                quantum_term = mobile_term;
            else
                quantum_term = exp(nq * phi / n_phi);
            if (c_tr != 0.0)
                trap_term = exp(phi / phi_tr);
            else
                trap_term = 0.0;
            residual = phi + occupancy * (n_phi * (mobile_term + quantum * quantum_term) + trap * trap_term) - overdrive;
            slope = 1.0 + occupancy * (mobile_term + quantum * nq * quantum_term + trap * trap_term / phi_tr);
            step = residual / slope;
            phi = phi - step / sqrt(1.0 + pow(step / (`DAMPING * n_phi), 2));
        end
        solve_potential = phi;
    end
endfunction

// GIDL or GISL of one end
analog function real gate_induced_leakage;
    input end_to_gate, end_to_body, prefactor, coefficient, offset, body_coefficient, channel_width;
    real end_to_gate, end_to_body, prefactor, coefficient, offset, body_coefficient, channel_width;
    real band_bending, cube, body_factor;
    begin
        band_bending = hyperbolic_max(end_to_gate - offset, 1e-3);
        cube = end_to_body * end_to_body * end_to_body;
        body_factor = hyperbolic_max(cube / (body_coefficient + abs(cube) + 1e-5), 1e-6) - 1e-6;
        gate_induced_leakage = prefactor * channel_width * band_bending * exp(-coefficient / band_bending) * body_factor;
    end
endfunction

analog begin
    // Mirror a p device
    vdi = type * V(d);
    vgi = type * V(g);
    vsi = type * V(s);
    vbi = type * V(b);

    // Scale with temperature, eq. 12
    kelvin = $temperature;
    ratio = kelvin / `REFERENCE_KELVIN;
    phi_t = `BOLTZMANN * kelvin / `ELEMENTARY_CHARGE;
    vt0_t = vt0 + dvtt * (1.0 - ratio);
    vth_t = vth * pow(ratio, vtht);
    mu0_t = vth_t * lambda / (2.0 * phi_t) * pow(ratio, ute);
    vsat0_t = vsat0 + vsatt * (1.0 - ratio);
    beta2_t = beta2 + beta2t * (ratio - 1.0);

    // Scale the leakage and saturation coefficients
    linear = 1.0 + tgidl * (kelvin - `REFERENCE_KELVIN) - 1e-6;
    bgidl_t = bgidl * 0.5 * (linear + sqrt(linear * linear + 4e-6));
    igc_factor = pow(ratio, igt);
    linear = 1.0 - ptwgt * (kelvin - `REFERENCE_KELVIN) - 1e-6;
    ptwg_t = ptwg * 0.5 * (linear + sqrt(linear * linear + 4e-6));

    // Set the card geometry
    width = nfin * (2.0 * hfin + tfin);
    transport = L + xl - 2.0 * lint;
    charge_length = L + xl - 2.0 * dlc;

    // Read the insulator
    c_ins = `OXIDE_PERMITTIVITY / eot;
    c_eff = 1.0 / (1.0 / c_ins + 1.0 / cq);

    // Set the band-tail voltage, eq. 2c
    phi_eff = pow(pow(phi_t, ntail) + pow(phitail, ntail), 1.0 / ntail);

    // Place the virtual source at the lower end
    vds = vdi - vsi;
    vds_abs = vds * tanh(vds / `SMOOTHING);
    v_top = 0.5 * (vsi + vdi) - 0.5 * vds_abs;

    // Set V_T and n, eqs. 3 and 4
    rolloff_vt = 1.0 / (exp(transport / lsc1) - 1.0);
    rolloff_n = 1.0 / (exp(transport / lsc2) - 1.0);
    dibl = (eta0 + deta * rolloff_vt) * vds_abs;
    vt = vt0_t - dvt0 * rolloff_vt - dibl + kbody * (v_top - vbi);
    n = n0 + dn0 * rolloff_n + (nd + dnd * rolloff_n) * vds_abs;
    n_phi = n * phi_eff;

    // Solve the top of the barrier, eq. 5
    transmission = lambda / (lambda + transport);
    occupancy = (2.0 - transmission + transmission * exp(-vds_abs / phi_eff)) / 2.0;
    overdrive_top = vgi - v_top - vt;
    phi_top = solve_potential(overdrive_top, occupancy, n_phi, c_ins, cq, nq, ctr, phitr, c_eff);
    q_top = occupancy * c_ins * n_phi * exp(phi_top / n_phi);

    // Set mobility and saturation velocity, eqs. 8c and 8d
    // Eq. 8c normalises q_top by 0.0259 V at every temperature, as printed. The ud term is BSIM-CMG's
    // low-charge degradation, which lowers the mobility near threshold and fades as the charge grows.
    normalised = q_top / (0.0259 * c_eff);
    mu_eff = mu0_t / (1.0 + (ua * pow(normalised, eu) + ud / pow(0.5 * (1.0 + normalised), ucs)));
    v_sat = vsat0_t * (1.0 + lambdasat / transport);
    v_dsat1 = v_sat * transport / mu_eff;

    // Bound the minimum charge, eqs. 9a and 9b
    // Eq. 9b as printed exceeds q_topx in subthreshold; this form keeps 0 < q_min < q_topx.
    q_topx = 2.0 * q_top / (2.0 - transmission + transmission * exp(-vds_abs / phi_eff));
    relative = q_topx / (c_eff * v_dsat1);
    square_root = sqrt(1.0 + 2.0 * relative);
    q_min = q_topx * 2.0 * relative / pow(square_root + 1.0, 2);

    // Set the saturation voltages, eqs. 9c and 9d
    // The powers of n_q = 1 and the trap terms of C_tr = 0 are written out, which changes no number.
    if (nq == 1.0)
        quantum_drop = (q_topx - q_min) / cq;
    else
        quantum_drop = (pow(q_topx, nq) - pow(q_min, nq)) / (cq * pow(c_ins * n_phi, nq - 1.0));
    if (ctr != 0.0)
        trap_drop = ctr * phitr * (pow(q_topx / (c_ins * n_phi), n_phi / phitr) - pow(q_min / (c_ins * n_phi), n_phi / phitr)) / c_eff;
    else
        trap_drop = 0.0;
    v_dsat2 = 2.0 * q_topx / (square_root + 1.0) / c_ins + quantum_drop
        + n_phi * ln(pow(square_root + 1.0, 2) / (2.0 * relative)) + trap_drop;
    v_dsat_d = v_dsat2 + limited_exp(-vds / phi_eff);
    v_dsat_s = v_dsat2 + limited_exp(vds / phi_eff);

    // Set the channel potentials, eq. 9e
    drop_d = pow(1.0 + pow(vds_abs / v_dsat_d, beta2_t), 1.0 / beta2_t);
    drop_s = pow(1.0 + pow(vds_abs / v_dsat_s, beta2_t), 1.0 / beta2_t);
    v_c_d = vsi + vds / drop_d;
    v_c_s = vdi - vds / drop_s;

    // Solve both ends, eq. 1
    phi_s = solve_potential(vgi - v_c_s - vt, 1.0, n_phi, c_ins, cq, nq, ctr, phitr, c_eff);
    phi_d = solve_potential(vgi - v_c_d - vt, 1.0, n_phi, c_ins, cq, nq, ctr, phitr, c_eff);
    q_s = c_ins * n_phi * exp(phi_s / n_phi);
    q_d = c_ins * n_phi * exp(phi_d / n_phi);
    if (nq == 1.0)
        q_quantum_d = c_ins * c_ins / cq * n_phi * exp(phi_d / n_phi);
    else
        q_quantum_d = c_ins * c_ins / cq * n_phi * exp(nq * phi_d / n_phi);
    if (ctr != 0.0) begin
        q_trap_s = ctr * phitr * exp(phi_s / phitr);
        q_trap_d = ctr * phitr * exp(phi_d / phitr);
    end else begin
        q_trap_s = 0.0;
        q_trap_d = 0.0;
    end

    // Divide the charge differences by phi_s - phi_d
    // Each difference of eq. 8 is phi_s - phi_d times a positive factor, and phi_s - phi_d is V_dsi
    // times a positive factor, so the current is V_dsi times a ratio that is finite at V_dsi = 0.
    delta_phi = phi_s - phi_d;
    z = delta_phi / n_phi;
    // Write out the powers of n_q = 1 and leave out the trap terms of C_tr = 0, as eq. 9c does above
    ratio_mobile = q_d * exp_ratio(z) / n_phi;
    if (nq == 1.0) begin
        ratio_quantum = q_quantum_d * exp_ratio(z) / n_phi;
        ratio_power = q_d * q_d * 2.0 * exp_ratio(2.0 * z) / n_phi;
        power_term = ratio_power / (2.0 * cq);
    end else begin
        ratio_quantum = q_quantum_d * nq * exp_ratio(nq * z) / n_phi;
        ratio_power = pow(q_d, nq + 1.0) * (nq + 1.0) * exp_ratio((nq + 1.0) * z) / n_phi;
        power_term = nq * ratio_power / ((nq + 1.0) * cq * pow(c_ins * n_phi, nq - 1.0));
    end
    if (ctr != 0.0) begin
        ratio_trap = q_trap_d * exp_ratio(delta_phi / phitr) / phitr;
        ratio_product = q_d * q_trap_d * exp_ratio(z + delta_phi / phitr) * (1.0 / n_phi + 1.0 / phitr);
    end else begin
        ratio_trap = 0.0;
        ratio_product = 0.0;
    end
    numerator_ratio = ratio_mobile * ((q_s + q_d) / (2.0 * c_ins) + n_phi) + power_term
        + n_phi * ratio_product / ((n_phi + phitr) * c_eff);
    potential_ratio = 1.0 + ratio_mobile / c_ins + ratio_quantum / c_ins + ratio_trap / c_eff;
    channel_ratio = 1.0 / drop_d + 1.0 / drop_s - 1.0;

    // Set the DD velocity, eqs. 8a and 8b
    phi_sd = delta_phi * (ratio_mobile / c_ins + ratio_quantum / c_ins + ratio_trap / c_eff);
    saturation = pow(1.0 + pow(phi_sd * tanh(phi_sd / `SMOOTHING) / v_dsat1, beta1), 1.0 / beta1);

    // Lower the saturation velocity with charge, as BSIM-CMG's PTWG term does
    mean_channel = 0.5 * (q_s + q_d);
    charge_difference = (q_s - q_d) / c_eff;
    saturation = saturation + 0.5 * ptwg_t * (mean_channel / c_eff) * charge_difference * charge_difference;
    v_dd_ratio = mu_eff / (q_top * transport) * numerator_ratio * channel_ratio / potential_ratio / saturation;

    // Combine with the BT velocity, eqs. 6a and 6b
    v_bt_ratio = vth_t / (2.0 * phi_eff);
    v_eff = vds * v_bt_ratio * v_dd_ratio / (v_bt_ratio + v_dd_ratio);
    // Square twice and take two square roots, which cost a fraction of pow with a fourth power and root
    // They differ from NumPy's fourth power and root by rounding alone. NumPy keeps its form, because a
    // change at rounding level moved the pmos_rvt joint refinement past its budget.
    intrinsic_current = width * q_top * v_eff / sqrt(sqrt(1.0 + pow(pow(v_eff / vth_t, 2), 2)));

    // Divide by the series resistance, as BSIM-CMG's rdsmod = 0 does
    // The channel conductance is W*mu_eff*(q_ia + (2 - eta)*C_eff*n*phi_eff)/(L*saturation), eta falling from 1
    // in weak inversion to 0 in strong, which is BSIM-CMG's beta*ids0_ov_dqi/(Dmob*Dvsat) in the VS charges.
    thermal_charge = c_eff * n_phi;
    eta = thermal_charge / (thermal_charge + mean_channel);
    conductance = width * mu_eff * (mean_channel + (2.0 - eta) * thermal_charge) / (transport * saturation);
    resistance_factor = 1.0 + conductance * (rs + rd) / nfin;
    current = intrinsic_current / resistance_factor;

    // Blend DD and BT end charges, eq. 11a
    // The BT charge is the top-of-barrier charge at the source end; the drain end loses the share
    // thetabt*(1 - exp(-|V_dsi|/phi_eff)) of it, the carriers that the drain field speeds up.
    loss = thetabt * (1.0 - exp(-vds_abs / phi_eff));
    drain_weight = 0.5 * (1.0 + tanh(vds / `SMOOTHING));
    q_source = (1.0 - transmission) * q_s + transmission * q_top * (1.0 - loss * (1.0 - drain_weight));
    q_drain = (1.0 - transmission) * q_d + transmission * q_top * (1.0 - loss * drain_weight);
    q_mobile = 0.5 * (q_source + q_drain);

    // Leak from drain and source to body
    gidl = gate_induced_leakage(vdi - vgi, vdi - vbi, agidl, bgidl_t, egidl, cgidl, width);
    gisl = gate_induced_leakage(vsi - vgi, vsi - vbi, agidl, bgidl_t, egidl, cgidl, width);

    // Tunnel from gate to channel
    v_oxide = q_mobile / c_ins;
    gate_current = aigc * width * transport * v_oxide * (vgi - v_top) * exp(tunnelling_exponent(v_oxide, bigc, cigc)) * igc_factor;

    // Split the gate current between the ends, as BSIM-CMG's pigcd does
    partition = pigcd * vds_abs * channel_ratio;
    decay = exp(-partition);
    spread = partition * partition + 2e-4;
    gate_near = gate_current * (partition + decay - 1.0 + 1e-4) / spread;
    gate_far = gate_current * (1.0 - (partition + 1.0) * decay + 1e-4) / spread;
    source_weight = 0.5 * (1.0 + tanh(vds / `SMOOTHING));
    gate_si = source_weight * gate_near + (1.0 - source_weight) * gate_far;
    gate_di = (1.0 - source_weight) * gate_near + source_weight * gate_far;

    // Tunnel from gate to the source and drain overlaps
    edge_s = edge_tunnelling(vgi - vsi, aigsd, bigsd, cigsd, vfbsd, igc_factor, width);
    edge_d = edge_tunnelling(vgi - vdi, aigsd, bigsd, cigsd, vfbsd, igc_factor, width);

    // Integrate the intrinsic charges, eqs. 10 and 11b
    // Eq. 10 as printed halves dq and leaves the 1/2 out of Q_Di; dq is the full difference here.
    // K_q shrinks with velocity saturation as in BSIM-CMG's DvsatCV; thetasat = 0 keeps eq. 10c.
    k_bt = sqrt(1.0 + theta * vds_abs);
    q_average = 0.5 * (q_source + q_trap_s + q_drain + q_trap_d);
    dq = q_source + q_trap_s - q_drain - q_trap_d;
    saturation_cv = sqrt(1.0 + thetasat * pow(dq / c_eff, 2));
    k_q = 2.0 * (q_average + c_eff * n_phi) / saturation_cv;
    area = width * charge_length;
    gate_intrinsic = area * (q_average + dq * dq / (6.0 * k_q)) * k_bt;
    drain_intrinsic = -area * 0.5 * (q_average - dq / 6.0 * (1.0 - dq / k_q * (1.0 + dq / (5.0 * k_q)))) * k_bt;
    source_intrinsic = -gate_intrinsic - drain_intrinsic;

    // Add overlap and junction charge
    overlap_s = nfin * cgso * (vgi - vsi);
    overlap_d = nfin * cgdo * (vgi - vdi);
    junction_d = nfin * cdsb * (vdi - vbi);
    junction_s = nfin * cdsb * (vsi - vbi);
    charge_g = gate_intrinsic + overlap_s + overlap_d;
    charge_d = drain_intrinsic - overlap_d + junction_d;
    charge_b = -junction_d - junction_s;

    // Stamp currents and charges with the device polarity
    I(d, s) <+ type * current;
    I(d, b) <+ type * gidl;
    I(s, b) <+ type * gisl;
    I(g, s) <+ type * (gate_si + edge_s);
    I(g, d) <+ type * (gate_di + edge_d);
    I(g, s) <+ ddt(type * charge_g);
    I(d, s) <+ ddt(type * charge_d);
    I(b, s) <+ ddt(type * charge_b);

    // Report operating-point values
    // As in BSIM-CMG, ids keeps the device's sign for either sign of V_ds. Unlike BSIM-CMG, which
    // exchanges them at V_ds < 0, igcs, igcd, igs and igd are the gate currents to the source and drain
    // terminals.
    ids = type * abs(current);
    igidl = type * gidl;
    igisl = type * gisl;
    igcs = type * gate_si;
    igcd = type * gate_di;
    igs = type * edge_s;
    igd = type * edge_d;
    qg = type * charge_g;
    qd = type * charge_d;
    qs = type * (source_intrinsic - overlap_s + junction_s);
    qb = type * charge_b;
end

endmodule
