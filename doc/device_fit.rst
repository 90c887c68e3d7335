.. Generated file: written by python -m quvana.report.device_fit (make fit). Do not edit.

Device fit
==========

This page gives the errors of the fitted VS cards on bias points that the fit did not see, against the kit's BSIM-CMG cards. You regenerate it with ``make fit`` followed by ``python -m quvana.report.device_fit --process TT --card nmos_rvt --card pmos_rvt --models models/asap7``.

What was run
------------

Cards nmos_rvt, pmos_rvt of process TT, each swept with BSIM-CMG as the kit gives it and as an intrinsic copy with ``rdsw``, ``rdswmin`` and ``lrdsw`` at zero, at 25 C by ``quvana.fit.sweeps`` (abstol 1e-18, reltol 1e-08, vntol 1e-12, instance L=2e-08 nfin=1). The release sweeps -40 to 125 C and the processes FF and SS as well; those temperatures and processes were not run for this page.

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - fit of nmos_rvt
     - ``python -m quvana.fit --process TT --card nmos_rvt --card pmos_rvt --out models/asap7``
   * - fit of pmos_rvt
     - ``python -m quvana.fit --process TT --card nmos_rvt --card pmos_rvt --out models/asap7``
   * - this page
     - ``python -m quvana.report.device_fit --process TT --card nmos_rvt --card pmos_rvt --models models/asap7 --out doc/device_fit.rst``

The cards fit in parallel, one process a card. The fit prints its date, the cores it used and its timings as it runs and writes them to ``build/fit/TT/nmos_rvt.run.json`` and ``build/fit/TT/pmos_rvt.run.json``; this page and the cards leave them out, so that they change only when a result does.

Split
-----

The split is fixed in ``quvana/fit/split.py``. Every figure below is taken on the unseen set.

.. list-table::
   :header-rows: 1

   * - set
     - rule
   * - fit
     - even grid index along the swept axis, at -40, 0, 25, 100, 125 C, V_ds >= 0
   * - unseen, between
     - odd grid index of the fitted curves
   * - unseen, curves
     - Id-Vg at V_ds = VDD/2 and Id-Vd at V_gs = VDD/2, every point at every temperature
   * - unseen, temperature
     - every point at 75 C
   * - unseen, reversed
     - every reversed-V_ds point (V_ds = -0.05 and -0.35 V)
   * - both
     - points with the gate more than 0.8 V above the lower terminal, or |V_ds| above 0.8 V, enter the fit at a low weight and the device gate not at all
   * - both
     - relative current residuals and errors leave out currents below 1e-15 A

Threshold voltage
-----------------

You find V_T on the BSIM-CMG curves themselves: on each Id-Vg curve (V_ds = 0.05, 0.63, 0.7 and 0.77 V) V_T is the gate voltage at which the channel current reaches 100 nA times W/L (352.5 nA for one fin, W = 2·hfin + tfin = 70.5 nm, L = 20 nm), interpolated in log current. A straight line through those four values gives V_T at any V_ds. Strong inversion means V_gs - V_T above 0.1 V at the point's own V_ds; on a reversed point both are taken from the lower-potential terminal, which is the source the device sees. The fit sorts its own points by lines built the same way from its fit points alone, so that no unseen point moves a fitted parameter.

.. list-table::
   :header-rows: 1

   * - card
     - temperature (C)
     - V_T at V_ds = 0 (V)
     - DIBL (mV/V)
   * - nmos_rvt
     - 25
     - 0.3028
     - 27.3
   * - pmos_rvt
     - 25
     - 0.3016
     - 41.8

Channel current in strong inversion
-----------------------------------

The error is (VS - BSIM-CMG)/|BSIM-CMG| of the channel current alone (``ids``), GIDL and gate current left out. The reversed points take the gate up to 1.15 V above the lower terminal, and the fitted curves reach 1.15 V. The device gate, ``python -m quvana.fit.gate``, holds each card to a median of at most 5% on each unseen set of the kit card's sweep: between (odd grid indices of the fitted curves), curves (Id-Vg at V_ds = VDD/2 and Id-Vd at V_gs = VDD/2), reversed (every reversed point) and temperature (every point at 75 C), each counting the points with the gate at most 0.8 V above the lower terminal and |V_ds| at most 0.8 V, where the fit weighs them fully. The fit writes no card that misses it. Past that reach the kit card's series resistance, which BSIM-CMG applies as 1 + G_ch·R_ds, and the VS card's external rs and rd part ways, and the row past the reach gives the error there.

.. list-table::
   :header-rows: 1

   * - card
     - set
     - points
     - median
     - 95th percentile
     - gate
   * - nmos_rvt
     - every unseen point inside the reach
     - 336
     - 3.09%
     - 8.37%
     - -
   * - nmos_rvt
     - unseen past the full-weight reach
     - 275
     - 14.03%
     - 37.85%
     - not gated
   * - nmos_rvt
     - between
     - 278
     - 2.87%
     - 8.49%
     - pass
   * - nmos_rvt
     - curves
     - 41
     - 3.71%
     - 6.50%
     - pass
   * - nmos_rvt
     - temperature
     - 0
     - -
     - -
     - no points: the card was swept at 25 C only, so there is no 75 C point
   * - nmos_rvt
     - reversed
     - 17
     - 4.47%
     - 8.63%
     - pass
   * - pmos_rvt
     - every unseen point inside the reach
     - 342
     - 2.48%
     - 8.54%
     - -
   * - pmos_rvt
     - unseen past the full-weight reach
     - 275
     - 13.77%
     - 37.52%
     - not gated
   * - pmos_rvt
     - between
     - 282
     - 2.47%
     - 8.54%
     - pass
   * - pmos_rvt
     - curves
     - 42
     - 2.14%
     - 5.96%
     - pass
   * - pmos_rvt
     - temperature
     - 0
     - -
     - -
     - no points: the card was swept at 25 C only, so there is no 75 C point
   * - pmos_rvt
     - reversed
     - 18
     - 4.03%
     - 10.88%
     - pass

The intrinsic copy's sweep is met by the same card with rs = rd = 0. Its errors say how well the intrinsic parameters describe BSIM-CMG without its series resistance. They are reported, and the device gate does not apply to them.

.. list-table::
   :header-rows: 1

   * - card
     - set of the intrinsic sweep
     - points
     - median
     - 95th percentile
   * - nmos_rvt
     - between
     - 283
     - 3.30%
     - 7.84%
   * - nmos_rvt
     - curves
     - 42
     - 3.66%
     - 4.71%
   * - nmos_rvt
     - reversed
     - 18
     - 1.65%
     - 4.62%
   * - pmos_rvt
     - between
     - 285
     - 3.74%
     - 6.38%
   * - pmos_rvt
     - curves
     - 42
     - 3.14%
     - 4.81%
   * - pmos_rvt
     - reversed
     - 18
     - 3.29%
     - 5.83%

Series resistance
-----------------

The kit cards hold their series resistance inside BSIM-CMG (``rdsmod = 0``), which divides the current by 1 + G_ch·R_ds, so no single external resistor reproduces it. For each strong-inversion fit point at 25 C with V_ds from 0.05 V to VDD and V_gs up to VDD, ``quvana.fit.resistance`` finds the resistance a side that brings the intrinsic copy's current down to the kit card's. The range of those values bounds rs, and rd follows rs. I_on is the channel current at V_gs = V_ds = VDD, and the share lost is 1 - I_on/I_on without the resistance, on the VS card with rs = rd = 0 and on BSIM-CMG's intrinsic copy.

.. list-table::
   :header-rows: 1

   * - card
     - least (ohm at V_gs, V_ds)
     - greatest (ohm at V_gs, V_ds)
     - points
     - fitted rs (ohm)
     - I_on lost, VS
     - I_on lost, BSIM-CMG
   * - nmos_rvt
     - 1812 at (0.7 V, 0.05 V)
     - 3543 at (0.4 V, 0.12 V)
     - 176
     - 2108
     - 27.41%
     - 32.53%
   * - pmos_rvt
     - 2119 at (0.7 V, 0.05 V)
     - 3752 at (0.4 V, 0.14 V)
     - 182
     - 2374
     - 32.51%
     - 35.97%

I_eff bias points
-----------------

I_H is the channel current at V_gs = VDD, V_ds = VDD/2, I_L at V_gs = VDD/2, V_ds = VDD, and I_eff = (I_H + I_L)/2. Both points lie on the half-supply curves, which the fit never sees.

.. list-table::
   :header-rows: 1

   * - card
     - temperature (C)
     - unseen
     - I_H
     - I_L
     - I_eff
   * - nmos_rvt
     - 25
     - yes
     - +4.47%
     - +1.89%
     - +4.31%
   * - pmos_rvt
     - 25
     - yes
     - +2.14%
     - +9.29%
     - +2.67%

GIDL, gate current and off current
----------------------------------

Leakage errors are relative, on the unseen points with V_ds >= 0 whose BSIM-CMG value is at least 1e-15 A. A dash means that no such point exists.

.. list-table::
   :header-rows: 1

   * - card
     - current
     - points
     - median
     - 95th percentile
   * - nmos_rvt
     - igidl
     - 348
     - 0.32%
     - 93.14%
   * - nmos_rvt
     - igisl
     - 0
     - -
     - -
   * - nmos_rvt
     - igcs
     - 695
     - 5.78%
     - 12.98%
   * - nmos_rvt
     - igcd
     - 695
     - 4.09%
     - 13.38%
   * - nmos_rvt
     - igs
     - 942
     - 15.09%
     - 45.03%
   * - nmos_rvt
     - igd
     - 919
     - 10.45%
     - 242.23%
   * - pmos_rvt
     - igidl
     - 23
     - 0.00%
     - 0.00%
   * - pmos_rvt
     - igisl
     - 0
     - -
     - -
   * - pmos_rvt
     - igcs
     - 772
     - 3.29%
     - 25.01%
   * - pmos_rvt
     - igcd
     - 772
     - 4.74%
     - 35.59%
   * - pmos_rvt
     - igs
     - 947
     - 18.42%
     - 150.01%
   * - pmos_rvt
     - igd
     - 930
     - 28.48%
     - 203.51%

The off current is channel plus GIDL at V_ds = VDD. V_gs = 0 lies on an even index and is a fit point at the fit temperatures; its unseen neighbours at V_gs = -10 and +10 mV are listed with it.

.. list-table::
   :header-rows: 1

   * - card
     - temperature (C)
     - V_gs (mV)
     - unseen
     - BSIM-CMG (pA)
     - GIDL share
     - error
   * - nmos_rvt
     - 25
     - -10
     - yes
     - 13.18
     - 47%
     - +8.60%
   * - nmos_rvt
     - 25
     - +0
     - no
     - 16.29
     - 37%
     - +9.71%
   * - nmos_rvt
     - 25
     - +10
     - yes
     - 20.85
     - 29%
     - +10.57%
   * - pmos_rvt
     - 25
     - -10
     - yes
     - 12.21
     - 0%
     - +5.37%
   * - pmos_rvt
     - 25
     - +0
     - no
     - 17.91
     - 0%
     - +5.14%
   * - pmos_rvt
     - 25
     - +10
     - yes
     - 26.27
     - 0%
     - +4.89%

Gate current far from the supply
--------------------------------

Gate current of one fin at V_gs = -3 V in the device's own terms, drain, source and body at 0 and 25 C, the sum of the channel and edge tunnelling currents (``igcs``, ``igcd``, ``igs`` and ``igd``). The tunnelling exponents of the VS model continue linearly past a fixed bias, so that no current can overflow.

.. list-table::
   :header-rows: 1

   * - card
     - VS (uA)
     - BSIM-CMG (uA)
   * - nmos_rvt
     - -1.18
     - -24
   * - pmos_rvt
     - -87.2
     - -279

C-V
---

C-V errors are relative, on the unseen C-V points at each V_ds, as median / 95th percentile. C_gd and C_dg carry the gate-drain charge of every switching edge.

.. list-table::
   :header-rows: 1

   * - card
     - V_ds (V)
     - points
     - C_gg
     - C_gd
     - C_dg
     - C_dd
   * - nmos_rvt
     - 0
     - 25
     - 1.88% / 4.39%
     - 2.52% / 3.82%
     - 2.52% / 4.30%
     - 3.81% / 27.40%
   * - nmos_rvt
     - 0.35
     - 25
     - 1.88% / 15.52%
     - 2.52% / 20.46%
     - 2.52% / 13.29%
     - 2.32% / 2.36%
   * - nmos_rvt
     - 0.7
     - 25
     - 1.88% / 23.23%
     - 2.36% / 2.52%
     - 2.52% / 15.92%
     - 2.30% / 2.36%
   * - pmos_rvt
     - 0
     - 25
     - 0.76% / 4.28%
     - 1.22% / 3.97%
     - 1.30% / 3.95%
     - 3.10% / 22.88%
   * - pmos_rvt
     - 0.35
     - 25
     - 0.71% / 9.26%
     - 1.16% / 13.48%
     - 1.37% / 9.41%
     - 0.92% / 3.06%
   * - pmos_rvt
     - 0.7
     - 25
     - 0.63% / 15.79%
     - 1.07% / 9.01%
     - 2.08% / 8.79%
     - 0.92% / 4.01%

Safe operation
--------------

On every forward curve of the kit card's sweep, up to V_gs = VDD + 0.45 V and V_ds = VDD + 0.1 V, ``quvana.fit.safe`` compares the sign of g_m and of g_ds between neighbouring grid points with BSIM-CMG's, wherever BSIM-CMG's conductance exceeds 1% of the largest on that curve. BSIM-CMG itself has negative g_m in places, so the rule is a comparison. A card that breaks it fails its fit and the device gate.

.. list-table::
   :header-rows: 1

   * - card
     - intervals compared
     - sign differs
     - first difference
   * - nmos_rvt
     - 1431
     - 0
     - -
   * - pmos_rvt
     - 1439
     - 0
     - -

What-if response
----------------

A fitted parameter must mean what its name says, because you change it to ask what a cell does. Each row changes the VS card and BSIM-CMG's card alike and gives the relative change of I_on (V_gs = V_ds = VDD, 25 C). The VS thermal velocity also sets the low-field mobility through eq. 12c, so its counterpart is BSIM-CMG's ``u0`` and ``vsat`` together. These are figures, not a gate.

.. list-table::
   :header-rows: 1

   * - card
     - change
     - VS
     - VS I_on
     - BSIM-CMG
     - BSIM-CMG I_on
   * - nmos_rvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -4.36%
     - u0 x 0.9 and vsat x 0.9
     - -6.76%
   * - nmos_rvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -3.46%
     - vsat x 0.9
     - -3.67%
   * - nmos_rvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -9.72%
     - phig moved 30 mV
     - -8.89%
   * - nmos_rvt
     - series resistance removed
     - rs = rd = 0
     - +37.75%
     - rdsw = rdswmin = lrdsw = 0
     - +48.22%
   * - pmos_rvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -6.32%
     - u0 x 0.9 and vsat x 0.9
     - -6.51%
   * - pmos_rvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -0.98%
     - vsat x 0.9
     - -0.35%
   * - pmos_rvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -10.49%
     - phig moved 30 mV
     - -9.46%
   * - pmos_rvt
     - series resistance removed
     - rs = rd = 0
     - +48.18%
     - rdsw = rdswmin = lrdsw = 0
     - +56.19%

Low-field mobility at 25 C, from eq. 12c of the VS card and ``u0`` of the kit card:

.. list-table::
   :header-rows: 1

   * - card
     - VS mu_0 (cm^2/Vs)
     - BSIM-CMG u0 (cm^2/Vs)
   * - nmos_rvt
     - 255
     - 252
   * - pmos_rvt
     - 124
     - 209

Stages, budgets and benchmark
-----------------------------

Each stage is an lmfit ``Minimizer`` with the trust-region method ``least_squares`` and an evaluation budget by count (``max_nfev``); a stage that ends without converging within its budget fails the card. Stages before the joint refinement see every fourth fit point of each current group; C-V groups keep every fit point. Channel current residuals are relative above V_T and log ratios below it; leakage residuals are differences of asinh(I/1e-16 A), which equal log ratios above the current floor and keep a slope where the model's sign differs from BSIM-CMG's. Every fit starts from the table's defaults.

nmos_rvt:

.. list-table::
   :header-rows: 1

   * - stage
     - free parameters
     - points
     - budget
     - evaluations
     - cost
   * - cv_zero
     - cins, cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 111
     - 0.012 to 0.000122
   * - channel_low
     - vt0, n0, lambda, ua, eu
     - 40
     - 500
     - 149
     - 6 to 0.125
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, vt0, n0
     - 172
     - 500
     - 90
     - 0.106 to 0.0379
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 72
     - 0.00956 to 0.00456
   * - gidl
     - agidl, bgidl, egidl
     - 63
     - 400
     - 57
     - 3.81 to 7.06e-09
   * - gate
     - aigc, bigc, cigc, pigcd
     - 135
     - 200
     - 43
     - 0.0803 to 0.00248
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 318
     - 300
     - 45
     - 0.212 to 1.19e-13
   * - resistance
     - rs
     - 143
     - 200
     - 14
     - 0.0121 to 0.00679
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - -
     - 1200
     - not run: one temperature swept, parameters held at the table's defaults
     - -
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, aigc, bigc, cigc, pigcd, aigsd, bigsd, cigsd, vfbsd
     - 1629
     - 4000
     - 902
     - 0.188 to 0.0603

pmos_rvt:

.. list-table::
   :header-rows: 1

   * - stage
     - free parameters
     - points
     - budget
     - evaluations
     - cost
   * - cv_zero
     - cins, cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 78
     - 0.00585 to 0.000131
   * - channel_low
     - vt0, n0, lambda, ua, eu
     - 38
     - 500
     - 109
     - 7.84 to 0.0298
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, vt0, n0
     - 170
     - 500
     - 81
     - 0.0343 to 0.00173
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 72
     - 0.00236 to 0.00105
   * - gidl
     - agidl, bgidl, egidl
     - 7
     - 400
     - 120
     - 15.9 to 5.16e-11
   * - gate
     - aigc, bigc, cigc, pigcd
     - 151
     - 200
     - 53
     - 1.87 to 0.00103
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 286
     - 300
     - 55
     - 2.18 to 0.116
   * - resistance
     - rs
     - 144
     - 200
     - 14
     - 0.0108 to 0.00776
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - -
     - 1200
     - not run: one temperature swept, parameters held at the table's defaults
     - -
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, aigc, bigc, cigc, pigcd, aigsd, bigsd, cigsd, vfbsd
     - 1629
     - 4000
     - 1840
     - 0.0174 to 0.0128

The budgets are counts, at least twice what each stage took on these cards. The fit times one model evaluation (the median of five, after one untimed call) over each stage's points at the table's defaults, as ``python -m quvana.fit.benchmark`` does, and prints the worst case, the time a card would take if every stage spent its whole budget at the measured speed, and writes it to its run log. A refit of two cards is allotted 6 minutes of CI time, one process a card, so each card's worst case is set against 360 s; ``python -m quvana.fit.benchmark`` exits 1 past it. An evaluation costs mostly its fixed per-call time, so every fourth point saves less than its share.

.. list-table::
   :header-rows: 1

   * - card
     - fit points
     - budget of the stages run (evaluations)
     - evaluations used
     - allotment (s)
   * - nmos_rvt
     - 1525
     - 6700
     - 1483
     - 360
   * - pmos_rvt
     - 1517
     - 6700
     - 2422
     - 360

Parameters held or tied
-----------------------

- The length terms of eqs. 3 and 4 of the reference paper (dvt0, dn0, deta, dnd) stay at zero, their long-channel values, because every kit device has L = 20 nm: V_T0, n0, eta0 and nd carry the one length.
- The band-tail term of eq. 2c is inactive (phitail = 0) from -40 to 125 C.
- The temperature laws of eq. 12 (dvtt, vtht, ute, vsatt, beta2t) and the leakage temperature terms (tgidl, igt) stay at their table defaults when a single temperature is swept, as here.
- rd follows rs, because the kit cards' series resistance is symmetric (rdsmod = 0).
- Every stage before the resistance stage fits the intrinsic sweep with rs = rd = 0; the resistance stage fits rs alone on the kit card's sweep, and the joint refinement fits both sweeps with every intrinsic parameter shared.
- GISL shares agidl, bgidl and egidl with GIDL, and is fitted through GIDL only: BSIM-CMG's igisl is zero at every V_ds >= 0 point.

Every fitted parameter within 1% of its range from a bound, rs against its measured range. A parameter on its bound is stepped 1% of its range inward and one inside it is moved halfway to the bound; the change of the joint cost says whether the bound holds the data back.

.. list-table::
   :header-rows: 1

   * - card
     - parameter
     - value
     - bound
     - distance
     - joint cost
     - verdict
   * - nmos_rvt
     - beta2
     - 1.358
     - lower 1.2
     - 0.84%
     - 0.0602709 to 0.0603183
     - minimum inside
   * - nmos_rvt
     - ua
     - 0.006753
     - lower 0
     - 0.14%
     - 0.0602709 to 0.0641023
     - minimum inside
   * - nmos_rvt
     - theta
     - 0
     - lower 0
     - on
     - 0.0602709 to 0.0604241
     - holds it back
   * - nmos_rvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.0602709 to 0.0602815
     - holds it back
   * - nmos_rvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.0602709 to 0.0602879
     - holds it back
   * - nmos_rvt
     - cdsb
     - 5.51e-19
     - lower 0
     - 0.55%
     - 0.0602709 to 0.0603922
     - minimum inside
   * - nmos_rvt
     - agidl
     - 0.0003277
     - lower 0
     - 0.03%
     - 0.0602709 to 0.0626724
     - minimum inside
   * - nmos_rvt
     - bgidl
     - 0.03031
     - lower 0
     - 0.61%
     - 0.0602709 to 0.0605599
     - minimum inside
   * - nmos_rvt
     - aigc
     - 855.1
     - lower 0
     - 0.86%
     - 0.0602709 to 0.0631323
     - minimum inside
   * - nmos_rvt
     - pigcd
     - 0.01
     - lower 0.01
     - on
     - 0.0602709 to 0.060272
     - holds it back
   * - nmos_rvt
     - aigsd
     - 3.249e-06
     - lower 0
     - 0.32%
     - 0.0602709 to 0.0636505
     - minimum inside
   * - pmos_rvt
     - nd
     - 1.572e-06
     - lower 0
     - 0.00%
     - 0.0127926 to 0.0127926
     - pulls it toward the bound
   * - pmos_rvt
     - beta1
     - 10
     - upper 10
     - on
     - 0.0127926 to 0.0127943
     - holds it back
   * - pmos_rvt
     - theta
     - 0
     - lower 0
     - on
     - 0.0127926 to 0.0129447
     - holds it back
   * - pmos_rvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.0127926 to 0.0127967
     - holds it back
   * - pmos_rvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.0127926 to 0.0127977
     - holds it back
   * - pmos_rvt
     - cdsb
     - 2.251e-19
     - lower 0
     - 0.23%
     - 0.0127926 to 0.0128131
     - minimum inside
   * - pmos_rvt
     - agidl
     - 0.0006553
     - lower 0
     - 0.07%
     - 0.0127926 to 0.0151939
     - minimum inside
