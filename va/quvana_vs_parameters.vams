// Generated file: written by python -m quvana.model.declarations from quvana/model/parameters.py (make osdi). Do not edit.

// Charge, eqs. 1 and 2
(* desc="quantum and centroid capacitance C_Q of the inversion layer", units="F/m^2" *)
parameter real cq = 0.25 from [0.05:5.0];
(* desc="DOS nonlinearity n_q; 1 for the two-dimensional subbands of a silicon fin", units="" *)
parameter real nq = 1.0 from [0.5:4.0];
(* desc="trap capacitance C_tr; no trap charge in a silicon fin", units="F/m^2" *)
parameter real ctr = 0.0 from [0.0:0.5];
(* desc="trap voltage phi_tr", units="V" *)
parameter real phitr = 0.05 from [0.01:0.3];
(* desc="band-tail voltage phi_tail; inactive from -40 to 125 C", units="V" *)
parameter real phitail = 0.0 from [0.0:0.05];
(* desc="band-tail smoothing factor n_tail", units="" *)
parameter real ntail = 4.0 from [1.0:10.0];

// Threshold and ideality, eqs. 3 and 4
(* desc="long-channel threshold voltage V_T0 at 300 K", units="V" *)
parameter real vt0 = 0.25 from [-0.3:0.8];
(* desc="threshold roll-off factor dvt0", units="V" *)
parameter real dvt0 = 0.0 from [-0.5:0.5];
(* desc="threshold scaling length l_sc1", units="m" *)
parameter real lsc1 = 1e-08 from [1e-09:1e-07];
(* desc="long-channel DIBL factor eta_0", units="" *)
parameter real eta0 = 0.05 from [0.0:0.3];
(* desc="DIBL roll-off factor d_eta", units="" *)
parameter real deta = 0.0 from [0.0:1.0];
(* desc="long-channel ideality factor n_0", units="" *)
parameter real n0 = 1.1 from [1.0:2.0];
(* desc="swing degradation factor dn0", units="" *)
parameter real dn0 = 0.0 from [0.0:2.0];
(* desc="punch-through factor n_d", units="1/V" *)
parameter real nd = 0.0 from [0.0:0.5];
(* desc="punch-through degradation factor dnd", units="1/V" *)
parameter real dnd = 0.0 from [0.0:1.0];
(* desc="ideality scaling length l_sc2", units="m" *)
parameter real lsc2 = 1e-08 from [1e-09:1e-07];
(* desc="threshold shift per volt of V_sb; no body effect in ASAP7 fins", units="" *)
parameter real kbody = 0.0 from [0.0:1.0];

// Transport, eqs. 5 to 9
(* desc="mean free path lambda", units="m" *)
parameter real lambda = 1e-08 from [1e-09:5e-08];
(* desc="thermal velocity v_th at 300 K", units="m/s" *)
parameter real vth = 120000.0 from [53801.92718486402:170136.6324107013];
(* desc="long-channel saturation velocity v_sat0 at 300 K", units="m/s" *)
parameter real vsat0 = 80000.0 from [20000.0:300000.0];
(* desc="saturation velocity scaling lambda_sat", units="m" *)
parameter real lambdasat = 0.0 from [0.0:5e-08];
(* desc="velocity saturation exponent beta_1", units="" *)
parameter real beta1 = 4.0 from [1.0:10.0];
(* desc="saturation knee exponent beta_2 at 300 K", units="" *)
parameter real beta2 = 4.0 from [1.2:20.0];
(* desc="mobility degradation factor UA", units="" *)
parameter real ua = 0.2 from [0.0:5.0];
(* desc="mobility degradation exponent EU", units="" *)
parameter real eu = 1.0 from [0.1:3.0];
(* desc="low-charge mobility degradation factor UD", units="" *)
parameter real ud = 0.1 from [0.0:5.0];
(* desc="low-charge mobility degradation exponent UCS", units="" *)
parameter real ucs = 1.0 from [0.05:3.0];
(* desc="saturation velocity loss with the channel charge and the square of its difference, PTWG", units="1/V^3" *)
parameter real ptwg = 5.0 from [0.0:100.0];

// Charge partition, eq. 11b
(* desc="nonequilibrium charge factor theta", units="1/V" *)
parameter real theta = 0.0 from [0.0:10.0];
(* desc="velocity saturation factor of the charge partition", units="1/V^2" *)
parameter real thetasat = 0.0 from [0.0:100.0];
(* desc="share of the BT charge that the drain end loses at high V_ds", units="" *)
parameter real thetabt = 0.0 from [0.0:1.0];

// Temperature, eq. 12
(* desc="threshold temperature coefficient dvtt", units="V" *)
parameter real dvtt = 0.0 from [-0.5:0.5];
(* desc="thermal velocity temperature exponent vtht", units="" *)
parameter real vtht = 0.5 from [-1.0:2.0];
(* desc="mobility temperature exponent ute", units="" *)
parameter real ute = -1.0 from [-4.0:5.0];
(* desc="saturation velocity temperature coefficient vsatt", units="m/s" *)
parameter real vsatt = 0.0 from [-60000.0:60000.0];
(* desc="beta_2 temperature coefficient beta2t", units="" *)
parameter real beta2t = 0.0 from [-0.6:0.6];
(* desc="temperature coefficient of ptwg", units="1/K" *)
parameter real ptwgt = 0.0 from [-0.01:0.01];

// Card geometry
(* desc="fin height of the kit card", units="m" *)
parameter real hfin = 3.2e-08 from [1e-09:1e-07];
(* desc="fin thickness of the kit card", units="m" *)
parameter real tfin = 6.5e-09 from [1e-09:3e-08];
(* desc="equivalent oxide thickness of the kit card", units="m" *)
parameter real eot = 1e-09 from [5e-10:2e-09];
(* desc="gate length offset of the kit card", units="m" *)
parameter real xl = 1e-09 from [-1e-08:1e-08];
(* desc="I-V length reduction a side of the kit card", units="m" *)
parameter real lint = -2e-09 from [-1e-08:1e-08];
(* desc="C-V length reduction a side of the kit card", units="m" *)
parameter real dlc = 0.0 from [-1e-08:1e-08];

// Series resistance
(* desc="source series resistance of one fin", units="ohm" *)
parameter real rs = 1000.0 from [0.0:20000.0];
(* desc="drain series resistance of one fin", units="ohm" *)
parameter real rd = 1000.0 from [0.0:20000.0];

// Overlap and junction charge
(* desc="gate-source overlap and fringe capacitance of one fin", units="F" *)
parameter real cgso = 1e-17 from [0.0:1e-16];
(* desc="gate-drain overlap and fringe capacitance of one fin", units="F" *)
parameter real cgdo = 1e-17 from [0.0:1e-16];
(* desc="drain-body and source-body capacitance of one fin", units="F" *)
parameter real cdsb = 0.0 from [0.0:1e-16];

// Gate-induced drain and source leakage
(* desc="GIDL and GISL prefactor per width and volt", units="A/(m*V)" *)
parameter real agidl = 0.0003 from [1e-09:1.0];
(* desc="GIDL and GISL exponential coefficient at 300 K", units="V" *)
parameter real bgidl = 0.03 from [0.0:5.0];
(* desc="GIDL and GISL band bending offset", units="V" *)
parameter real egidl = 0.1 from [-1.0:2.0];
(* desc="GIDL and GISL body-bias parameter", units="V^3" *)
parameter real cgidl = 0.5 from [0.001:10.0];
(* desc="temperature coefficient of bgidl", units="1/K" *)
parameter real tgidl = 0.0 from [-0.02:0.02];

// Gate tunnelling
(* desc="gate-channel tunnelling prefactor", units="A/(m^2*V^2)" *)
parameter real aigc = 700.0 from [0.001:1000000.0];
(* desc="linear gate-channel tunnelling exponent", units="1/V" *)
parameter real bigc = 2.0 from [-20.0:20.0];
(* desc="quadratic gate-channel tunnelling exponent", units="1/V^2" *)
parameter real cigc = 0.0 from [-10.0:10.0];
(* desc="gate current partition between the channel ends", units="1/V" *)
parameter real pigcd = 1.0 from [0.01:10.0];
(* desc="gate tunnelling temperature exponent", units="" *)
parameter real igt = 0.0 from [-5.0:10.0];

// Gate edge tunnelling to source and drain
(* desc="gate-source and gate-drain edge tunnelling prefactor", units="A/(m*V^2)" *)
parameter real aigsd = 3e-06 from [1e-12:0.01];
(* desc="linear edge tunnelling exponent", units="1/V" *)
parameter real bigsd = -1.0 from [-20.0:20.0];
(* desc="quadratic edge tunnelling exponent", units="1/V^2" *)
parameter real cigsd = 2.0 from [-10.0:10.0];
(* desc="flat-band voltage of the source and drain overlap", units="V" *)
parameter real vfbsd = 0.25 from [-0.5:1.0];
