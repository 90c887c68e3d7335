.. Generated file: written by python -m quvana.report.device_fit (make fit). Do not edit.

Device fit
==========

This page gives the errors of the fitted VS cards on bias points that the fit did not see, against the kit's BSIM-CMG cards. You regenerate it with ``make fit`` followed by ``python -m quvana.report.device_fit --process TT --card nmos_rvt --card pmos_rvt --models models/asap7``.

What was run
------------

Cards nmos_rvt, pmos_rvt of process TT, swept with BSIM-CMG at 25 C by ``quvana.fit.sweeps`` (abstol 1e-18, reltol 1e-08, vntol 1e-12, instance L=2e-08 nfin=1). The release sweeps -40 to 125 C and the processes FF and SS as well; those temperatures and processes were not run for this page.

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
   * - unseen
     - odd grid index at every temperature
   * - unseen
     - every point at 75 C
   * - unseen
     - every reversed-V_ds point (V_ds = -0.05 and -0.35 V)
   * - both
     - relative current residuals and errors leave out currents below 1e-15 A

Threshold voltage
-----------------

You find V_T on the BSIM-CMG curves themselves: on each Id-Vg curve (V_ds = 0.05, 0.63, 0.7 and 0.77 V) V_T is the gate voltage at which the channel current reaches 100 nA times W/L (352.5 nA for one fin, W = 2·hfin + tfin = 70.5 nm, L = 20 nm), interpolated in log current. A straight line through those four values gives V_T at any V_ds. Strong inversion means V_gs - V_T above 0.1 V at the point's own V_ds; on a reversed point both are taken from the lower-potential terminal, which is the source the device sees.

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

The error is (VS - BSIM-CMG)/|BSIM-CMG| of the channel current alone (``ids``), GIDL and gate current left out. The reversed points take the gate up to 1.15 V above the lower terminal, past the 0.8 V of any fit point. The device gate, ``python -m quvana.fit.gate``, holds each card to a median of at most 5% on each unseen set: between (odd grid indices of the forward sweeps) and reversed (every reversed point), both at the fit temperatures, and temperature (every point at 75 C). The fit writes no card that misses it.

.. list-table::
   :header-rows: 1

   * - card
     - set
     - points
     - median
     - 95th percentile
     - gate
   * - nmos_rvt
     - every unseen point
     - 303
     - 0.83%
     - 2.05%
     - -
   * - nmos_rvt
     - between
     - 278
     - 0.81%
     - 1.94%
     - pass
   * - nmos_rvt
     - reversed
     - 25
     - 0.90%
     - 5.79%
     - pass
   * - nmos_rvt
     - temperature
     - 0
     - -
     - -
     - no points: the card was swept at 25 C only, so there is no 75 C point
   * - pmos_rvt
     - every unseen point
     - 308
     - 1.76%
     - 3.68%
     - -
   * - pmos_rvt
     - between
     - 282
     - 1.74%
     - 3.46%
     - pass
   * - pmos_rvt
     - reversed
     - 26
     - 2.41%
     - 15.09%
     - pass
   * - pmos_rvt
     - temperature
     - 0
     - -
     - -
     - no points: the card was swept at 25 C only, so there is no 75 C point

I_eff bias points
-----------------

I_H is the channel current at V_gs = VDD, V_ds = VDD/2, I_L at V_gs = VDD/2, V_ds = VDD, and I_eff = (I_H + I_L)/2. The unseen column says whether both lie on odd grid indices.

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
     - -0.90%
     - -0.77%
     - -0.89%
   * - pmos_rvt
     - 25
     - yes
     - +3.22%
     - +1.82%
     - +3.11%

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
     - 244
     - 0.42%
     - 5.06%
   * - nmos_rvt
     - igisl
     - 0
     - -
     - -
   * - nmos_rvt
     - igcs
     - 298
     - 2.63%
     - 8.10%
   * - nmos_rvt
     - igcd
     - 298
     - 3.20%
     - 6.72%
   * - nmos_rvt
     - igs
     - 488
     - 0.93%
     - 1.30%
   * - nmos_rvt
     - igd
     - 476
     - 0.65%
     - 6.34%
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
     - 364
     - 2.74%
     - 6.52%
   * - pmos_rvt
     - igcd
     - 364
     - 2.22%
     - 6.60%
   * - pmos_rvt
     - igs
     - 492
     - 29.29%
     - 49.42%
   * - pmos_rvt
     - igd
     - 479
     - 21.06%
     - 100.43%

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
     - +0.16%
   * - nmos_rvt
     - 25
     - +0
     - no
     - 16.29
     - 37%
     - +0.11%
   * - nmos_rvt
     - 25
     - +10
     - yes
     - 20.85
     - 29%
     - +0.07%
   * - pmos_rvt
     - 25
     - -10
     - yes
     - 12.21
     - 0%
     - -1.96%
   * - pmos_rvt
     - 25
     - +0
     - no
     - 17.91
     - 0%
     - -2.19%
   * - pmos_rvt
     - 25
     - +10
     - yes
     - 26.27
     - 0%
     - -2.42%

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
     - 1.01% / 5.95%
     - 0.99% / 5.98%
     - 0.99% / 5.98%
     - 1.86% / 6.90%
   * - nmos_rvt
     - 0.35
     - 25
     - 1.58% / 7.74%
     - 0.60% / 5.24%
     - 2.06% / 13.04%
     - 1.81% / 6.02%
   * - nmos_rvt
     - 0.7
     - 25
     - 1.96% / 9.65%
     - 0.81% / 6.93%
     - 2.23% / 16.91%
     - 1.81% / 5.19%
   * - pmos_rvt
     - 0
     - 25
     - 1.64% / 7.17%
     - 1.78% / 6.92%
     - 1.81% / 6.92%
     - 2.19% / 11.31%
   * - pmos_rvt
     - 0.35
     - 25
     - 1.46% / 5.99%
     - 1.17% / 2.09%
     - 1.17% / 6.86%
     - 0.43% / 3.00%
   * - pmos_rvt
     - 0.7
     - 25
     - 1.97% / 6.41%
     - 1.17% / 2.16%
     - 1.45% / 7.05%
     - 0.43% / 1.64%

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
     - 126
     - 0.013 to 0.000707
   * - channel_low
     - vt0, n0, lambda, ua, eu
     - 34
     - 500
     - 182
     - 5.9 to 0.0697
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, rs, vt0, n0
     - 118
     - 500
     - 160
     - 0.0705 to 0.000366
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 88
     - 0.00515 to 0.00289
   * - gidl
     - agidl, bgidl, egidl
     - 63
     - 400
     - 123
     - 4.59 to 0.151
   * - gate
     - aigc, bigc, cigc, pigcd
     - 77
     - 200
     - 30
     - 0.00892 to 0.00145
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 216
     - 300
     - 65
     - 0.777 to 0.548
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - -
     - 1200
     - not run: one temperature swept, parameters held at the table's defaults
     - -
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, aigc, bigc, cigc, pigcd, aigsd, bigsd, cigsd, vfbsd
     - 589
     - 3200
     - 1578
     - 0.012 to 0.00133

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
     - 104
     - 0.00716 to 0.00077
   * - channel_low
     - vt0, n0, lambda, ua, eu
     - 33
     - 500
     - 145
     - 8.6 to 0.0283
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, rs, vt0, n0
     - 118
     - 500
     - 142
     - 0.0316 to 0.00166
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 8
     - 0.003 to 0.003
   * - gidl
     - agidl, bgidl, egidl
     - 7
     - 400
     - 120
     - 15.9 to 5.15e-11
   * - gate
     - aigc, bigc, cigc, pigcd
     - 93
     - 200
     - 40
     - 2.48 to 0.00146
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 187
     - 300
     - 70
     - 3.05 to 0.164
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - -
     - 1200
     - not run: one temperature swept, parameters held at the table's defaults
     - -
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, aigc, bigc, cigc, pigcd, aigsd, bigsd, cigsd, vfbsd
     - 589
     - 3200
     - 1227
     - 0.00658 to 0.00332

The budgets are counts, at least twice what each stage took on these cards. The fit times one model evaluation (the median of five, after one untimed call) over each stage's points at the table's defaults, as ``python -m quvana.fit.benchmark`` does, and prints the worst case, the time a card would take if every stage spent its whole budget at the measured speed, and writes it to its run log. A refit of two cards is allotted 6 minutes of CI time, one process a card, so each card's worst case is set against 360 s; ``python -m quvana.fit.benchmark`` exits 1 past it. An evaluation costs mostly its fixed per-call time, so every fourth point saves less than its share.

.. list-table::
   :header-rows: 1

   * - card
     - fit points
     - budget of the stages run (evaluations)
     - evaluations used
     - allotment (s)
   * - nmos_rvt
     - 569
     - 5700
     - 2352
     - 360
   * - pmos_rvt
     - 569
     - 5700
     - 1856
     - 360

Parameters held or tied
-----------------------

- The length terms of eqs. 3 and 4 of the reference paper (dvt0, dn0, deta, dnd) stay at zero, their long-channel values, because every kit device has L = 20 nm: V_T0, n0, eta0 and nd carry the one length.
- The band-tail term of eq. 2c is inactive (phitail = 0) from -40 to 125 C.
- The temperature laws of eq. 12 (dvtt, vtht, ute, vsatt, beta2t) and the leakage temperature terms (tgidl, igt) stay at their table defaults when a single temperature is swept, as here.
- rd follows rs, because the kit cards' series resistance is symmetric (rdsmod = 0).
- GISL shares agidl, bgidl and egidl with GIDL, and is fitted through GIDL only: BSIM-CMG's igisl is zero at every V_ds >= 0 point.

Fitted parameters that ended on a bound of the table:

.. list-table::
   :header-rows: 1

   * - card
     - at a bound
   * - nmos_rvt
     - theta
   * - pmos_rvt
     - vsat0, theta, thetabt
