.. Generated file: written by python -m quvana.report.device_fit (make fit). Do not edit.

Device fit
==========

This page gives the errors of the fitted VS cards on bias points that the fit did not see, against the kit's BSIM-CMG cards. You regenerate it, with its figures in ``device_fit/``, by the command of this page under What was run, after the fit and the ring oscillator runs.

What was run
------------

This page covers every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C. Each card was swept with BSIM-CMG as the kit gives it and as an intrinsic copy with ``rdsw``, ``rdswmin`` and ``lrdsw`` at zero, at the temperatures its fit records, by ``quvana.fit.sweeps`` (abstol 1e-18, reltol 1e-08, vntol 1e-12, instance L=2e-08 nfin=1), with the supply of its process's corner.

.. list-table:: Runs, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - run
     - command
   * - fit of TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt and TT/pmos_slvt
     - ``python -m quvana.fit --process TT --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7``
   * - fit of FF/pmos_slvt
     - ``python -m quvana.fit --process FF --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7``
   * - fit of SS/nmos_rvt, SS/pmos_rvt, SS/nmos_lvt, SS/pmos_lvt, SS/nmos_slvt and SS/pmos_slvt
     - ``python -m quvana.fit --process SS --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7``
   * - this page
     - ``python -m quvana.report.device_fit --models models/asap7 --out doc/device_fit.rst``

Each fit prints its date, the cores it used and its timings as it runs and writes them to ``build/fit/PROCESS/CARD.run.json``. This page takes the time of one model evaluation from there and leaves the date and cores out.

Cards not fitted
----------------

These cards have no fitted file under ``models/asap7``, so no library uses them. Each stands in ``signoff/pending`` by name, with the rows given here.

.. list-table:: Kit cards with no fitted file under models/asap7
   :header-rows: 1

   * - card
     - pending row
     - reason
   * - TT/nmos_lvt
     - ``quvana:card:TT/nmos_lvt``
     - not met: safe operation, 1 of 8828 compared intervals differs in sign from BSIM-CMG (g_m from V_gs = 1.14 to 1.15 V at -40 C and V_ds = 0.77 V); BSIM-CMG's current falls with V_gs from 1.09 V at -40 and 0 C, where the fitted VS current keeps rising; unseen medians 2.98% to 4.54%
   * - TT/nmos_slvt
     - ``quvana:card:TT/nmos_slvt``
     - not met: reversed unseen median 5.49% of the device gate's 5%, and 18 of 8999 compared intervals differ in sign from BSIM-CMG; BSIM-CMG's current falls with V_gs from 1.09 V at -40 and 0 C, where the fitted VS current keeps rising
   * - FF/nmos_rvt
     - ``quvana:card:FF/nmos_rvt``
     - not met: half-supply curves unseen median 5.68% of the device gate's 5%, and 44 of 9861 compared intervals differ in sign from BSIM-CMG; BSIM-CMG's current falls with V_gs from 1.09 V at -40 and 0 C, where the fitted VS current keeps rising
   * - FF/pmos_rvt
     - ``quvana:card:FF/pmos_rvt``
     - not met: half-supply curves unseen median 8.30% and reversed 5.20% of the device gate's 5%; at 25 C the fit runs 10 to 17% high near threshold, at V_gs = 0.3 and 0.4 V on every drain bias
   * - FF/nmos_lvt
     - ``quvana:card:FF/nmos_lvt``
     - not met: unseen medians 5.89% (between), 8.01% (curves), 7.19% (temperature) and 7.41% (reversed) of the device gate's 5%, and 95 of 10055 compared intervals differ in sign from BSIM-CMG; BSIM-CMG's current falls with V_gs from 1.09 V at -40 and 0 C, where the fitted VS current keeps rising
   * - FF/pmos_lvt
     - ``quvana:card:FF/pmos_lvt``
     - not met: unseen medians 6.94% (curves) and 5.45% (temperature) of the device gate's 5%
   * - FF/nmos_slvt
     - ``quvana:card:FF/nmos_slvt``
     - not met: unseen medians 6.70% (between), 7.56% (curves), 7.76% (temperature) and 5.68% (reversed) of the device gate's 5%, and 166 of 10226 compared intervals differ in sign from BSIM-CMG; BSIM-CMG's current falls with V_gs from 1.09 V at -40 and 0 C, where the fitted VS current keeps rising

Split
-----

The split is fixed in ``quvana/fit/split.py``. Every figure below is taken on the unseen set.

.. list-table:: Split of every card, fitted at -40, 0, 25, 100 and 125 C and unseen at 75 C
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
     - points with the gate more than 0.8 V above the lower terminal, or \|V_ds\| above 0.8 V, enter the fit at a low weight and the device gate not at all
   * - both
     - current residuals and errors leave out channel currents below 1e-14 A and leakage currents below 1e-15 A

Threshold voltage
-----------------

You find V_T on the BSIM-CMG curves themselves: on each Id-Vg curve (V_ds = 0.05, 0.63, 0.7 and 0.77 V) V_T is the gate voltage at which the channel current reaches 100 nA times W/L (352.5 nA for one fin, W = 2·hfin + tfin = 70.5 nm, L = 20 nm), interpolated in log current. A straight line through those four values gives V_T at any V_ds. Strong inversion means V_gs - V_T above 0.1 V at the point's own V_ds; on a reversed point both are taken from the lower-potential terminal, which is the source the device sees. The fit sorts its own points by lines built the same way from its fit points alone, so that no unseen point moves a fitted parameter.

.. list-table:: Threshold lines, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - temperature (C)
     - V_T at V_ds = 0 (V)
     - DIBL (mV/V)
   * - TT/nmos_rvt
     - -40
     - 0.3260
     - 21.4
   * - TT/nmos_rvt
     - 0
     - 0.3120
     - 24.8
   * - TT/nmos_rvt
     - 25
     - 0.3028
     - 27.3
   * - TT/nmos_rvt
     - 75
     - 0.2836
     - 32.9
   * - TT/nmos_rvt
     - 100
     - 0.2737
     - 35.9
   * - TT/nmos_rvt
     - 125
     - 0.2637
     - 39.1
   * - TT/pmos_rvt
     - -40
     - 0.3358
     - 34.7
   * - TT/pmos_rvt
     - 0
     - 0.3151
     - 38.9
   * - TT/pmos_rvt
     - 25
     - 0.3016
     - 41.8
   * - TT/pmos_rvt
     - 75
     - 0.2741
     - 48.8
   * - TT/pmos_rvt
     - 100
     - 0.2600
     - 52.7
   * - TT/pmos_rvt
     - 125
     - 0.2456
     - 56.9
   * - TT/pmos_lvt
     - -40
     - 0.2760
     - 35.1
   * - TT/pmos_lvt
     - 0
     - 0.2548
     - 39.1
   * - TT/pmos_lvt
     - 25
     - 0.2411
     - 42.0
   * - TT/pmos_lvt
     - 75
     - 0.2129
     - 48.8
   * - TT/pmos_lvt
     - 100
     - 0.1985
     - 52.6
   * - TT/pmos_lvt
     - 125
     - 0.1838
     - 56.6
   * - TT/pmos_slvt
     - -40
     - 0.2148
     - 35.2
   * - TT/pmos_slvt
     - 0
     - 0.1933
     - 39.2
   * - TT/pmos_slvt
     - 25
     - 0.1795
     - 42.2
   * - TT/pmos_slvt
     - 75
     - 0.1510
     - 48.8
   * - TT/pmos_slvt
     - 100
     - 0.1365
     - 52.6
   * - TT/pmos_slvt
     - 125
     - 0.1216
     - 56.5
   * - FF/pmos_slvt
     - -40
     - 0.2087
     - 38.7
   * - FF/pmos_slvt
     - 0
     - 0.1862
     - 42.3
   * - FF/pmos_slvt
     - 25
     - 0.1715
     - 44.8
   * - FF/pmos_slvt
     - 75
     - 0.1415
     - 50.7
   * - FF/pmos_slvt
     - 100
     - 0.1262
     - 54.2
   * - FF/pmos_slvt
     - 125
     - 0.1106
     - 57.7
   * - SS/nmos_rvt
     - -40
     - 0.3393
     - 20.9
   * - SS/nmos_rvt
     - 0
     - 0.3270
     - 24.7
   * - SS/nmos_rvt
     - 25
     - 0.3186
     - 27.2
   * - SS/nmos_rvt
     - 75
     - 0.3008
     - 32.9
   * - SS/nmos_rvt
     - 100
     - 0.2915
     - 36.0
   * - SS/nmos_rvt
     - 125
     - 0.2821
     - 39.3
   * - SS/pmos_rvt
     - -40
     - 0.3437
     - 32.3
   * - SS/pmos_rvt
     - 0
     - 0.3244
     - 37.2
   * - SS/pmos_rvt
     - 25
     - 0.3119
     - 40.6
   * - SS/pmos_rvt
     - 75
     - 0.2864
     - 48.8
   * - SS/pmos_rvt
     - 100
     - 0.2733
     - 53.2
   * - SS/pmos_rvt
     - 125
     - 0.2600
     - 58.0
   * - SS/nmos_lvt
     - -40
     - 0.2713
     - 21.0
   * - SS/nmos_lvt
     - 0
     - 0.2586
     - 24.8
   * - SS/nmos_lvt
     - 25
     - 0.2500
     - 27.3
   * - SS/nmos_lvt
     - 75
     - 0.2316
     - 32.9
   * - SS/nmos_lvt
     - 100
     - 0.2221
     - 35.9
   * - SS/nmos_lvt
     - 125
     - 0.2124
     - 39.2
   * - SS/pmos_lvt
     - -40
     - 0.2834
     - 32.4
   * - SS/pmos_lvt
     - 0
     - 0.2637
     - 37.1
   * - SS/pmos_lvt
     - 25
     - 0.2509
     - 40.5
   * - SS/pmos_lvt
     - 75
     - 0.2246
     - 48.3
   * - SS/pmos_lvt
     - 100
     - 0.2111
     - 52.5
   * - SS/pmos_lvt
     - 125
     - 0.1975
     - 57.2
   * - SS/nmos_slvt
     - -40
     - 0.2092
     - 21.1
   * - SS/nmos_slvt
     - 0
     - 0.1963
     - 24.8
   * - SS/nmos_slvt
     - 25
     - 0.1875
     - 27.3
   * - SS/nmos_slvt
     - 75
     - 0.1688
     - 32.9
   * - SS/nmos_slvt
     - 100
     - 0.1591
     - 35.9
   * - SS/nmos_slvt
     - 125
     - 0.1493
     - 39.2
   * - SS/pmos_slvt
     - -40
     - 0.2220
     - 32.3
   * - SS/pmos_slvt
     - 0
     - 0.2020
     - 36.9
   * - SS/pmos_slvt
     - 25
     - 0.1891
     - 40.4
   * - SS/pmos_slvt
     - 75
     - 0.1624
     - 47.9
   * - SS/pmos_slvt
     - 100
     - 0.1488
     - 52.3
   * - SS/pmos_slvt
     - 125
     - 0.1349
     - 56.8

Channel current by region
-------------------------

The histograms give the channel-current error (VS - BSIM-CMG)/\|BSIM-CMG\| of each card on the four unseen sets of the device gate, one panel a region and one line a set. The regions follow V_gs - V_T from the kit card's V_T lines: below threshold up to 0, moderate inversion up to 0.1 V and strong inversion above it. A set holds the unseen points inside the full-weight reach whose BSIM-CMG channel current is at least 1e-14 A. The curves and temperature sets share the half-supply curves at 75 C, and the table counts those points once. An error past a panel's axis counts in its end bin, and the legend gives how many did. Each figure names the fit that made the card and the command of this page under its panels.

.. list-table:: Unseen points by region, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - region
     - points
     - median
     - 95th percentile
   * - TT/nmos_rvt
     - below threshold
     - 1367
     - 8.64%
     - 15.87%
   * - TT/nmos_rvt
     - moderate inversion
     - 918
     - 6.76%
     - 9.99%
   * - TT/nmos_rvt
     - strong inversion
     - 2343
     - 2.84%
     - 8.19%
   * - TT/pmos_rvt
     - below threshold
     - 1344
     - 5.62%
     - 15.80%
   * - TT/pmos_rvt
     - moderate inversion
     - 805
     - 9.34%
     - 12.95%
   * - TT/pmos_rvt
     - strong inversion
     - 2494
     - 2.70%
     - 8.10%
   * - TT/pmos_lvt
     - below threshold
     - 1081
     - 6.13%
     - 16.28%
   * - TT/pmos_lvt
     - moderate inversion
     - 579
     - 9.13%
     - 12.52%
   * - TT/pmos_lvt
     - strong inversion
     - 3042
     - 3.21%
     - 10.00%
   * - TT/pmos_slvt
     - below threshold
     - 875
     - 5.97%
     - 16.16%
   * - TT/pmos_slvt
     - moderate inversion
     - 466
     - 10.52%
     - 14.54%
   * - TT/pmos_slvt
     - strong inversion
     - 3412
     - 2.54%
     - 11.70%
   * - FF/pmos_slvt
     - below threshold
     - 844
     - 7.10%
     - 19.72%
   * - FF/pmos_slvt
     - moderate inversion
     - 445
     - 15.27%
     - 19.42%
   * - FF/pmos_slvt
     - strong inversion
     - 3467
     - 4.24%
     - 13.08%
   * - SS/nmos_rvt
     - below threshold
     - 1563
     - 7.28%
     - 13.46%
   * - SS/nmos_rvt
     - moderate inversion
     - 840
     - 4.84%
     - 8.10%
   * - SS/nmos_rvt
     - strong inversion
     - 2203
     - 2.37%
     - 8.16%
   * - SS/pmos_rvt
     - below threshold
     - 1490
     - 5.19%
     - 13.24%
   * - SS/pmos_rvt
     - moderate inversion
     - 871
     - 6.08%
     - 10.89%
   * - SS/pmos_rvt
     - strong inversion
     - 2269
     - 2.12%
     - 7.77%
   * - SS/nmos_lvt
     - below threshold
     - 1217
     - 7.87%
     - 15.97%
   * - SS/nmos_lvt
     - moderate inversion
     - 802
     - 4.74%
     - 7.78%
   * - SS/nmos_lvt
     - strong inversion
     - 2672
     - 2.53%
     - 10.23%
   * - SS/pmos_lvt
     - below threshold
     - 1131
     - 5.33%
     - 14.31%
   * - SS/pmos_lvt
     - moderate inversion
     - 753
     - 6.89%
     - 9.58%
   * - SS/pmos_lvt
     - strong inversion
     - 2809
     - 2.24%
     - 9.84%
   * - SS/nmos_slvt
     - below threshold
     - 914
     - 8.63%
     - 19.81%
   * - SS/nmos_slvt
     - moderate inversion
     - 492
     - 6.69%
     - 12.05%
   * - SS/nmos_slvt
     - strong inversion
     - 3344
     - 2.80%
     - 11.68%
   * - SS/pmos_slvt
     - below threshold
     - 912
     - 5.57%
     - 15.39%
   * - SS/pmos_slvt
     - moderate inversion
     - 504
     - 7.48%
     - 11.27%
   * - SS/pmos_slvt
     - strong inversion
     - 3333
     - 2.44%
     - 11.46%

TT/nmos_rvt:

.. image:: device_fit/TT_nmos_rvt.png
   :alt: channel-current error histograms of TT/nmos_rvt

TT/pmos_rvt:

.. image:: device_fit/TT_pmos_rvt.png
   :alt: channel-current error histograms of TT/pmos_rvt

TT/pmos_lvt:

.. image:: device_fit/TT_pmos_lvt.png
   :alt: channel-current error histograms of TT/pmos_lvt

TT/pmos_slvt:

.. image:: device_fit/TT_pmos_slvt.png
   :alt: channel-current error histograms of TT/pmos_slvt

FF/pmos_slvt:

.. image:: device_fit/FF_pmos_slvt.png
   :alt: channel-current error histograms of FF/pmos_slvt

SS/nmos_rvt:

.. image:: device_fit/SS_nmos_rvt.png
   :alt: channel-current error histograms of SS/nmos_rvt

SS/pmos_rvt:

.. image:: device_fit/SS_pmos_rvt.png
   :alt: channel-current error histograms of SS/pmos_rvt

SS/nmos_lvt:

.. image:: device_fit/SS_nmos_lvt.png
   :alt: channel-current error histograms of SS/nmos_lvt

SS/pmos_lvt:

.. image:: device_fit/SS_pmos_lvt.png
   :alt: channel-current error histograms of SS/pmos_lvt

SS/nmos_slvt:

.. image:: device_fit/SS_nmos_slvt.png
   :alt: channel-current error histograms of SS/nmos_slvt

SS/pmos_slvt:

.. image:: device_fit/SS_pmos_slvt.png
   :alt: channel-current error histograms of SS/pmos_slvt

Channel current in strong inversion
-----------------------------------

The error is (VS - BSIM-CMG)/\|BSIM-CMG\| of the channel current alone (``ids``), GIDL and gate current left out. The reversed points take the gate up to 1.15 V above the lower terminal, and the fitted curves reach VDD + 0.45 V. The device gate, ``python -m quvana.fit.gate``, holds each card to a median of at most 5% on each unseen set of the kit card's sweep: between (odd grid indices of the fitted curves), curves (Id-Vg at V_ds = VDD/2 and Id-Vd at V_gs = VDD/2), reversed (every reversed point) and temperature (every point at 75 C), each counting the points with the gate at most 0.8 V above the lower terminal and \|V_ds\| at most 0.8 V, where the fit weighs them fully. The fit writes no card that misses it. Past that reach the kit card's series resistance, which BSIM-CMG applies as 1 + G_ch·R_ds, and the VS card's external rs and rd part ways, and the row past the reach gives the error there.

.. list-table:: Strong inversion on the kit card's sweep, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - set
     - points
     - median
     - 95th percentile
     - gate
   * - TT/nmos_rvt
     - every unseen point inside the reach
     - 2343
     - 2.84%
     - 8.19%
     - -
   * - TT/nmos_rvt
     - unseen at -40 C
     - 292
     - 2.27%
     - 9.52%
     - -
   * - TT/nmos_rvt
     - unseen at 0 C
     - 311
     - 2.98%
     - 9.11%
     - -
   * - TT/nmos_rvt
     - unseen at 25 C
     - 336
     - 3.25%
     - 8.66%
     - -
   * - TT/nmos_rvt
     - unseen at 75 C
     - 636
     - 2.94%
     - 7.92%
     - -
   * - TT/nmos_rvt
     - unseen at 100 C
     - 366
     - 2.90%
     - 7.33%
     - -
   * - TT/nmos_rvt
     - unseen at 125 C
     - 402
     - 2.63%
     - 6.77%
     - -
   * - TT/nmos_rvt
     - unseen past the full-weight reach
     - 1878
     - 13.21%
     - 37.75%
     - not gated
   * - TT/nmos_rvt
     - between
     - 1350
     - 2.61%
     - 8.70%
     - pass
   * - TT/nmos_rvt
     - curves
     - 314
     - 3.10%
     - 6.36%
     - pass
   * - TT/nmos_rvt
     - temperature
     - 636
     - 2.94%
     - 7.92%
     - pass
   * - TT/nmos_rvt
     - reversed
     - 86
     - 4.19%
     - 9.14%
     - pass
   * - TT/pmos_rvt
     - every unseen point inside the reach
     - 2494
     - 2.70%
     - 8.10%
     - -
   * - TT/pmos_rvt
     - unseen at -40 C
     - 290
     - 2.15%
     - 8.85%
     - -
   * - TT/pmos_rvt
     - unseen at 0 C
     - 318
     - 2.39%
     - 8.22%
     - -
   * - TT/pmos_rvt
     - unseen at 25 C
     - 342
     - 2.66%
     - 8.24%
     - -
   * - TT/pmos_rvt
     - unseen at 75 C
     - 677
     - 2.90%
     - 8.27%
     - -
   * - TT/pmos_rvt
     - unseen at 100 C
     - 421
     - 3.14%
     - 7.07%
     - -
   * - TT/pmos_rvt
     - unseen at 125 C
     - 446
     - 2.70%
     - 6.80%
     - -
   * - TT/pmos_rvt
     - unseen past the full-weight reach
     - 1878
     - 12.96%
     - 37.64%
     - not gated
   * - TT/pmos_rvt
     - between
     - 1372
     - 2.33%
     - 7.96%
     - pass
   * - TT/pmos_rvt
     - curves
     - 432
     - 4.32%
     - 8.16%
     - pass
   * - TT/pmos_rvt
     - temperature
     - 677
     - 2.90%
     - 8.27%
     - pass
   * - TT/pmos_rvt
     - reversed
     - 89
     - 3.65%
     - 9.66%
     - pass
   * - TT/pmos_lvt
     - every unseen point inside the reach
     - 3042
     - 3.21%
     - 10.00%
     - -
   * - TT/pmos_lvt
     - unseen at -40 C
     - 356
     - 2.91%
     - 10.97%
     - -
   * - TT/pmos_lvt
     - unseen at 0 C
     - 426
     - 3.96%
     - 10.66%
     - -
   * - TT/pmos_lvt
     - unseen at 25 C
     - 444
     - 3.97%
     - 10.92%
     - -
   * - TT/pmos_lvt
     - unseen at 75 C
     - 812
     - 3.32%
     - 9.89%
     - -
   * - TT/pmos_lvt
     - unseen at 100 C
     - 499
     - 3.38%
     - 9.24%
     - -
   * - TT/pmos_lvt
     - unseen at 125 C
     - 505
     - 2.53%
     - 8.46%
     - -
   * - TT/pmos_lvt
     - unseen past the full-weight reach
     - 1878
     - 14.56%
     - 39.51%
     - not gated
   * - TT/pmos_lvt
     - between
     - 1573
     - 2.88%
     - 10.38%
     - pass
   * - TT/pmos_lvt
     - curves
     - 689
     - 4.11%
     - 8.41%
     - pass
   * - TT/pmos_lvt
     - temperature
     - 812
     - 3.32%
     - 9.89%
     - pass
   * - TT/pmos_lvt
     - reversed
     - 99
     - 3.81%
     - 11.22%
     - pass
   * - TT/pmos_slvt
     - every unseen point inside the reach
     - 3412
     - 2.54%
     - 11.70%
     - -
   * - TT/pmos_slvt
     - unseen at -40 C
     - 469
     - 2.45%
     - 13.80%
     - -
   * - TT/pmos_slvt
     - unseen at 0 C
     - 500
     - 2.82%
     - 13.05%
     - -
   * - TT/pmos_slvt
     - unseen at 25 C
     - 503
     - 2.83%
     - 12.58%
     - -
   * - TT/pmos_slvt
     - unseen at 75 C
     - 871
     - 2.65%
     - 11.88%
     - -
   * - TT/pmos_slvt
     - unseen at 100 C
     - 524
     - 2.26%
     - 10.54%
     - -
   * - TT/pmos_slvt
     - unseen at 125 C
     - 545
     - 2.07%
     - 9.57%
     - -
   * - TT/pmos_slvt
     - unseen past the full-weight reach
     - 1878
     - 15.64%
     - 44.07%
     - not gated
   * - TT/pmos_slvt
     - between
     - 1759
     - 2.97%
     - 12.83%
     - pass
   * - TT/pmos_slvt
     - curves
     - 813
     - 1.97%
     - 5.99%
     - pass
   * - TT/pmos_slvt
     - temperature
     - 871
     - 2.65%
     - 11.88%
     - pass
   * - TT/pmos_slvt
     - reversed
     - 106
     - 3.52%
     - 12.07%
     - pass
   * - FF/pmos_slvt
     - every unseen point inside the reach
     - 3467
     - 4.24%
     - 13.08%
     - -
   * - FF/pmos_slvt
     - unseen at -40 C
     - 483
     - 3.54%
     - 13.73%
     - -
   * - FF/pmos_slvt
     - unseen at 0 C
     - 502
     - 4.47%
     - 13.81%
     - -
   * - FF/pmos_slvt
     - unseen at 25 C
     - 507
     - 4.62%
     - 13.69%
     - -
   * - FF/pmos_slvt
     - unseen at 75 C
     - 877
     - 4.41%
     - 12.57%
     - -
   * - FF/pmos_slvt
     - unseen at 100 C
     - 539
     - 4.19%
     - 13.29%
     - -
   * - FF/pmos_slvt
     - unseen at 125 C
     - 559
     - 3.94%
     - 12.31%
     - -
   * - FF/pmos_slvt
     - unseen past the full-weight reach
     - 2641
     - 15.45%
     - 40.49%
     - not gated
   * - FF/pmos_slvt
     - between
     - 1802
     - 4.61%
     - 13.72%
     - pass
   * - FF/pmos_slvt
     - curves
     - 820
     - 3.96%
     - 9.18%
     - pass
   * - FF/pmos_slvt
     - temperature
     - 877
     - 4.41%
     - 12.57%
     - pass
   * - FF/pmos_slvt
     - reversed
     - 106
     - 3.73%
     - 14.19%
     - pass
   * - SS/nmos_rvt
     - every unseen point inside the reach
     - 2203
     - 2.37%
     - 8.16%
     - -
   * - SS/nmos_rvt
     - unseen at -40 C
     - 288
     - 1.79%
     - 9.68%
     - -
   * - SS/nmos_rvt
     - unseen at 0 C
     - 293
     - 2.47%
     - 9.27%
     - -
   * - SS/nmos_rvt
     - unseen at 25 C
     - 300
     - 2.66%
     - 8.73%
     - -
   * - SS/nmos_rvt
     - unseen at 75 C
     - 626
     - 2.59%
     - 7.60%
     - -
   * - SS/nmos_rvt
     - unseen at 100 C
     - 347
     - 2.27%
     - 7.01%
     - -
   * - SS/nmos_rvt
     - unseen at 125 C
     - 349
     - 1.73%
     - 6.51%
     - -
   * - SS/nmos_rvt
     - unseen past the full-weight reach
     - 1448
     - 12.93%
     - 30.23%
     - not gated
   * - SS/nmos_rvt
     - between
     - 1292
     - 2.15%
     - 8.59%
     - pass
   * - SS/nmos_rvt
     - curves
     - 242
     - 2.65%
     - 7.46%
     - pass
   * - SS/nmos_rvt
     - temperature
     - 626
     - 2.59%
     - 7.60%
     - pass
   * - SS/nmos_rvt
     - reversed
     - 84
     - 3.30%
     - 9.24%
     - pass
   * - SS/pmos_rvt
     - every unseen point inside the reach
     - 2269
     - 2.12%
     - 7.77%
     - -
   * - SS/pmos_rvt
     - unseen at -40 C
     - 288
     - 2.34%
     - 8.70%
     - -
   * - SS/pmos_rvt
     - unseen at 0 C
     - 301
     - 2.20%
     - 8.52%
     - -
   * - SS/pmos_rvt
     - unseen at 25 C
     - 326
     - 2.33%
     - 8.43%
     - -
   * - SS/pmos_rvt
     - unseen at 75 C
     - 639
     - 2.33%
     - 7.79%
     - -
   * - SS/pmos_rvt
     - unseen at 100 C
     - 353
     - 2.00%
     - 6.99%
     - -
   * - SS/pmos_rvt
     - unseen at 125 C
     - 362
     - 1.77%
     - 6.02%
     - -
   * - SS/pmos_rvt
     - unseen past the full-weight reach
     - 1448
     - 12.34%
     - 35.08%
     - not gated
   * - SS/pmos_rvt
     - between
     - 1333
     - 2.10%
     - 7.99%
     - pass
   * - SS/pmos_rvt
     - curves
     - 254
     - 1.67%
     - 5.02%
     - pass
   * - SS/pmos_rvt
     - temperature
     - 639
     - 2.33%
     - 7.79%
     - pass
   * - SS/pmos_rvt
     - reversed
     - 86
     - 2.77%
     - 7.43%
     - pass
   * - SS/nmos_lvt
     - every unseen point inside the reach
     - 2672
     - 2.53%
     - 10.23%
     - -
   * - SS/nmos_lvt
     - unseen at -40 C
     - 349
     - 2.42%
     - 12.27%
     - -
   * - SS/nmos_lvt
     - unseen at 0 C
     - 355
     - 2.99%
     - 11.72%
     - -
   * - SS/nmos_lvt
     - unseen at 25 C
     - 359
     - 3.04%
     - 11.12%
     - -
   * - SS/nmos_lvt
     - unseen at 75 C
     - 695
     - 2.80%
     - 9.95%
     - -
   * - SS/nmos_lvt
     - unseen at 100 C
     - 438
     - 2.48%
     - 8.79%
     - -
   * - SS/nmos_lvt
     - unseen at 125 C
     - 476
     - 1.81%
     - 7.88%
     - -
   * - SS/nmos_lvt
     - unseen past the full-weight reach
     - 1448
     - 14.62%
     - 34.82%
     - not gated
   * - SS/nmos_lvt
     - between
     - 1505
     - 2.45%
     - 11.10%
     - pass
   * - SS/nmos_lvt
     - curves
     - 453
     - 2.50%
     - 8.34%
     - pass
   * - SS/nmos_lvt
     - temperature
     - 695
     - 2.80%
     - 9.95%
     - pass
   * - SS/nmos_lvt
     - reversed
     - 97
     - 4.28%
     - 10.45%
     - pass
   * - SS/pmos_lvt
     - every unseen point inside the reach
     - 2809
     - 2.24%
     - 9.84%
     - -
   * - SS/pmos_lvt
     - unseen at -40 C
     - 348
     - 2.56%
     - 11.13%
     - -
   * - SS/pmos_lvt
     - unseen at 0 C
     - 354
     - 2.24%
     - 11.15%
     - -
   * - SS/pmos_lvt
     - unseen at 25 C
     - 362
     - 2.06%
     - 11.03%
     - -
   * - SS/pmos_lvt
     - unseen at 75 C
     - 762
     - 2.52%
     - 9.99%
     - -
   * - SS/pmos_lvt
     - unseen at 100 C
     - 483
     - 2.67%
     - 8.39%
     - -
   * - SS/pmos_lvt
     - unseen at 125 C
     - 500
     - 1.74%
     - 7.37%
     - -
   * - SS/pmos_lvt
     - unseen past the full-weight reach
     - 1448
     - 13.76%
     - 38.19%
     - not gated
   * - SS/pmos_lvt
     - between
     - 1551
     - 2.19%
     - 10.34%
     - pass
   * - SS/pmos_lvt
     - curves
     - 510
     - 2.29%
     - 5.36%
     - pass
   * - SS/pmos_lvt
     - temperature
     - 762
     - 2.52%
     - 9.99%
     - pass
   * - SS/pmos_lvt
     - reversed
     - 97
     - 3.51%
     - 9.40%
     - pass
   * - SS/nmos_slvt
     - every unseen point inside the reach
     - 3344
     - 2.80%
     - 11.68%
     - -
   * - SS/nmos_slvt
     - unseen at -40 C
     - 468
     - 2.42%
     - 14.32%
     - -
   * - SS/nmos_slvt
     - unseen at 0 C
     - 496
     - 3.44%
     - 13.39%
     - -
   * - SS/nmos_slvt
     - unseen at 25 C
     - 500
     - 3.41%
     - 12.87%
     - -
   * - SS/nmos_slvt
     - unseen at 75 C
     - 858
     - 2.81%
     - 12.37%
     - -
   * - SS/nmos_slvt
     - unseen at 100 C
     - 508
     - 2.13%
     - 10.35%
     - -
   * - SS/nmos_slvt
     - unseen at 125 C
     - 514
     - 1.85%
     - 9.47%
     - -
   * - SS/nmos_slvt
     - unseen past the full-weight reach
     - 1448
     - 16.28%
     - 39.13%
     - not gated
   * - SS/nmos_slvt
     - between
     - 1713
     - 3.01%
     - 12.57%
     - pass
   * - SS/nmos_slvt
     - curves
     - 803
     - 2.27%
     - 8.42%
     - pass
   * - SS/nmos_slvt
     - temperature
     - 858
     - 2.81%
     - 12.37%
     - pass
   * - SS/nmos_slvt
     - reversed
     - 105
     - 4.91%
     - 11.00%
     - pass
   * - SS/pmos_slvt
     - every unseen point inside the reach
     - 3333
     - 2.44%
     - 11.46%
     - -
   * - SS/pmos_slvt
     - unseen at -40 C
     - 433
     - 3.20%
     - 13.62%
     - -
   * - SS/pmos_slvt
     - unseen at 0 C
     - 491
     - 3.21%
     - 12.58%
     - -
   * - SS/pmos_slvt
     - unseen at 25 C
     - 501
     - 3.08%
     - 12.05%
     - -
   * - SS/pmos_slvt
     - unseen at 75 C
     - 865
     - 2.26%
     - 12.21%
     - -
   * - SS/pmos_slvt
     - unseen at 100 C
     - 515
     - 1.77%
     - 9.85%
     - -
   * - SS/pmos_slvt
     - unseen at 125 C
     - 528
     - 1.73%
     - 8.96%
     - -
   * - SS/pmos_slvt
     - unseen past the full-weight reach
     - 1448
     - 15.09%
     - 41.96%
     - not gated
   * - SS/pmos_slvt
     - between
     - 1715
     - 2.66%
     - 12.64%
     - pass
   * - SS/pmos_slvt
     - curves
     - 784
     - 1.87%
     - 5.89%
     - pass
   * - SS/pmos_slvt
     - temperature
     - 865
     - 2.26%
     - 12.21%
     - pass
   * - SS/pmos_slvt
     - reversed
     - 105
     - 3.84%
     - 10.67%
     - pass

The intrinsic copy's sweep is met by the same card with rs = rd = 0. Its errors say how well the intrinsic parameters describe BSIM-CMG without its series resistance. They are reported, and the device gate does not apply to them.

.. list-table:: Strong inversion on the intrinsic copy's sweep, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - set of the intrinsic sweep
     - points
     - median
     - 95th percentile
   * - TT/nmos_rvt
     - between
     - 1372
     - 3.44%
     - 7.89%
   * - TT/nmos_rvt
     - curves
     - 357
     - 4.27%
     - 5.73%
   * - TT/nmos_rvt
     - temperature
     - 640
     - 3.18%
     - 7.20%
   * - TT/nmos_rvt
     - reversed
     - 88
     - 3.23%
     - 5.01%
   * - TT/pmos_rvt
     - between
     - 1388
     - 3.45%
     - 6.40%
   * - TT/pmos_rvt
     - curves
     - 455
     - 1.74%
     - 4.38%
   * - TT/pmos_rvt
     - temperature
     - 689
     - 2.64%
     - 4.71%
   * - TT/pmos_rvt
     - reversed
     - 90
     - 2.53%
     - 5.16%
   * - TT/pmos_lvt
     - between
     - 1579
     - 4.03%
     - 7.55%
   * - TT/pmos_lvt
     - curves
     - 716
     - 2.25%
     - 5.50%
   * - TT/pmos_lvt
     - temperature
     - 825
     - 2.73%
     - 5.76%
   * - TT/pmos_lvt
     - reversed
     - 100
     - 3.76%
     - 6.54%
   * - TT/pmos_slvt
     - between
     - 1782
     - 4.06%
     - 8.08%
   * - TT/pmos_slvt
     - curves
     - 816
     - 3.47%
     - 6.40%
   * - TT/pmos_slvt
     - temperature
     - 874
     - 3.53%
     - 6.29%
   * - TT/pmos_slvt
     - reversed
     - 106
     - 3.69%
     - 6.10%
   * - FF/pmos_slvt
     - between
     - 1824
     - 4.75%
     - 9.82%
   * - FF/pmos_slvt
     - curves
     - 824
     - 3.59%
     - 7.03%
   * - FF/pmos_slvt
     - temperature
     - 889
     - 3.98%
     - 8.56%
   * - FF/pmos_slvt
     - reversed
     - 106
     - 5.17%
     - 9.09%
   * - SS/nmos_rvt
     - between
     - 1303
     - 2.68%
     - 5.52%
   * - SS/nmos_rvt
     - curves
     - 246
     - 3.14%
     - 4.46%
   * - SS/nmos_rvt
     - temperature
     - 630
     - 2.31%
     - 4.63%
   * - SS/nmos_rvt
     - reversed
     - 84
     - 2.21%
     - 4.05%
   * - SS/pmos_rvt
     - between
     - 1345
     - 2.96%
     - 5.80%
   * - SS/pmos_rvt
     - curves
     - 263
     - 2.49%
     - 4.48%
   * - SS/pmos_rvt
     - temperature
     - 642
     - 2.25%
     - 4.33%
   * - SS/pmos_rvt
     - reversed
     - 86
     - 1.98%
     - 4.24%
   * - SS/nmos_lvt
     - between
     - 1528
     - 3.53%
     - 7.12%
   * - SS/nmos_lvt
     - curves
     - 495
     - 4.02%
     - 6.22%
   * - SS/nmos_lvt
     - temperature
     - 715
     - 3.01%
     - 6.36%
   * - SS/nmos_lvt
     - reversed
     - 97
     - 2.91%
     - 4.93%
   * - SS/pmos_lvt
     - between
     - 1559
     - 3.54%
     - 6.49%
   * - SS/pmos_lvt
     - curves
     - 523
     - 2.33%
     - 4.63%
   * - SS/pmos_lvt
     - temperature
     - 783
     - 2.68%
     - 4.90%
   * - SS/pmos_lvt
     - reversed
     - 98
     - 2.85%
     - 5.06%
   * - SS/nmos_slvt
     - between
     - 1729
     - 4.17%
     - 8.87%
   * - SS/nmos_slvt
     - curves
     - 805
     - 3.73%
     - 7.47%
   * - SS/nmos_slvt
     - temperature
     - 859
     - 3.51%
     - 7.66%
   * - SS/nmos_slvt
     - reversed
     - 106
     - 3.45%
     - 6.44%
   * - SS/pmos_slvt
     - between
     - 1730
     - 3.99%
     - 7.58%
   * - SS/pmos_slvt
     - curves
     - 798
     - 2.74%
     - 5.76%
   * - SS/pmos_slvt
     - temperature
     - 866
     - 3.31%
     - 5.83%
   * - SS/pmos_slvt
     - reversed
     - 106
     - 3.29%
     - 5.47%

Series resistance
-----------------

The kit cards hold their series resistance inside BSIM-CMG (``rdsmod = 0``), which divides the current by 1 + G_ch·R_ds, so no single external resistor reproduces it. For each strong-inversion fit point at 25 C with V_ds from 0.05 V to VDD and V_gs up to VDD, ``quvana.fit.resistance`` finds the resistance a side that brings the intrinsic copy's current down to the kit card's. The range of those values bounds rs, and rd follows rs. I_on is the channel current at V_gs = V_ds = VDD, and the share lost is 1 - I_on/I_on without the resistance, on the VS card with rs = rd = 0 and on BSIM-CMG's intrinsic copy.

.. list-table:: Series resistance, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - least (ohm at V_gs, V_ds)
     - greatest (ohm at V_gs, V_ds)
     - points
     - fitted rs (ohm)
     - I_on lost, VS
     - I_on lost, BSIM-CMG
   * - TT/nmos_rvt
     - 1812 at (0.7 V, 0.05 V)
     - 3543 at (0.4 V, 0.12 V)
     - 176
     - 2097
     - 27.80%
     - 32.53%
   * - TT/pmos_rvt
     - 2119 at (0.7 V, 0.05 V)
     - 3752 at (0.4 V, 0.14 V)
     - 182
     - 2365
     - 32.98%
     - 35.97%
   * - TT/pmos_lvt
     - 2072 at (0.7 V, 0.05 V)
     - 3495 at (0.32 V, 0.63 V)
     - 191
     - 2378
     - 36.13%
     - 40.22%
   * - TT/pmos_slvt
     - 2035 at (0.7 V, 0.05 V)
     - 3557 at (0.3 V, 0.16 V)
     - 233
     - 2395
     - 37.68%
     - 43.54%
   * - FF/pmos_slvt
     - 1838 at (0.76 V, 0.05 V)
     - 3807 at (0.24 V, 0.77 V)
     - 284
     - 2186
     - 46.20%
     - 53.56%
   * - SS/nmos_rvt
     - 2126 at (0.62 V, 0.05 V)
     - 3101 at (0.42 V, 0.05 V)
     - 80
     - 2282
     - 22.97%
     - 26.18%
   * - SS/pmos_rvt
     - 2411 at (0.62 V, 0.05 V)
     - 3600 at (0.4 V, 0.32 V)
     - 97
     - 2570
     - 24.90%
     - 27.00%
   * - SS/nmos_lvt
     - 2044 at (0.62 V, 0.05 V)
     - 3167 at (0.4 V, 0.14 V)
     - 116
     - 2278
     - 23.88%
     - 29.17%
   * - SS/pmos_lvt
     - 2339 at (0.62 V, 0.05 V)
     - 3369 at (0.4 V, 0.18 V)
     - 116
     - 2589
     - 27.98%
     - 31.24%
   * - SS/nmos_slvt
     - 1989 at (0.62 V, 0.05 V)
     - 3506 at (0.3 V, 0.12 V)
     - 151
     - 2281
     - 24.37%
     - 31.40%
   * - SS/pmos_slvt
     - 2285 at (0.62 V, 0.05 V)
     - 3693 at (0.3 V, 0.16 V)
     - 151
     - 2617
     - 29.92%
     - 34.71%

I_eff bias points
-----------------

I_H is the channel current at V_gs = VDD, V_ds = VDD/2, I_L at V_gs = VDD/2, V_ds = VDD, and I_eff = (I_H + I_L)/2. Both points lie on the half-supply curves, which the fit never sees.

.. list-table:: I_eff errors, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - temperature (C)
     - unseen
     - I_H
     - I_L
     - I_eff
   * - TT/nmos_rvt
     - -40
     - yes
     - +4.22%
     - +4.69%
     - +4.23%
   * - TT/nmos_rvt
     - 0
     - yes
     - +4.42%
     - +6.65%
     - +4.54%
   * - TT/nmos_rvt
     - 25
     - yes
     - +4.43%
     - +6.39%
     - +4.55%
   * - TT/nmos_rvt
     - 75
     - yes
     - +4.33%
     - +4.62%
     - +4.35%
   * - TT/nmos_rvt
     - 100
     - yes
     - +4.25%
     - +3.53%
     - +4.18%
   * - TT/nmos_rvt
     - 125
     - yes
     - +4.16%
     - +2.45%
     - +3.98%
   * - TT/pmos_rvt
     - -40
     - yes
     - +2.06%
     - +10.50%
     - +2.38%
   * - TT/pmos_rvt
     - 0
     - yes
     - +2.67%
     - +11.88%
     - +3.21%
   * - TT/pmos_rvt
     - 25
     - yes
     - +2.89%
     - +11.14%
     - +3.50%
   * - TT/pmos_rvt
     - 75
     - yes
     - +2.90%
     - +8.15%
     - +3.46%
   * - TT/pmos_rvt
     - 100
     - yes
     - +2.68%
     - +6.36%
     - +3.13%
   * - TT/pmos_rvt
     - 125
     - yes
     - +2.30%
     - +4.52%
     - +2.61%
   * - TT/pmos_lvt
     - -40
     - yes
     - +2.85%
     - +7.48%
     - +3.33%
   * - TT/pmos_lvt
     - 0
     - yes
     - +3.08%
     - +7.70%
     - +3.67%
   * - TT/pmos_lvt
     - 25
     - yes
     - +3.12%
     - +7.05%
     - +3.68%
   * - TT/pmos_lvt
     - 75
     - yes
     - +2.83%
     - +4.87%
     - +3.19%
   * - TT/pmos_lvt
     - 100
     - yes
     - +2.49%
     - +3.56%
     - +2.69%
   * - TT/pmos_lvt
     - 125
     - yes
     - +2.01%
     - +2.19%
     - +2.04%
   * - TT/pmos_slvt
     - -40
     - yes
     - +4.29%
     - +1.74%
     - +3.80%
   * - TT/pmos_slvt
     - 0
     - yes
     - +4.23%
     - +2.44%
     - +3.86%
   * - TT/pmos_slvt
     - 25
     - yes
     - +4.09%
     - +2.34%
     - +3.70%
   * - TT/pmos_slvt
     - 75
     - yes
     - +3.45%
     - +1.40%
     - +2.95%
   * - TT/pmos_slvt
     - 100
     - yes
     - +2.94%
     - +0.68%
     - +2.36%
   * - TT/pmos_slvt
     - 125
     - yes
     - +2.28%
     - -0.15%
     - +1.63%
   * - FF/pmos_slvt
     - -40
     - yes
     - +5.37%
     - +2.43%
     - +4.69%
   * - FF/pmos_slvt
     - 0
     - yes
     - +5.23%
     - +3.30%
     - +4.76%
   * - FF/pmos_slvt
     - 25
     - yes
     - +5.00%
     - +3.39%
     - +4.59%
   * - FF/pmos_slvt
     - 75
     - yes
     - +4.18%
     - +2.87%
     - +3.83%
   * - FF/pmos_slvt
     - 100
     - yes
     - +3.57%
     - +2.36%
     - +3.23%
   * - FF/pmos_slvt
     - 125
     - yes
     - +2.83%
     - +1.73%
     - +2.51%
   * - SS/nmos_rvt
     - -40
     - yes
     - +2.25%
     - +1.99%
     - +2.25%
   * - SS/nmos_rvt
     - 0
     - yes
     - +2.88%
     - +7.04%
     - +2.97%
   * - SS/nmos_rvt
     - 25
     - yes
     - +3.03%
     - +7.36%
     - +3.15%
   * - SS/nmos_rvt
     - 75
     - yes
     - +2.99%
     - +5.34%
     - +3.10%
   * - SS/nmos_rvt
     - 100
     - yes
     - +2.88%
     - +3.84%
     - +2.93%
   * - SS/nmos_rvt
     - 125
     - yes
     - +2.74%
     - +2.31%
     - +2.71%
   * - SS/pmos_rvt
     - -40
     - yes
     - -0.19%
     - +6.97%
     - -0.07%
   * - SS/pmos_rvt
     - 0
     - yes
     - +0.96%
     - +10.85%
     - +1.29%
   * - SS/pmos_rvt
     - 25
     - yes
     - +1.43%
     - +10.53%
     - +1.85%
   * - SS/pmos_rvt
     - 75
     - yes
     - +1.79%
     - +7.47%
     - +2.23%
   * - SS/pmos_rvt
     - 100
     - yes
     - +1.69%
     - +5.48%
     - +2.05%
   * - SS/pmos_rvt
     - 125
     - yes
     - +1.42%
     - +3.42%
     - +1.65%
   * - SS/nmos_lvt
     - -40
     - yes
     - +4.11%
     - +2.46%
     - +3.99%
   * - SS/nmos_lvt
     - 0
     - yes
     - +4.47%
     - +4.71%
     - +4.50%
   * - SS/nmos_lvt
     - 25
     - yes
     - +4.52%
     - +4.63%
     - +4.53%
   * - SS/nmos_lvt
     - 75
     - yes
     - +4.36%
     - +3.01%
     - +4.19%
   * - SS/nmos_lvt
     - 100
     - yes
     - +4.21%
     - +1.92%
     - +3.90%
   * - SS/nmos_lvt
     - 125
     - yes
     - +4.03%
     - +0.81%
     - +3.57%
   * - SS/pmos_lvt
     - -40
     - yes
     - +0.87%
     - +7.05%
     - +1.27%
   * - SS/pmos_lvt
     - 0
     - yes
     - +1.54%
     - +7.83%
     - +2.11%
   * - SS/pmos_lvt
     - 25
     - yes
     - +1.79%
     - +7.13%
     - +2.37%
   * - SS/pmos_lvt
     - 75
     - yes
     - +1.85%
     - +4.56%
     - +2.24%
   * - SS/pmos_lvt
     - 100
     - yes
     - +1.64%
     - +3.02%
     - +1.86%
   * - SS/pmos_lvt
     - 125
     - yes
     - +1.28%
     - +1.43%
     - +1.31%
   * - SS/nmos_slvt
     - -40
     - yes
     - +5.54%
     - +0.90%
     - +4.77%
   * - SS/nmos_slvt
     - 0
     - yes
     - +5.78%
     - +2.34%
     - +5.17%
   * - SS/nmos_slvt
     - 25
     - yes
     - +5.76%
     - +2.37%
     - +5.13%
   * - SS/nmos_slvt
     - 75
     - yes
     - +5.46%
     - +1.43%
     - +4.64%
   * - SS/nmos_slvt
     - 100
     - yes
     - +5.23%
     - +0.73%
     - +4.28%
   * - SS/nmos_slvt
     - 125
     - yes
     - +4.98%
     - -0.03%
     - +3.88%
   * - SS/pmos_slvt
     - -40
     - yes
     - +1.86%
     - +3.38%
     - +2.08%
   * - SS/pmos_slvt
     - 0
     - yes
     - +2.17%
     - +3.78%
     - +2.45%
   * - SS/pmos_slvt
     - 25
     - yes
     - +2.24%
     - +3.37%
     - +2.45%
   * - SS/pmos_slvt
     - 75
     - yes
     - +1.98%
     - +1.75%
     - +1.93%
   * - SS/pmos_slvt
     - 100
     - yes
     - +1.63%
     - +0.70%
     - +1.42%
   * - SS/pmos_slvt
     - 125
     - yes
     - +1.14%
     - -0.43%
     - +0.75%

GIDL, gate current and off current
----------------------------------

Leakage errors are relative, on the unseen points with V_ds >= 0 whose BSIM-CMG value is at least 1e-15 A. The leakage currents count from that floor and the channel current from 1e-14 A. A dash means that no such point exists.

.. list-table:: Leakage currents, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - current
     - points
     - median
     - 95th percentile
   * - TT/nmos_rvt
     - igidl
     - 2339
     - 0.44%
     - 94.80%
   * - TT/nmos_rvt
     - igisl
     - 0
     - -
     - -
   * - TT/nmos_rvt
     - igcs
     - 4820
     - 4.07%
     - 12.15%
   * - TT/nmos_rvt
     - igcd
     - 4820
     - 3.31%
     - 14.12%
   * - TT/nmos_rvt
     - igs
     - 6369
     - 18.51%
     - 44.86%
   * - TT/nmos_rvt
     - igd
     - 6272
     - 11.17%
     - 267.84%
   * - TT/pmos_rvt
     - igidl
     - 170
     - 11.15%
     - 30.73%
   * - TT/pmos_rvt
     - igisl
     - 0
     - -
     - -
   * - TT/pmos_rvt
     - igcs
     - 5413
     - 4.56%
     - 24.70%
   * - TT/pmos_rvt
     - igcd
     - 5413
     - 5.02%
     - 34.44%
   * - TT/pmos_rvt
     - igs
     - 6421
     - 16.24%
     - 147.95%
   * - TT/pmos_rvt
     - igd
     - 6309
     - 26.49%
     - 207.08%
   * - TT/pmos_lvt
     - igidl
     - 110
     - 12.82%
     - 36.00%
   * - TT/pmos_lvt
     - igisl
     - 0
     - -
     - -
   * - TT/pmos_lvt
     - igcs
     - 5602
     - 4.42%
     - 25.19%
   * - TT/pmos_lvt
     - igcd
     - 5602
     - 5.14%
     - 35.13%
   * - TT/pmos_lvt
     - igs
     - 6467
     - 11.93%
     - 40.83%
   * - TT/pmos_lvt
     - igd
     - 6421
     - 9.12%
     - 208.62%
   * - TT/pmos_slvt
     - igidl
     - 57
     - 12.52%
     - 41.52%
   * - TT/pmos_slvt
     - igisl
     - 0
     - -
     - -
   * - TT/pmos_slvt
     - igcs
     - 5751
     - 9.71%
     - 30.48%
   * - TT/pmos_slvt
     - igcd
     - 5750
     - 9.76%
     - 40.17%
   * - TT/pmos_slvt
     - igs
     - 6487
     - 8.94%
     - 30.74%
   * - TT/pmos_slvt
     - igd
     - 6459
     - 9.23%
     - 237.70%
   * - FF/pmos_slvt
     - igidl
     - 66
     - 13.99%
     - 46.70%
   * - FF/pmos_slvt
     - igisl
     - 0
     - -
     - -
   * - FF/pmos_slvt
     - igcs
     - 6518
     - 11.94%
     - 39.69%
   * - FF/pmos_slvt
     - igcd
     - 6518
     - 11.95%
     - 53.96%
   * - FF/pmos_slvt
     - igs
     - 7264
     - 8.89%
     - 37.06%
   * - FF/pmos_slvt
     - igd
     - 7242
     - 10.88%
     - 277.35%
   * - SS/nmos_rvt
     - igidl
     - 2309
     - 0.31%
     - 87.41%
   * - SS/nmos_rvt
     - igisl
     - 0
     - -
     - -
   * - SS/nmos_rvt
     - igcs
     - 4220
     - 1.95%
     - 9.19%
   * - SS/nmos_rvt
     - igcd
     - 4219
     - 4.00%
     - 15.11%
   * - SS/nmos_rvt
     - igs
     - 5695
     - 13.82%
     - 37.81%
   * - SS/nmos_rvt
     - igd
     - 5843
     - 7.30%
     - 201.17%
   * - SS/pmos_rvt
     - igidl
     - 157
     - 9.85%
     - 38.14%
   * - SS/pmos_rvt
     - igisl
     - 0
     - -
     - -
   * - SS/pmos_rvt
     - igcs
     - 4989
     - 3.31%
     - 16.73%
   * - SS/pmos_rvt
     - igcd
     - 4988
     - 3.84%
     - 23.06%
   * - SS/pmos_rvt
     - igs
     - 5980
     - 17.08%
     - 52.34%
   * - SS/pmos_rvt
     - igd
     - 5864
     - 24.92%
     - 195.88%
   * - SS/nmos_lvt
     - igidl
     - 2017
     - 1.04%
     - 98.37%
   * - SS/nmos_lvt
     - igisl
     - 0
     - -
     - -
   * - SS/nmos_lvt
     - igcs
     - 4654
     - 2.00%
     - 10.95%
   * - SS/nmos_lvt
     - igcd
     - 4654
     - 4.40%
     - 17.44%
   * - SS/nmos_lvt
     - igs
     - 5932
     - 16.67%
     - 41.47%
   * - SS/nmos_lvt
     - igd
     - 5725
     - 12.47%
     - 220.21%
   * - SS/pmos_lvt
     - igidl
     - 96
     - 11.57%
     - 30.41%
   * - SS/pmos_lvt
     - igisl
     - 0
     - -
     - -
   * - SS/pmos_lvt
     - igcs
     - 5176
     - 3.53%
     - 18.39%
   * - SS/pmos_lvt
     - igcd
     - 5175
     - 3.75%
     - 25.00%
   * - SS/pmos_lvt
     - igs
     - 6030
     - 11.20%
     - 50.36%
   * - SS/pmos_lvt
     - igd
     - 5976
     - 7.77%
     - 187.14%
   * - SS/nmos_slvt
     - igidl
     - 1772
     - 2.38%
     - 100.00%
   * - SS/nmos_slvt
     - igisl
     - 0
     - -
     - -
   * - SS/nmos_slvt
     - igcs
     - 4945
     - 2.72%
     - 14.82%
   * - SS/nmos_slvt
     - igcd
     - 4945
     - 4.78%
     - 20.17%
   * - SS/nmos_slvt
     - igs
     - 5582
     - 20.31%
     - 44.82%
   * - SS/nmos_slvt
     - igd
     - 5553
     - 18.49%
     - 232.63%
   * - SS/pmos_slvt
     - igidl
     - 46
     - 12.01%
     - 26.59%
   * - SS/pmos_slvt
     - igisl
     - 0
     - -
     - -
   * - SS/pmos_slvt
     - igcs
     - 5324
     - 6.70%
     - 22.72%
   * - SS/pmos_slvt
     - igcd
     - 5324
     - 6.71%
     - 29.30%
   * - SS/pmos_slvt
     - igs
     - 6056
     - 9.07%
     - 26.22%
   * - SS/pmos_slvt
     - igd
     - 6032
     - 7.99%
     - 234.80%

The off current is channel plus GIDL at V_ds = VDD, counted here whatever its size. V_gs = 0 lies on an even index and is a fit point at the fit temperatures; its unseen neighbours at V_gs = -10 and +10 mV are listed with it.

.. list-table:: Off current at V_ds = VDD, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - temperature (C)
     - V_gs (mV)
     - unseen
     - BSIM-CMG (pA)
     - GIDL share
     - error
   * - TT/nmos_rvt
     - -40
     - -10
     - yes
     - 6.10
     - 98%
     - +0.06%
   * - TT/nmos_rvt
     - -40
     - +0
     - no
     - 6.06
     - 98%
     - +0.10%
   * - TT/nmos_rvt
     - -40
     - +10
     - yes
     - 6.06
     - 96%
     - +0.15%
   * - TT/nmos_rvt
     - 0
     - -10
     - yes
     - 7.76
     - 78%
     - +1.92%
   * - TT/nmos_rvt
     - 0
     - +0
     - no
     - 8.51
     - 70%
     - +2.63%
   * - TT/nmos_rvt
     - 0
     - +10
     - yes
     - 9.68
     - 61%
     - +3.46%
   * - TT/nmos_rvt
     - 25
     - -10
     - yes
     - 13.18
     - 47%
     - +5.18%
   * - TT/nmos_rvt
     - 25
     - +0
     - no
     - 16.29
     - 37%
     - +6.08%
   * - TT/nmos_rvt
     - 25
     - +10
     - yes
     - 20.85
     - 29%
     - +6.88%
   * - TT/nmos_rvt
     - 75
     - -10
     - yes
     - 76.14
     - 8%
     - +7.85%
   * - TT/nmos_rvt
     - 75
     - +0
     - yes
     - 102.46
     - 6%
     - +8.01%
   * - TT/nmos_rvt
     - 75
     - +10
     - yes
     - 138.76
     - 4%
     - +8.12%
   * - TT/nmos_rvt
     - 100
     - -10
     - yes
     - 183.49
     - 3%
     - +7.07%
   * - TT/nmos_rvt
     - 100
     - +0
     - no
     - 245.16
     - 3%
     - +7.12%
   * - TT/nmos_rvt
     - 100
     - +10
     - yes
     - 328.37
     - 2%
     - +7.14%
   * - TT/nmos_rvt
     - 125
     - -10
     - yes
     - 408.77
     - 2%
     - +5.84%
   * - TT/nmos_rvt
     - 125
     - +0
     - no
     - 538.85
     - 1%
     - +5.84%
   * - TT/nmos_rvt
     - 125
     - +10
     - yes
     - 711.03
     - 1%
     - +5.83%
   * - TT/pmos_rvt
     - -40
     - -10
     - yes
     - 0.10
     - 0%
     - +5.14%
   * - TT/pmos_rvt
     - -40
     - +0
     - no
     - 0.16
     - 0%
     - +4.54%
   * - TT/pmos_rvt
     - -40
     - +10
     - yes
     - 0.26
     - 0%
     - +3.95%
   * - TT/pmos_rvt
     - 0
     - -10
     - yes
     - 2.45
     - 0%
     - +8.39%
   * - TT/pmos_rvt
     - 0
     - +0
     - no
     - 3.71
     - 0%
     - +7.87%
   * - TT/pmos_rvt
     - 0
     - +10
     - yes
     - 5.64
     - 0%
     - +7.35%
   * - TT/pmos_rvt
     - 25
     - -10
     - yes
     - 12.21
     - 0%
     - +7.78%
   * - TT/pmos_rvt
     - 25
     - +0
     - no
     - 17.91
     - 0%
     - +7.31%
   * - TT/pmos_rvt
     - 25
     - +10
     - yes
     - 26.27
     - 0%
     - +6.83%
   * - TT/pmos_rvt
     - 75
     - -10
     - yes
     - 159.52
     - 0%
     - +3.14%
   * - TT/pmos_rvt
     - 75
     - +0
     - yes
     - 221.36
     - 0%
     - +2.78%
   * - TT/pmos_rvt
     - 75
     - +10
     - yes
     - 307.15
     - 0%
     - +2.42%
   * - TT/pmos_rvt
     - 100
     - -10
     - yes
     - 453.50
     - 0%
     - -0.05%
   * - TT/pmos_rvt
     - 100
     - +0
     - no
     - 615.34
     - 0%
     - -0.34%
   * - TT/pmos_rvt
     - 100
     - +10
     - yes
     - 834.72
     - 0%
     - -0.61%
   * - TT/pmos_rvt
     - 125
     - -10
     - yes
     - 1140.78
     - 0%
     - -3.41%
   * - TT/pmos_rvt
     - 125
     - +0
     - no
     - 1517.01
     - 0%
     - -3.59%
   * - TT/pmos_rvt
     - 125
     - +10
     - yes
     - 2016.34
     - 0%
     - -3.74%
   * - TT/pmos_lvt
     - -40
     - -10
     - yes
     - 1.84
     - 0%
     - +1.62%
   * - TT/pmos_lvt
     - -40
     - +0
     - no
     - 3.00
     - 0%
     - +1.37%
   * - TT/pmos_lvt
     - -40
     - +10
     - yes
     - 4.89
     - 0%
     - +1.09%
   * - TT/pmos_lvt
     - 0
     - -10
     - yes
     - 30.71
     - 0%
     - +7.25%
   * - TT/pmos_lvt
     - 0
     - +0
     - no
     - 46.58
     - 0%
     - +6.86%
   * - TT/pmos_lvt
     - 0
     - +10
     - yes
     - 70.67
     - 0%
     - +6.46%
   * - TT/pmos_lvt
     - 25
     - -10
     - yes
     - 124.70
     - 0%
     - +7.44%
   * - TT/pmos_lvt
     - 25
     - +0
     - no
     - 182.65
     - 0%
     - +7.01%
   * - TT/pmos_lvt
     - 25
     - +10
     - yes
     - 267.49
     - 0%
     - +6.57%
   * - TT/pmos_lvt
     - 75
     - -10
     - yes
     - 1173.23
     - 0%
     - +3.53%
   * - TT/pmos_lvt
     - 75
     - +0
     - yes
     - 1623.94
     - 0%
     - +3.17%
   * - TT/pmos_lvt
     - 75
     - +10
     - yes
     - 2246.36
     - 0%
     - +2.83%
   * - TT/pmos_lvt
     - 100
     - -10
     - yes
     - 2913.78
     - 0%
     - +0.62%
   * - TT/pmos_lvt
     - 100
     - +0
     - no
     - 3938.32
     - 0%
     - +0.38%
   * - TT/pmos_lvt
     - 100
     - +10
     - yes
     - 5317.92
     - 0%
     - +0.19%
   * - TT/pmos_lvt
     - 125
     - -10
     - yes
     - 6486.61
     - 0%
     - -2.38%
   * - TT/pmos_lvt
     - 125
     - +0
     - no
     - 8580.04
     - 0%
     - -2.47%
   * - TT/pmos_lvt
     - 125
     - +10
     - yes
     - 11334.63
     - 0%
     - -2.50%
   * - TT/pmos_slvt
     - -40
     - -10
     - yes
     - 37.40
     - 0%
     - -2.83%
   * - TT/pmos_slvt
     - -40
     - +0
     - no
     - 60.84
     - 0%
     - -3.32%
   * - TT/pmos_slvt
     - -40
     - +10
     - yes
     - 98.98
     - 0%
     - -3.79%
   * - TT/pmos_slvt
     - 0
     - -10
     - yes
     - 402.22
     - 0%
     - +2.89%
   * - TT/pmos_slvt
     - 0
     - +0
     - no
     - 608.81
     - 0%
     - +2.52%
   * - TT/pmos_slvt
     - 0
     - +10
     - yes
     - 921.09
     - 0%
     - +2.18%
   * - TT/pmos_slvt
     - 25
     - -10
     - yes
     - 1315.05
     - 0%
     - +3.86%
   * - TT/pmos_slvt
     - 25
     - +0
     - no
     - 1919.28
     - 0%
     - +3.65%
   * - TT/pmos_slvt
     - 25
     - +10
     - yes
     - 2798.35
     - 0%
     - +3.51%
   * - TT/pmos_slvt
     - 75
     - -10
     - yes
     - 8673.36
     - 0%
     - +3.06%
   * - TT/pmos_slvt
     - 75
     - +0
     - yes
     - 11908.06
     - 0%
     - +3.32%
   * - TT/pmos_slvt
     - 75
     - +10
     - yes
     - 16314.21
     - 0%
     - +3.71%
   * - TT/pmos_slvt
     - 100
     - -10
     - yes
     - 18524.25
     - 0%
     - +2.09%
   * - TT/pmos_slvt
     - 100
     - +0
     - no
     - 24776.24
     - 0%
     - +2.57%
   * - TT/pmos_slvt
     - 100
     - +10
     - yes
     - 33049.05
     - 0%
     - +3.16%
   * - TT/pmos_slvt
     - 125
     - -10
     - yes
     - 35949.42
     - 0%
     - +0.92%
   * - TT/pmos_slvt
     - 125
     - +0
     - no
     - 46943.88
     - 0%
     - +1.56%
   * - TT/pmos_slvt
     - 125
     - +10
     - yes
     - 61102.69
     - 0%
     - +2.27%
   * - FF/pmos_slvt
     - -40
     - -10
     - yes
     - 58.41
     - 0%
     - -2.98%
   * - FF/pmos_slvt
     - -40
     - +0
     - no
     - 95.05
     - 0%
     - -3.57%
   * - FF/pmos_slvt
     - -40
     - +10
     - yes
     - 154.63
     - 0%
     - -4.15%
   * - FF/pmos_slvt
     - 0
     - -10
     - yes
     - 606.24
     - 0%
     - +2.56%
   * - FF/pmos_slvt
     - 0
     - +0
     - no
     - 917.63
     - 0%
     - +2.10%
   * - FF/pmos_slvt
     - 0
     - +10
     - yes
     - 1388.22
     - 0%
     - +1.69%
   * - FF/pmos_slvt
     - 25
     - -10
     - yes
     - 1947.36
     - 0%
     - +3.46%
   * - FF/pmos_slvt
     - 25
     - +0
     - no
     - 2841.58
     - 0%
     - +3.19%
   * - FF/pmos_slvt
     - 25
     - +10
     - yes
     - 4141.88
     - 0%
     - +3.00%
   * - FF/pmos_slvt
     - 75
     - -10
     - yes
     - 12479.38
     - 0%
     - +2.65%
   * - FF/pmos_slvt
     - 75
     - +0
     - yes
     - 17124.09
     - 0%
     - +2.91%
   * - FF/pmos_slvt
     - 75
     - +10
     - yes
     - 23443.69
     - 0%
     - +3.30%
   * - FF/pmos_slvt
     - 100
     - -10
     - yes
     - 26337.75
     - 0%
     - +1.73%
   * - FF/pmos_slvt
     - 100
     - +0
     - no
     - 35199.19
     - 0%
     - +2.25%
   * - FF/pmos_slvt
     - 100
     - +10
     - yes
     - 46904.91
     - 0%
     - +2.89%
   * - FF/pmos_slvt
     - 125
     - -10
     - yes
     - 50563.31
     - 0%
     - +0.68%
   * - FF/pmos_slvt
     - 125
     - +0
     - no
     - 65954.16
     - 0%
     - +1.40%
   * - FF/pmos_slvt
     - 125
     - +10
     - yes
     - 85728.09
     - 0%
     - +2.23%
   * - SS/nmos_rvt
     - -40
     - -10
     - yes
     - 3.27
     - 99%
     - +0.04%
   * - SS/nmos_rvt
     - -40
     - +0
     - no
     - 3.24
     - 98%
     - +0.06%
   * - SS/nmos_rvt
     - -40
     - +10
     - yes
     - 3.23
     - 96%
     - +0.09%
   * - SS/nmos_rvt
     - 0
     - -10
     - yes
     - 4.16
     - 79%
     - +1.86%
   * - SS/nmos_rvt
     - 0
     - +0
     - no
     - 4.55
     - 71%
     - +2.56%
   * - SS/nmos_rvt
     - 0
     - +10
     - yes
     - 5.16
     - 61%
     - +3.39%
   * - SS/nmos_rvt
     - 25
     - -10
     - yes
     - 7.11
     - 47%
     - +5.25%
   * - SS/nmos_rvt
     - 25
     - +0
     - no
     - 8.78
     - 37%
     - +6.17%
   * - SS/nmos_rvt
     - 25
     - +10
     - yes
     - 11.23
     - 29%
     - +7.01%
   * - SS/nmos_rvt
     - 75
     - -10
     - yes
     - 42.78
     - 8%
     - +7.68%
   * - SS/nmos_rvt
     - 75
     - +0
     - yes
     - 57.66
     - 6%
     - +7.84%
   * - SS/nmos_rvt
     - 75
     - +10
     - yes
     - 78.19
     - 4%
     - +7.95%
   * - SS/nmos_rvt
     - 100
     - -10
     - yes
     - 105.51
     - 3%
     - +6.53%
   * - SS/nmos_rvt
     - 100
     - +0
     - no
     - 141.15
     - 2%
     - +6.57%
   * - SS/nmos_rvt
     - 100
     - +10
     - yes
     - 189.27
     - 2%
     - +6.60%
   * - SS/nmos_rvt
     - 125
     - -10
     - yes
     - 240.15
     - 1%
     - +4.88%
   * - SS/nmos_rvt
     - 125
     - +0
     - no
     - 316.90
     - 1%
     - +4.89%
   * - SS/nmos_rvt
     - 125
     - +10
     - yes
     - 418.58
     - 1%
     - +4.88%
   * - SS/pmos_rvt
     - -40
     - -10
     - yes
     - 0.06
     - 0%
     - +4.72%
   * - SS/pmos_rvt
     - -40
     - +0
     - no
     - 0.10
     - 0%
     - +4.19%
   * - SS/pmos_rvt
     - -40
     - +10
     - yes
     - 0.16
     - 0%
     - +3.67%
   * - SS/pmos_rvt
     - 0
     - -10
     - yes
     - 1.61
     - 0%
     - +8.35%
   * - SS/pmos_rvt
     - 0
     - +0
     - no
     - 2.45
     - 0%
     - +7.88%
   * - SS/pmos_rvt
     - 0
     - +10
     - yes
     - 3.72
     - 0%
     - +7.42%
   * - SS/pmos_rvt
     - 25
     - -10
     - yes
     - 8.17
     - 0%
     - +7.94%
   * - SS/pmos_rvt
     - 25
     - +0
     - no
     - 11.99
     - 0%
     - +7.51%
   * - SS/pmos_rvt
     - 25
     - +10
     - yes
     - 17.59
     - 0%
     - +7.09%
   * - SS/pmos_rvt
     - 75
     - -10
     - yes
     - 109.38
     - 0%
     - +3.61%
   * - SS/pmos_rvt
     - 75
     - +0
     - yes
     - 151.81
     - 0%
     - +3.28%
   * - SS/pmos_rvt
     - 75
     - +10
     - yes
     - 210.69
     - 0%
     - +2.96%
   * - SS/pmos_rvt
     - 100
     - -10
     - yes
     - 314.02
     - 0%
     - +0.52%
   * - SS/pmos_rvt
     - 100
     - +0
     - no
     - 426.19
     - 0%
     - +0.26%
   * - SS/pmos_rvt
     - 100
     - +10
     - yes
     - 578.27
     - 0%
     - +0.02%
   * - SS/pmos_rvt
     - 125
     - -10
     - yes
     - 796.86
     - 0%
     - -2.76%
   * - SS/pmos_rvt
     - 125
     - +0
     - no
     - 1059.96
     - 0%
     - -2.93%
   * - SS/pmos_rvt
     - 125
     - +10
     - yes
     - 1409.30
     - 0%
     - -3.06%
   * - SS/nmos_lvt
     - -40
     - -10
     - yes
     - 4.08
     - 70%
     - +0.78%
   * - SS/nmos_lvt
     - -40
     - +0
     - no
     - 4.78
     - 59%
     - +1.06%
   * - SS/nmos_lvt
     - -40
     - +10
     - yes
     - 5.94
     - 46%
     - +1.36%
   * - SS/nmos_lvt
     - 0
     - -10
     - yes
     - 17.32
     - 17%
     - +7.91%
   * - SS/nmos_lvt
     - 0
     - +0
     - no
     - 24.55
     - 12%
     - +8.38%
   * - SS/nmos_lvt
     - 0
     - +10
     - yes
     - 35.46
     - 8%
     - +8.71%
   * - SS/nmos_lvt
     - 25
     - -10
     - yes
     - 52.54
     - 6%
     - +10.00%
   * - SS/nmos_lvt
     - 25
     - +0
     - no
     - 75.03
     - 4%
     - +10.16%
   * - SS/nmos_lvt
     - 25
     - +10
     - yes
     - 107.79
     - 3%
     - +10.26%
   * - SS/nmos_lvt
     - 75
     - -10
     - yes
     - 364.25
     - 1%
     - +8.95%
   * - SS/nmos_lvt
     - 75
     - +0
     - yes
     - 500.90
     - 1%
     - +8.95%
   * - SS/nmos_lvt
     - 75
     - +10
     - yes
     - 689.26
     - 0%
     - +8.94%
   * - SS/nmos_lvt
     - 100
     - -10
     - yes
     - 815.03
     - 0%
     - +7.32%
   * - SS/nmos_lvt
     - 100
     - +0
     - no
     - 1098.37
     - 0%
     - +7.30%
   * - SS/nmos_lvt
     - 100
     - +10
     - yes
     - 1480.56
     - 0%
     - +7.28%
   * - SS/nmos_lvt
     - 125
     - -10
     - yes
     - 1665.18
     - 0%
     - +5.43%
   * - SS/nmos_lvt
     - 125
     - +0
     - no
     - 2203.23
     - 0%
     - +5.41%
   * - SS/nmos_lvt
     - 125
     - +10
     - yes
     - 2915.28
     - 0%
     - +5.39%
   * - SS/pmos_lvt
     - -40
     - -10
     - yes
     - 1.18
     - 0%
     - +1.53%
   * - SS/pmos_lvt
     - -40
     - +0
     - no
     - 1.92
     - 0%
     - +1.34%
   * - SS/pmos_lvt
     - -40
     - +10
     - yes
     - 3.13
     - 0%
     - +1.13%
   * - SS/pmos_lvt
     - 0
     - -10
     - yes
     - 20.26
     - 0%
     - +7.48%
   * - SS/pmos_lvt
     - 0
     - +0
     - no
     - 30.74
     - 0%
     - +7.16%
   * - SS/pmos_lvt
     - 0
     - +10
     - yes
     - 46.64
     - 0%
     - +6.82%
   * - SS/pmos_lvt
     - 25
     - -10
     - yes
     - 83.59
     - 0%
     - +7.86%
   * - SS/pmos_lvt
     - 25
     - +0
     - no
     - 122.45
     - 0%
     - +7.49%
   * - SS/pmos_lvt
     - 25
     - +10
     - yes
     - 179.37
     - 0%
     - +7.11%
   * - SS/pmos_lvt
     - 75
     - -10
     - yes
     - 806.56
     - 0%
     - +4.22%
   * - SS/pmos_lvt
     - 75
     - +0
     - yes
     - 1116.81
     - 0%
     - +3.89%
   * - SS/pmos_lvt
     - 75
     - +10
     - yes
     - 1545.51
     - 0%
     - +3.58%
   * - SS/pmos_lvt
     - 100
     - -10
     - yes
     - 2024.27
     - 0%
     - +1.36%
   * - SS/pmos_lvt
     - 100
     - +0
     - no
     - 2737.33
     - 0%
     - +1.14%
   * - SS/pmos_lvt
     - 100
     - +10
     - yes
     - 3698.20
     - 0%
     - +0.97%
   * - SS/pmos_lvt
     - 125
     - -10
     - yes
     - 4549.18
     - 0%
     - -1.61%
   * - SS/pmos_lvt
     - 125
     - +0
     - no
     - 6020.78
     - 0%
     - -1.69%
   * - SS/pmos_lvt
     - 125
     - +10
     - yes
     - 7958.88
     - 0%
     - -1.72%
   * - SS/nmos_slvt
     - -40
     - -10
     - yes
     - 26.66
     - 9%
     - +2.54%
   * - SS/nmos_slvt
     - -40
     - +0
     - no
     - 41.43
     - 6%
     - +2.64%
   * - SS/nmos_slvt
     - -40
     - +10
     - yes
     - 65.31
     - 4%
     - +2.70%
   * - SS/nmos_slvt
     - 0
     - -10
     - yes
     - 187.50
     - 1%
     - +10.33%
   * - SS/nmos_slvt
     - 0
     - +0
     - no
     - 280.76
     - 1%
     - +10.38%
   * - SS/nmos_slvt
     - 0
     - +10
     - yes
     - 421.09
     - 1%
     - +10.41%
   * - SS/nmos_slvt
     - 25
     - -10
     - yes
     - 518.85
     - 1%
     - +11.71%
   * - SS/nmos_slvt
     - 25
     - +0
     - no
     - 753.07
     - 0%
     - +11.73%
   * - SS/nmos_slvt
     - 25
     - +10
     - yes
     - 1093.55
     - 0%
     - +11.73%
   * - SS/nmos_slvt
     - 75
     - -10
     - yes
     - 2707.98
     - 0%
     - +10.26%
   * - SS/nmos_slvt
     - 75
     - +0
     - yes
     - 3728.48
     - 0%
     - +10.25%
   * - SS/nmos_slvt
     - 75
     - +10
     - yes
     - 5133.05
     - 0%
     - +10.24%
   * - SS/nmos_slvt
     - 100
     - -10
     - yes
     - 5330.95
     - 0%
     - +8.50%
   * - SS/nmos_slvt
     - 100
     - +0
     - no
     - 7182.68
     - 0%
     - +8.48%
   * - SS/nmos_slvt
     - 100
     - +10
     - yes
     - 9675.34
     - 0%
     - +8.47%
   * - SS/nmos_slvt
     - 125
     - -10
     - yes
     - 9713.79
     - 0%
     - +6.47%
   * - SS/nmos_slvt
     - 125
     - +0
     - no
     - 12839.43
     - 0%
     - +6.45%
   * - SS/nmos_slvt
     - 125
     - +10
     - yes
     - 16964.37
     - 0%
     - +6.43%
   * - SS/pmos_slvt
     - -40
     - -10
     - yes
     - 23.94
     - 0%
     - -0.69%
   * - SS/pmos_slvt
     - -40
     - +0
     - no
     - 38.96
     - 0%
     - -1.01%
   * - SS/pmos_slvt
     - -40
     - +10
     - yes
     - 63.40
     - 0%
     - -1.37%
   * - SS/pmos_slvt
     - 0
     - -10
     - yes
     - 266.05
     - 0%
     - +5.29%
   * - SS/pmos_slvt
     - 0
     - +0
     - no
     - 402.84
     - 0%
     - +4.88%
   * - SS/pmos_slvt
     - 0
     - +10
     - yes
     - 609.73
     - 0%
     - +4.47%
   * - SS/pmos_slvt
     - 25
     - -10
     - yes
     - 884.21
     - 0%
     - +5.91%
   * - SS/pmos_slvt
     - 25
     - +0
     - no
     - 1291.13
     - 0%
     - +5.55%
   * - SS/pmos_slvt
     - 25
     - +10
     - yes
     - 1883.66
     - 0%
     - +5.23%
   * - SS/pmos_slvt
     - 75
     - -10
     - yes
     - 5991.63
     - 0%
     - +3.76%
   * - SS/pmos_slvt
     - 75
     - +0
     - yes
     - 8233.69
     - 0%
     - +3.75%
   * - SS/pmos_slvt
     - 75
     - +10
     - yes
     - 11292.47
     - 0%
     - +3.83%
   * - SS/pmos_slvt
     - 100
     - -10
     - yes
     - 12944.19
     - 0%
     - +2.01%
   * - SS/pmos_slvt
     - 100
     - +0
     - no
     - 17332.84
     - 0%
     - +2.19%
   * - SS/pmos_slvt
     - 100
     - +10
     - yes
     - 23151.93
     - 0%
     - +2.45%
   * - SS/pmos_slvt
     - 125
     - -10
     - yes
     - 25385.96
     - 0%
     - +0.08%
   * - SS/pmos_slvt
     - 125
     - +0
     - no
     - 33197.36
     - 0%
     - +0.40%
   * - SS/pmos_slvt
     - 125
     - +10
     - yes
     - 43282.39
     - 0%
     - +0.79%

Gate current far from the supply
--------------------------------

Gate current of one fin at V_gs = -3 V in the device's own terms, drain, source and body at 0 and 25 C, the sum of the channel and edge tunnelling currents (``igcs``, ``igcd``, ``igs`` and ``igd``). The tunnelling exponents of the VS model continue linearly past a fixed bias, so that no current can overflow.

.. list-table:: Gate current at 25 C, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_slvt, SS/nmos_rvt, SS/pmos_rvt, SS/nmos_lvt, SS/pmos_lvt, SS/nmos_slvt and SS/pmos_slvt
   :header-rows: 1

   * - card
     - VS (uA)
     - BSIM-CMG (uA)
   * - TT/nmos_rvt
     - -1.2
     - -24
   * - TT/pmos_rvt
     - -65.4
     - -279
   * - TT/pmos_lvt
     - -8.59
     - -297
   * - TT/pmos_slvt
     - -3.92
     - -317
   * - FF/pmos_slvt
     - -4.22
     - -337
   * - SS/nmos_rvt
     - -1.12
     - -22.5
   * - SS/pmos_rvt
     - -62.3
     - -261
   * - SS/nmos_lvt
     - -0.754
     - -11.3
   * - SS/pmos_lvt
     - -8.02
     - -278
   * - SS/nmos_slvt
     - -0.53
     - -6.06
   * - SS/pmos_slvt
     - -3.68
     - -296

C-V
---

C-V errors are relative, on the unseen C-V points at each V_ds, as median / 95th percentile. C_gd and C_dg carry the gate-drain charge of every switching edge.

.. list-table:: C-V errors, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - V_ds (V)
     - points
     - C_gg
     - C_gd
     - C_dg
     - C_dd
   * - TT/nmos_rvt
     - 0
     - 176
     - 1.73% / 4.28%
     - 2.45% / 4.28%
     - 2.45% / 5.24%
     - 2.98% / 27.76%
   * - TT/nmos_rvt
     - 0.35
     - 176
     - 1.73% / 15.49%
     - 2.45% / 22.54%
     - 2.45% / 13.81%
     - 2.45% / 5.16%
   * - TT/nmos_rvt
     - 0.7
     - 176
     - 1.73% / 23.22%
     - 2.46% / 3.25%
     - 2.45% / 17.54%
     - 2.20% / 2.45%
   * - TT/pmos_rvt
     - 0
     - 176
     - 0.70% / 4.54%
     - 1.46% / 4.18%
     - 1.47% / 4.17%
     - 1.06% / 23.36%
   * - TT/pmos_rvt
     - 0.35
     - 176
     - 1.00% / 9.23%
     - 1.54% / 15.13%
     - 2.54% / 10.22%
     - 0.72% / 4.82%
   * - TT/pmos_rvt
     - 0.7
     - 176
     - 1.56% / 16.00%
     - 1.49% / 10.06%
     - 2.84% / 9.31%
     - 0.72% / 4.25%
   * - TT/pmos_lvt
     - 0
     - 176
     - 1.35% / 5.05%
     - 1.87% / 4.48%
     - 1.97% / 4.33%
     - 4.11% / 24.50%
   * - TT/pmos_lvt
     - 0.35
     - 176
     - 1.38% / 9.27%
     - 1.85% / 17.72%
     - 1.93% / 10.59%
     - 0.97% / 8.41%
   * - TT/pmos_lvt
     - 0.7
     - 176
     - 1.52% / 17.26%
     - 1.77% / 15.72%
     - 2.96% / 9.52%
     - 0.97% / 6.53%
   * - TT/pmos_slvt
     - 0
     - 176
     - 1.65% / 5.24%
     - 2.78% / 4.52%
     - 2.78% / 4.78%
     - 7.73% / 26.98%
   * - TT/pmos_slvt
     - 0.35
     - 176
     - 2.73% / 8.80%
     - 3.05% / 22.65%
     - 3.27% / 12.04%
     - 0.94% / 10.86%
   * - TT/pmos_slvt
     - 0.7
     - 176
     - 3.14% / 17.50%
     - 2.91% / 21.98%
     - 4.53% / 10.51%
     - 0.84% / 9.41%
   * - FF/pmos_slvt
     - 0
     - 176
     - 2.68% / 7.14%
     - 2.79% / 6.72%
     - 2.72% / 6.79%
     - 8.69% / 29.71%
   * - FF/pmos_slvt
     - 0.385
     - 176
     - 3.73% / 13.02%
     - 3.48% / 39.99%
     - 2.93% / 12.21%
     - 0.62% / 9.30%
   * - FF/pmos_slvt
     - 0.77
     - 176
     - 4.74% / 25.41%
     - 3.15% / 30.70%
     - 2.66% / 11.69%
     - 0.62% / 13.90%
   * - SS/nmos_rvt
     - 0
     - 176
     - 1.43% / 3.02%
     - 2.09% / 3.36%
     - 2.09% / 4.18%
     - 2.62% / 25.40%
   * - SS/nmos_rvt
     - 0.315
     - 176
     - 1.43% / 11.86%
     - 2.11% / 11.62%
     - 2.09% / 12.77%
     - 2.62% / 10.55%
   * - SS/nmos_rvt
     - 0.63
     - 176
     - 1.47% / 17.39%
     - 2.13% / 3.28%
     - 2.09% / 16.45%
     - 2.46% / 2.62%
   * - SS/pmos_rvt
     - 0
     - 176
     - 0.51% / 3.08%
     - 1.03% / 2.86%
     - 1.04% / 3.07%
     - 1.32% / 20.83%
   * - SS/pmos_rvt
     - 0.315
     - 176
     - 0.79% / 7.29%
     - 1.03% / 7.06%
     - 1.48% / 9.96%
     - 1.12% / 9.53%
   * - SS/pmos_rvt
     - 0.63
     - 176
     - 1.04% / 11.26%
     - 1.06% / 6.45%
     - 4.94% / 9.18%
     - 1.12% / 2.84%
   * - SS/nmos_lvt
     - 0
     - 176
     - 1.94% / 3.40%
     - 2.87% / 3.51%
     - 2.97% / 4.49%
     - 5.82% / 27.08%
   * - SS/nmos_lvt
     - 0.315
     - 176
     - 1.94% / 12.02%
     - 2.98% / 18.72%
     - 2.97% / 13.35%
     - 3.40% / 13.77%
   * - SS/nmos_lvt
     - 0.63
     - 176
     - 1.94% / 19.80%
     - 2.97% / 3.54%
     - 2.97% / 16.77%
     - 2.84% / 3.40%
   * - SS/pmos_lvt
     - 0
     - 176
     - 0.95% / 3.65%
     - 1.34% / 3.22%
     - 1.38% / 3.17%
     - 3.70% / 22.13%
   * - SS/pmos_lvt
     - 0.315
     - 176
     - 1.09% / 7.48%
     - 1.20% / 8.72%
     - 1.47% / 10.26%
     - 1.47% / 13.26%
   * - SS/pmos_lvt
     - 0.63
     - 176
     - 1.17% / 12.11%
     - 1.25% / 10.32%
     - 5.66% / 9.51%
     - 1.47% / 4.70%
   * - SS/nmos_slvt
     - 0
     - 176
     - 2.26% / 4.36%
     - 2.37% / 4.33%
     - 3.40% / 4.59%
     - 10.83% / 28.18%
   * - SS/nmos_slvt
     - 0.315
     - 176
     - 2.40% / 12.57%
     - 3.82% / 23.80%
     - 3.82% / 12.96%
     - 4.23% / 16.60%
   * - SS/nmos_slvt
     - 0.63
     - 176
     - 2.40% / 21.03%
     - 3.82% / 7.04%
     - 4.62% / 16.45%
     - 3.48% / 4.24%
   * - SS/pmos_slvt
     - 0
     - 176
     - 1.13% / 4.01%
     - 1.76% / 3.36%
     - 1.80% / 3.30%
     - 6.90% / 24.03%
   * - SS/pmos_slvt
     - 0.315
     - 176
     - 1.81% / 7.47%
     - 1.74% / 9.42%
     - 1.98% / 11.30%
     - 1.71% / 16.28%
   * - SS/pmos_slvt
     - 0.63
     - 176
     - 1.72% / 12.11%
     - 1.80% / 14.12%
     - 6.01% / 10.09%
     - 1.71% / 6.49%

Safe operation
--------------

On every forward curve of the kit card's sweep, up to V_gs = VDD + 0.45 V and V_ds = VDD + 0.1 V, ``quvana.fit.safe`` compares the sign of g_m and of g_ds between neighbouring grid points with BSIM-CMG's, wherever BSIM-CMG's conductance exceeds 1% of the largest on that curve. BSIM-CMG itself has negative g_m in places, so the rule is a comparison. A card that breaks it fails its fit and the device gate.

.. list-table:: Signs of g_m and g_ds, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - intervals compared
     - sign differs
     - first difference
   * - TT/nmos_rvt
     - 8626
     - 0
     - -
   * - TT/pmos_rvt
     - 8702
     - 0
     - -
   * - TT/pmos_lvt
     - 8880
     - 0
     - -
   * - TT/pmos_slvt
     - 9063
     - 0
     - -
   * - FF/pmos_slvt
     - 10299
     - 0
     - -
   * - SS/nmos_rvt
     - 6924
     - 0
     - -
   * - SS/pmos_rvt
     - 7006
     - 0
     - -
   * - SS/nmos_lvt
     - 7087
     - 0
     - -
   * - SS/pmos_lvt
     - 7149
     - 0
     - -
   * - SS/nmos_slvt
     - 7236
     - 0
     - -
   * - SS/pmos_slvt
     - 7294
     - 0
     - -

What-if response
----------------

A fitted parameter must mean what its name says, because you change it to ask what a cell does. Each row changes the VS card and BSIM-CMG's card alike and gives the relative change of I_on (V_gs = V_ds = VDD, 25 C). The VS thermal velocity also sets the low-field mobility through eq. 12c, so its counterpart is BSIM-CMG's ``u0`` and ``vsat`` together. These are figures, not a gate.

.. list-table:: I_on changes at 25 C, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_slvt, SS/nmos_rvt, SS/pmos_rvt, SS/nmos_lvt, SS/pmos_lvt, SS/nmos_slvt and SS/pmos_slvt
   :header-rows: 1

   * - card
     - change
     - VS
     - VS I_on
     - BSIM-CMG
     - BSIM-CMG I_on
   * - TT/nmos_rvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -4.24%
     - u0 x 0.9 and vsat x 0.9
     - -6.76%
   * - TT/nmos_rvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -3.52%
     - vsat x 0.9
     - -3.67%
   * - TT/nmos_rvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -9.80%
     - phig moved 30 mV
     - -8.89%
   * - TT/nmos_rvt
     - series resistance removed
     - rs = rd = 0
     - +38.50%
     - rdsw = rdswmin = lrdsw = 0
     - +48.22%
   * - TT/pmos_rvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -6.30%
     - u0 x 0.9 and vsat x 0.9
     - -6.51%
   * - TT/pmos_rvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -0.95%
     - vsat x 0.9
     - -0.35%
   * - TT/pmos_rvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -10.55%
     - phig moved 30 mV
     - -9.46%
   * - TT/pmos_rvt
     - series resistance removed
     - rs = rd = 0
     - +49.21%
     - rdsw = rdswmin = lrdsw = 0
     - +56.19%
   * - TT/pmos_lvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -5.95%
     - u0 x 0.9 and vsat x 0.9
     - -6.12%
   * - TT/pmos_lvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -1.00%
     - vsat x 0.9
     - -0.42%
   * - TT/pmos_lvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -8.77%
     - phig moved 30 mV
     - -7.27%
   * - TT/pmos_lvt
     - series resistance removed
     - rs = rd = 0
     - +56.56%
     - rdsw = rdswmin = lrdsw = 0
     - +67.29%
   * - TT/pmos_slvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -5.51%
     - u0 x 0.9 and vsat x 0.9
     - -5.88%
   * - TT/pmos_slvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -1.27%
     - vsat x 0.9
     - -0.45%
   * - TT/pmos_slvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -7.44%
     - phig moved 30 mV
     - -5.54%
   * - TT/pmos_slvt
     - series resistance removed
     - rs = rd = 0
     - +60.47%
     - rdsw = rdswmin = lrdsw = 0
     - +77.10%
   * - FF/pmos_slvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -4.89%
     - u0 x 0.9 and vsat x 0.9
     - -5.11%
   * - FF/pmos_slvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -0.90%
     - vsat x 0.9
     - -0.41%
   * - FF/pmos_slvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -6.15%
     - phig moved 30 mV
     - -4.16%
   * - FF/pmos_slvt
     - series resistance removed
     - rs = rd = 0
     - +85.87%
     - rdsw = rdswmin = lrdsw = 0
     - +115.35%
   * - SS/nmos_rvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -4.56%
     - u0 x 0.9 and vsat x 0.9
     - -7.31%
   * - SS/nmos_rvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -3.73%
     - vsat x 0.9
     - -3.60%
   * - SS/nmos_rvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -12.62%
     - phig moved 30 mV
     - -12.17%
   * - SS/nmos_rvt
     - series resistance removed
     - rs = rd = 0
     - +29.82%
     - rdsw = rdswmin = lrdsw = 0
     - +35.46%
   * - SS/pmos_rvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -6.97%
     - u0 x 0.9 and vsat x 0.9
     - -7.34%
   * - SS/pmos_rvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -1.02%
     - vsat x 0.9
     - -0.30%
   * - SS/pmos_rvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -13.24%
     - phig moved 30 mV
     - -12.68%
   * - SS/pmos_rvt
     - series resistance removed
     - rs = rd = 0
     - +33.16%
     - rdsw = rdswmin = lrdsw = 0
     - +36.98%
   * - SS/nmos_lvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -3.89%
     - u0 x 0.9 and vsat x 0.9
     - -7.05%
   * - SS/nmos_lvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -4.30%
     - vsat x 0.9
     - -3.93%
   * - SS/nmos_lvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -9.95%
     - phig moved 30 mV
     - -9.18%
   * - SS/nmos_lvt
     - series resistance removed
     - rs = rd = 0
     - +31.36%
     - rdsw = rdswmin = lrdsw = 0
     - +41.18%
   * - SS/pmos_lvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -6.49%
     - u0 x 0.9 and vsat x 0.9
     - -6.90%
   * - SS/pmos_lvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -1.28%
     - vsat x 0.9
     - -0.41%
   * - SS/pmos_lvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -10.79%
     - phig moved 30 mV
     - -9.75%
   * - SS/pmos_lvt
     - series resistance removed
     - rs = rd = 0
     - +38.85%
     - rdsw = rdswmin = lrdsw = 0
     - +45.44%
   * - SS/nmos_slvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -3.62%
     - u0 x 0.9 and vsat x 0.9
     - -6.89%
   * - SS/nmos_slvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -4.49%
     - vsat x 0.9
     - -4.02%
   * - SS/nmos_slvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -8.27%
     - phig moved 30 mV
     - -7.24%
   * - SS/nmos_slvt
     - series resistance removed
     - rs = rd = 0
     - +32.23%
     - rdsw = rdswmin = lrdsw = 0
     - +45.78%
   * - SS/pmos_slvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -5.96%
     - u0 x 0.9 and vsat x 0.9
     - -6.59%
   * - SS/pmos_slvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -1.67%
     - vsat x 0.9
     - -0.47%
   * - SS/pmos_slvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -8.92%
     - phig moved 30 mV
     - -7.44%
   * - SS/pmos_slvt
     - series resistance removed
     - rs = rd = 0
     - +42.70%
     - rdsw = rdswmin = lrdsw = 0
     - +53.17%

Low-field mobility at 25 C, from eq. 12c of the VS card and ``u0`` of the kit card:

.. list-table:: Mobility at 25 C, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_slvt, SS/nmos_rvt, SS/pmos_rvt, SS/nmos_lvt, SS/pmos_lvt, SS/nmos_slvt and SS/pmos_slvt
   :header-rows: 1

   * - card
     - VS mu_0 (cm^2/Vs)
     - BSIM-CMG u0 (cm^2/Vs)
   * - TT/nmos_rvt
     - 232
     - 252
   * - TT/pmos_rvt
     - 76
     - 209
   * - TT/pmos_lvt
     - 124
     - 227
   * - TT/pmos_slvt
     - 87
     - 237
   * - FF/pmos_slvt
     - 101
     - 247
   * - SS/nmos_rvt
     - 185
     - 242
   * - SS/pmos_rvt
     - 66
     - 199
   * - SS/nmos_lvt
     - 221
     - 273
   * - SS/pmos_lvt
     - 105
     - 217
   * - SS/nmos_slvt
     - 263
     - 293
   * - SS/pmos_slvt
     - 109
     - 227

Ring oscillators
----------------

``quvana.char.ring`` runs one ring oscillator of kit cells at each corner, once with the VS cards and once with BSIM-CMG, and compares the periods. The cards column names the cards that the cell's flavour selects at that corner and the card file that the ring ran, which ``make cards`` writes from the committed cards.

.. list-table:: Ring oscillator periods at tt, ff and ss
   :header-rows: 1

   * - corner
     - cell
     - cards
     - stages
     - fanout
     - VDD (V)
     - temperature (C)
     - VS period (ps)
     - BSIM-CMG period (ps)
     - error
     - limit
     - verdict
   * - tt
     - INVx1_ASAP7_75t_R
     - TT nmos_rvt, pmos_rvt in ``build/models/asap7/7nm_TT_vs.pm``
     - 17
     - 3
     - 0.7
     - 25
     - 496.21
     - 498.09
     - -0.38%
     - 5.00%
     - pass
   * - ff
     - INVx1_ASAP7_75t_R
     - not run: FF/nmos_rvt and FF/pmos_rvt not fitted
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
   * - ss
     - INVx1_ASAP7_75t_R
     - SS nmos_rvt, pmos_rvt in ``build/models/asap7/7nm_SS_vs.pm``
     - 17
     - 3
     - 0.63
     - 100
     - 756.18
     - 761.29
     - -0.67%
     - 5.00%
     - pass

.. list-table:: Ring oscillator runs at tt, ff and ss
   :header-rows: 1

   * - corner
     - command
   * - tt
     - ``python -m quvana.char.ring --kit asap7 --corner tt``
   * - ss
     - ``python -m quvana.char.ring --kit asap7 --corner ss``

Stages, budgets and benchmark
-----------------------------

Each stage is an lmfit ``Minimizer`` with the trust-region method ``least_squares`` and an evaluation budget by count (``max_nfev``); a stage that ends without converging within its budget fails the card. Stages before the joint refinement see every fourth fit point of each current group; C-V groups keep every fit point. Channel current residuals are relative above V_T and log ratios below it; leakage residuals are differences of asinh(I/1e-16 A), which equal log ratios above the current floor and keep a slope where the model's sign differs from BSIM-CMG's. Every fit starts from the table's defaults.

.. list-table:: Stages of TT/nmos_rvt, fitted at -40, 0, 25, 100 and 125 C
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
     - 34
     - 500
     - 90
     - 4.55 to 0.083
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, vt0, n0
     - 166
     - 500
     - 90
     - 0.0736 to 0.00057
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 72
     - 0.0101 to 0.00507
   * - gidl
     - agidl, bgidl, egidl
     - 62
     - 400
     - 52
     - 4.21 to 1.48e-08
   * - gate
     - aigc, bigc, cigc, pigcd
     - 134
     - 200
     - 45
     - 0.0703 to 0.00203
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 324
     - 300
     - 35
     - 0.156 to 0.0347
   * - resistance
     - rs
     - 142
     - 200
     - 16
     - 0.0117 to 0.00654
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - 1581
     - 700
     - 149
     - 0.253 to 0.00333
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 8094
     - 3000
     - 938
     - 0.1 to 0.017

.. list-table:: Stages of TT/pmos_rvt, fitted at -40, 0, 25, 100 and 125 C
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
     - 35
     - 500
     - 105
     - 6.41 to 0.0293
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, vt0, n0
     - 166
     - 500
     - 90
     - 0.0341 to 0.00168
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 72
     - 0.00227 to 0.000995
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
     - 62
     - 1.87 to 0.00107
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 324
     - 300
     - 50
     - 2.23 to 0.119
   * - resistance
     - rs
     - 143
     - 200
     - 14
     - 0.0115 to 0.00783
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - 1530
     - 700
     - 132
     - 0.851 to 0.00605
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 8097
     - 3000
     - 273
     - 0.0164 to 0.0139

.. list-table:: Stages of TT/pmos_lvt, fitted at -40, 0, 25, 100 and 125 C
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
     - 113
     - 0.00622 to 0.000144
   * - channel_low
     - vt0, n0, lambda, ua, eu
     - 34
     - 500
     - 98
     - 6.89 to 0.0251
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, vt0, n0
     - 168
     - 500
     - 99
     - 0.0314 to 0.00184
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 72
     - 0.00272 to 0.00112
   * - gidl
     - agidl, bgidl, egidl
     - 4
     - 400
     - 106
     - 14.8 to 1.67e-11
   * - gate
     - aigc, bigc, cigc, pigcd
     - 163
     - 200
     - 50
     - 2.71 to 0.0015
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 313
     - 300
     - 55
     - 2.25 to 1.76e-13
   * - resistance
     - rs
     - 146
     - 200
     - 14
     - 0.01 to 0.0081
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - 1523
     - 700
     - 306
     - 0.789 to 0.0071
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 8134
     - 3000
     - 706
     - 0.019 to 0.0157

.. list-table:: Stages of TT/pmos_slvt, fitted at -40, 0, 25, 100 and 125 C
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
     - 0.0153 to 0.000155
   * - channel_low
     - vt0, n0, lambda, ua, eu
     - 35
     - 500
     - 79
     - 7.01 to 0.0249
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, vt0, n0
     - 171
     - 500
     - 99
     - 0.0381 to 0.00202
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 72
     - 0.00288 to 0.00115
   * - gidl
     - agidl, bgidl, egidl
     - 3
     - 400
     - 149
     - 17.9 to 1.1e-29
   * - gate
     - aigc, bigc, cigc, pigcd
     - 166
     - 200
     - 55
     - 3.15 to 0.00321
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 313
     - 300
     - 50
     - 2.73 to 2.52e-13
   * - resistance
     - rs
     - 160
     - 200
     - 12
     - 0.0133 to 0.0113
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - 1536
     - 700
     - 314
     - 0.889 to 0.00762
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 8172
     - 3000
     - 625
     - 0.0238 to 0.0197

.. list-table:: Stages of FF/pmos_slvt, fitted at -40, 0, 25, 100 and 125 C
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
     - 116
     - 0.0375 to 0.000434
   * - channel_low
     - vt0, n0, lambda, ua, eu
     - 36
     - 500
     - 66
     - 2.68 to 0.0186
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, vt0, n0
     - 192
     - 500
     - 99
     - 0.0457 to 0.00286
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 8
     - 0.00237 to 0.00237
   * - gidl
     - agidl, bgidl, egidl
     - 3
     - 400
     - 158
     - 10.1 to 4.91e-27
   * - gate
     - aigc, bigc, cigc, pigcd
     - 189
     - 200
     - 50
     - 2.79 to 0.00471
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 344
     - 300
     - 50
     - 2.62 to 1.33e-12
   * - resistance
     - rs
     - 183
     - 200
     - 14
     - 0.0226 to 0.0159
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - 1760
     - 700
     - 122
     - 0.857 to 0.0104
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 9104
     - 3000
     - 703
     - 0.0405 to 0.0296

.. list-table:: Stages of SS/nmos_rvt, fitted at -40, 0, 25, 100 and 125 C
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
     - 0.0214 to 9.14e-05
   * - channel_low
     - vt0, n0, lambda, ua, eu
     - 33
     - 500
     - 154
     - 3.63 to 0.0873
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, vt0, n0
     - 154
     - 500
     - 99
     - 0.0783 to 0.000401
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 72
     - 0.00793 to 0.00375
   * - gidl
     - agidl, bgidl, egidl
     - 61
     - 400
     - 48
     - 3.79 to 2.4e-08
   * - gate
     - aigc, bigc, cigc, pigcd
     - 122
     - 200
     - 50
     - 0.124 to 0.00124
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 285
     - 300
     - 35
     - 0.206 to 0.0437
   * - resistance
     - rs
     - 122
     - 200
     - 14
     - 0.00551 to 0.00415
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - 1527
     - 700
     - 115
     - 0.221 to 0.00307
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7558
     - 3000
     - 859
     - 0.0189 to 0.0117

.. list-table:: Stages of SS/pmos_rvt, fitted at -40, 0, 25, 100 and 125 C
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
     - 79
     - 0.00687 to 0.0001
   * - channel_low
     - vt0, n0, lambda, ua, eu
     - 32
     - 500
     - 104
     - 5.1 to 0.0361
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, vt0, n0
     - 155
     - 500
     - 90
     - 0.041 to 0.00147
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 68
     - 0.00196 to 0.000991
   * - gidl
     - agidl, bgidl, egidl
     - 6
     - 400
     - 106
     - 16.6 to 1.53e-11
   * - gate
     - aigc, bigc, cigc, pigcd
     - 139
     - 200
     - 50
     - 2.16 to 0.00152
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 338
     - 300
     - 60
     - 2.42 to 0.123
   * - resistance
     - rs
     - 127
     - 200
     - 12
     - 0.00489 to 0.00431
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - 1394
     - 700
     - 123
     - 0.808 to 0.00506
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7565
     - 3000
     - 351
     - 0.0132 to 0.0103

.. list-table:: Stages of SS/nmos_lvt, fitted at -40, 0, 25, 100 and 125 C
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
     - 94
     - 0.00283 to 0.000104
   * - channel_low
     - vt0, n0, lambda, ua, eu
     - 35
     - 500
     - 61
     - 4.41 to 0.0822
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, vt0, n0
     - 156
     - 500
     - 81
     - 0.0753 to 0.0015
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 72
     - 0.0095 to 0.00505
   * - gidl
     - agidl, bgidl, egidl
     - 53
     - 400
     - 24
     - 0.0186 to 4.24e-10
   * - gate
     - aigc, bigc, cigc, pigcd
     - 269
     - 200
     - 45
     - 0.163 to 0.00243
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 248
     - 300
     - 25
     - 0.0113 to 6.61e-14
   * - resistance
     - rs
     - 133
     - 200
     - 14
     - 0.00842 to 0.00658
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - 1492
     - 700
     - 112
     - 0.231 to 0.00598
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7598
     - 3000
     - 899
     - 0.922 to 0.0156

.. list-table:: Stages of SS/pmos_lvt, fitted at -40, 0, 25, 100 and 125 C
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
     - 89
     - 0.00139 to 0.00011
   * - channel_low
     - vt0, n0, lambda, ua, eu
     - 34
     - 500
     - 78
     - 5.58 to 0.035
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, vt0, n0
     - 156
     - 500
     - 90
     - 0.0351 to 0.00147
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 72
     - 0.00221 to 0.00109
   * - gidl
     - agidl, bgidl, egidl
     - 4
     - 400
     - 143
     - 20.7 to 3.46e-13
   * - gate
     - aigc, bigc, cigc, pigcd
     - 149
     - 200
     - 50
     - 3.02 to 0.00145
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 319
     - 300
     - 55
     - 2.32 to 1.35e-13
   * - resistance
     - rs
     - 133
     - 200
     - 12
     - 0.00653 to 0.00608
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - 1454
     - 700
     - 155
     - 0.788 to 0.00589
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7601
     - 3000
     - 980
     - 0.0147 to 0.0117

.. list-table:: Stages of SS/nmos_slvt, fitted at -40, 0, 25, 100 and 125 C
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
     - 89
     - 0.00281 to 0.000114
   * - channel_low
     - vt0, n0, lambda, ua, eu
     - 35
     - 500
     - 60
     - 4.64 to 0.0793
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, vt0, n0
     - 158
     - 500
     - 81
     - 0.0791 to 0.00142
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 72
     - 0.0114 to 0.00607
   * - gidl
     - agidl, bgidl, egidl
     - 47
     - 400
     - 37
     - 0.538 to 7.36e-09
   * - gate
     - aigc, bigc, cigc, pigcd
     - 137
     - 200
     - 45
     - 0.233 to 0.00341
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 281
     - 300
     - 35
     - 0.12 to 6.52e-14
   * - resistance
     - rs
     - 146
     - 200
     - 16
     - 0.0132 to 0.00928
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - 1528
     - 700
     - 116
     - 0.239 to 0.00662
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7633
     - 3000
     - 743
     - 2.08 to 0.0193

.. list-table:: Stages of SS/pmos_slvt, fitted at -40, 0, 25, 100 and 125 C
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
     - 91
     - 0.00628 to 0.000119
   * - channel_low
     - vt0, n0, lambda, ua, eu
     - 34
     - 500
     - 85
     - 5.71 to 0.0332
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, vt0, n0
     - 158
     - 500
     - 99
     - 0.0403 to 0.00167
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 72
     - 0.00254 to 0.00125
   * - gidl
     - agidl, bgidl, egidl
     - 2
     - 400
     - 152
     - 28.8 to 3.26e-18
   * - gate
     - aigc, bigc, cigc, pigcd
     - 152
     - 200
     - 63
     - 3.52 to 0.00228
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 297
     - 300
     - 50
     - 2.85 to 1.35e-13
   * - resistance
     - rs
     - 146
     - 200
     - 12
     - 0.0101 to 0.00906
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, tgidl, igt
     - 1432
     - 700
     - 181
     - 0.839 to 0.00661
   * - joint
     - cins, cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7637
     - 3000
     - 1181
     - 0.0183 to 0.0153

The budgets are counts, and every stage run took at most half its budget. The fit times one model evaluation (the median of five, after one untimed call) over each stage's points at the table's defaults, as ``python -m quvana.fit.benchmark`` does. It writes the time over the whole fit set and the worst case, the time a card would take if every stage spent its whole budget at the measured speed, to its run log, and this table takes them from there. A refit of two cards is allotted 30 minutes of CPU time in CI, one process a card, so each card's worst case is set against 900 s; ``python -m quvana.fit.benchmark`` exits 1 past it. An evaluation costs mostly its fixed per-call time, so every fourth point saves less than its share. The times change from run to run and machine to machine, and the budgets and evaluations used do not.

.. list-table:: Budgets and timings, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - fit points
     - one evaluation over the fit set (ms)
     - budget of the stages run (evaluations)
     - evaluations used
     - worst case (s)
     - allotment (s)
   * - TT/nmos_rvt
     - 7483
     - 134.6
     - 6400
     - 1598
     - 490
     - 900
   * - TT/pmos_rvt
     - 7487
     - 129.4
     - 6400
     - 996
     - 522
     - 900
   * - TT/pmos_lvt
     - 7561
     - 141.5
     - 6400
     - 1619
     - 527
     - 900
   * - TT/pmos_slvt
     - 7635
     - 142.7
     - 6400
     - 1566
     - 542
     - 900
   * - FF/pmos_slvt
     - 8560
     - 159.7
     - 6400
     - 1386
     - 546
     - 900
   * - SS/nmos_rvt
     - 6949
     - 129.6
     - 6400
     - 1557
     - 528
     - 900
   * - SS/pmos_rvt
     - 6960
     - 118.8
     - 6400
     - 1043
     - 476
     - 900
   * - SS/nmos_lvt
     - 7029
     - 125.5
     - 6400
     - 1427
     - 539
     - 900
   * - SS/pmos_lvt
     - 7032
     - 136.9
     - 6400
     - 1724
     - 499
     - 900
   * - SS/nmos_slvt
     - 7102
     - 130.4
     - 6400
     - 1294
     - 514
     - 900
   * - SS/pmos_slvt
     - 7105
     - 126.5
     - 6400
     - 1986
     - 524
     - 900

.. list-table:: Timing runs, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - run log
     - command that timed it
   * - TT/nmos_rvt (``build/fit/TT/nmos_rvt.run.json``), TT/pmos_rvt (``build/fit/TT/pmos_rvt.run.json``), TT/pmos_lvt (``build/fit/TT/pmos_lvt.run.json``) and TT/pmos_slvt (``build/fit/TT/pmos_slvt.run.json``)
     - ``python -m quvana.fit --process TT --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7 -j 8``
   * - FF/pmos_slvt (``build/fit/FF/pmos_slvt.run.json``)
     - ``python -m quvana.fit --process FF --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7 -j 8``
   * - SS/nmos_rvt (``build/fit/SS/nmos_rvt.run.json``), SS/pmos_rvt (``build/fit/SS/pmos_rvt.run.json``), SS/nmos_lvt (``build/fit/SS/nmos_lvt.run.json``), SS/pmos_lvt (``build/fit/SS/pmos_lvt.run.json``), SS/nmos_slvt (``build/fit/SS/nmos_slvt.run.json``) and SS/pmos_slvt (``build/fit/SS/pmos_slvt.run.json``)
     - ``python -m quvana.fit --process SS --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7 -j 8``

Parameters held or tied
-----------------------

- The length terms of eqs. 3 and 4 of the reference paper (dvt0, dn0, deta, dnd) stay at zero, their long-channel values, because every kit device has L = 20 nm: V_T0, n0, eta0 and nd carry the one length.
- The band-tail term of eq. 2c is held at phitail = 0 on every card of this page, and it stays inactive from -40 to 125 C.
- The temperature laws of eq. 12 (dvtt, vtht, ute, vsatt, beta2t) and the leakage temperature terms (tgidl, igt) stay at their table defaults when a single temperature is swept; every card of this page was swept at several.
- rd follows rs, because the kit cards' series resistance is symmetric (rdsmod = 0).
- Every stage before the resistance stage fits the intrinsic sweep with rs = rd = 0; the resistance stage fits rs alone on the kit card's sweep, and the joint refinement fits both sweeps with every intrinsic parameter shared.
- GISL shares agidl, bgidl and egidl with GIDL, and is fitted through GIDL only: BSIM-CMG's igisl is zero at every V_ds >= 0 point.

Every fitted parameter within 1% of its range from a bound, rs against its measured range. A parameter on its bound is stepped 1% of its range inward and one inside it is moved halfway to the bound; the change of the joint cost says whether the bound holds the data back.

.. list-table:: Parameters near a bound, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - parameter
     - value
     - bound
     - distance
     - joint cost
     - verdict
   * - TT/nmos_rvt
     - vth
     - 1.7e+05
     - upper 1.701e+05
     - 0.13%
     - 0.0170429 to 0.0170433
     - minimum inside
   * - TT/nmos_rvt
     - ua
     - 0.006951
     - lower 0
     - 0.14%
     - 0.0170429 to 0.021267
     - minimum inside
   * - TT/nmos_rvt
     - theta
     - 0
     - lower 0
     - on
     - 0.0170429 to 0.0172427
     - holds it back
   * - TT/nmos_rvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.0170429 to 0.0170539
     - holds it back
   * - TT/nmos_rvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.0170429 to 0.0170582
     - holds it back
   * - TT/nmos_rvt
     - cdsb
     - 5.527e-19
     - lower 0
     - 0.55%
     - 0.0170429 to 0.0171646
     - minimum inside
   * - TT/nmos_rvt
     - agidl
     - 0.0003277
     - lower 0
     - 0.03%
     - 0.0170429 to 0.0194444
     - minimum inside
   * - TT/nmos_rvt
     - bgidl
     - 0.02993
     - lower 0
     - 0.60%
     - 0.0170429 to 0.0172956
     - minimum inside
   * - TT/nmos_rvt
     - aigc
     - 783
     - lower 0
     - 0.78%
     - 0.0170429 to 0.0199638
     - minimum inside
   * - TT/nmos_rvt
     - pigcd
     - 0.01
     - lower 0.01
     - on
     - 0.0170429 to 0.0170439
     - holds it back
   * - TT/nmos_rvt
     - aigsd
     - 3.309e-06
     - lower 0
     - 0.33%
     - 0.0170429 to 0.0204097
     - minimum inside
   * - TT/pmos_rvt
     - nd
     - 0.0001919
     - lower 0
     - 0.04%
     - 0.0138595 to 0.0138594
     - pulls it toward the bound
   * - TT/pmos_rvt
     - beta1
     - 10
     - upper 10
     - on
     - 0.0138595 to 0.0138607
     - holds it back
   * - TT/pmos_rvt
     - ua
     - 0
     - lower 0
     - on
     - 0.0138595 to 0.0198217
     - holds it back
   * - TT/pmos_rvt
     - theta
     - 0
     - lower 0
     - on
     - 0.0138595 to 0.0140404
     - holds it back
   * - TT/pmos_rvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.0138595 to 0.0138656
     - holds it back
   * - TT/pmos_rvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.0138595 to 0.0138645
     - holds it back
   * - TT/pmos_rvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - on
     - 0.0138595 to 0.0138647
     - holds it back
   * - TT/pmos_rvt
     - cdsb
     - 2.459e-19
     - lower 0
     - 0.25%
     - 0.0138595 to 0.0138838
     - minimum inside
   * - TT/pmos_rvt
     - agidl
     - 0.0006926
     - lower 0
     - 0.07%
     - 0.0138595 to 0.0162594
     - minimum inside
   * - TT/pmos_lvt
     - nd
     - 9.754e-05
     - lower 0
     - 0.02%
     - 0.0157445 to 0.0157439
     - pulls it toward the bound
   * - TT/pmos_lvt
     - beta1
     - 9.998
     - upper 10
     - 0.02%
     - 0.0157445 to 0.0157445
     - pulls it toward the bound
   * - TT/pmos_lvt
     - beta2
     - 1.286
     - lower 1.2
     - 0.46%
     - 0.0157445 to 0.0158028
     - minimum inside
   * - TT/pmos_lvt
     - theta
     - 0
     - lower 0
     - on
     - 0.0157445 to 0.0159025
     - holds it back
   * - TT/pmos_lvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.0157445 to 0.0157492
     - holds it back
   * - TT/pmos_lvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.0157445 to 0.015751
     - holds it back
   * - TT/pmos_lvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - on
     - 0.0157445 to 0.0157498
     - holds it back
   * - TT/pmos_lvt
     - cdsb
     - 3.072e-19
     - lower 0
     - 0.31%
     - 0.0157445 to 0.0157811
     - minimum inside
   * - TT/pmos_lvt
     - agidl
     - 0.0006719
     - lower 0
     - 0.07%
     - 0.0157445 to 0.0181408
     - minimum inside
   * - TT/pmos_slvt
     - nd
     - 0.004526
     - lower 0
     - 0.91%
     - 0.0197476 to 0.0199596
     - minimum inside
   * - TT/pmos_slvt
     - beta2
     - 1.2
     - lower 1.2
     - 0.00%
     - 0.0197476 to 0.0197476
     - pulls it toward the bound
   * - TT/pmos_slvt
     - ua
     - 0.0007772
     - lower 0
     - 0.02%
     - 0.0197476 to 0.0197485
     - minimum inside
   * - TT/pmos_slvt
     - theta
     - 0.01506
     - lower 0
     - 0.15%
     - 0.0197476 to 0.0197487
     - minimum inside
   * - TT/pmos_slvt
     - thetasat
     - 7.61e-07
     - lower 0
     - 0.00%
     - 0.0197476 to 0.0197476
     - pulls it toward the bound
   * - TT/pmos_slvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.0197476 to 0.0197546
     - holds it back
   * - TT/pmos_slvt
     - vtht
     - -0.999
     - lower -1
     - 0.03%
     - 0.0197476 to 0.0197475
     - pulls it toward the bound
   * - TT/pmos_slvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - on
     - 0.0197476 to 0.0197571
     - holds it back
   * - TT/pmos_slvt
     - cdsb
     - 4.092e-19
     - lower 0
     - 0.41%
     - 0.0197476 to 0.0198102
     - minimum inside
   * - TT/pmos_slvt
     - agidl
     - 0.0008271
     - lower 0
     - 0.08%
     - 0.0197476 to 0.0221435
     - minimum inside
   * - FF/pmos_slvt
     - nd
     - 0.003545
     - lower 0
     - 0.71%
     - 0.0296036 to 0.0297387
     - minimum inside
   * - FF/pmos_slvt
     - vth
     - 1.7e+05
     - upper 1.701e+05
     - 0.08%
     - 0.0296036 to 0.0296033
     - pulls it toward the bound
   * - FF/pmos_slvt
     - beta1
     - 10
     - upper 10
     - on
     - 0.0296036 to 0.0296066
     - holds it back
   * - FF/pmos_slvt
     - beta2
     - 1.2
     - lower 1.2
     - on
     - 0.0296036 to 0.030755
     - holds it back
   * - FF/pmos_slvt
     - ua
     - 0
     - lower 0
     - on
     - 0.0296036 to 35.6747
     - holds it back
   * - FF/pmos_slvt
     - eu
     - 2.992
     - upper 3
     - 0.27%
     - 0.0296036 to 0.0296036
     - minimum inside
   * - FF/pmos_slvt
     - thetasat
     - 0.001307
     - lower 0
     - 0.00%
     - 0.0296036 to 0.0296036
     - pulls it toward the bound
   * - FF/pmos_slvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.0296036 to 0.0296142
     - holds it back
   * - FF/pmos_slvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - on
     - 0.0296036 to 0.029613
     - holds it back
   * - FF/pmos_slvt
     - cdsb
     - 3.932e-19
     - lower 0
     - 0.39%
     - 0.0296036 to 0.0296552
     - minimum inside
   * - FF/pmos_slvt
     - agidl
     - 0.001398
     - lower 0
     - 0.14%
     - 0.0296036 to 0.0320034
     - minimum inside
   * - SS/nmos_rvt
     - ua
     - 0.003655
     - lower 0
     - 0.07%
     - 0.0117268 to 0.0143537
     - minimum inside
   * - SS/nmos_rvt
     - theta
     - 0
     - lower 0
     - on
     - 0.0117268 to 0.0119485
     - holds it back
   * - SS/nmos_rvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.0117268 to 0.0117401
     - holds it back
   * - SS/nmos_rvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.0117268 to 0.0117381
     - holds it back
   * - SS/nmos_rvt
     - cdsb
     - 4.978e-19
     - lower 0
     - 0.50%
     - 0.0117268 to 0.0118399
     - minimum inside
   * - SS/nmos_rvt
     - agidl
     - 0.0002454
     - lower 0
     - 0.02%
     - 0.0117268 to 0.0141285
     - minimum inside
   * - SS/nmos_rvt
     - bgidl
     - 0.03744
     - lower 0
     - 0.75%
     - 0.0117268 to 0.0120036
     - minimum inside
   * - SS/nmos_rvt
     - aigc
     - 860.6
     - lower 0
     - 0.86%
     - 0.0117268 to 0.0149244
     - minimum inside
   * - SS/nmos_rvt
     - pigcd
     - 0.01
     - lower 0.01
     - on
     - 0.0117268 to 0.0117276
     - holds it back
   * - SS/nmos_rvt
     - aigsd
     - 3.096e-06
     - lower 0
     - 0.31%
     - 0.0117268 to 0.0153353
     - minimum inside
   * - SS/pmos_rvt
     - nd
     - 3.792e-05
     - lower 0
     - 0.01%
     - 0.010297 to 0.010297
     - pulls it toward the bound
   * - SS/pmos_rvt
     - ua
     - 0
     - lower 0
     - on
     - 0.010297 to 0.100036
     - holds it back
   * - SS/pmos_rvt
     - theta
     - 0
     - lower 0
     - on
     - 0.010297 to 0.0105269
     - holds it back
   * - SS/pmos_rvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.010297 to 0.0103104
     - holds it back
   * - SS/pmos_rvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.010297 to 0.0103007
     - holds it back
   * - SS/pmos_rvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - 0.00%
     - 0.010297 to 0.010297
     - pulls it toward the bound
   * - SS/pmos_rvt
     - cdsb
     - 2.252e-19
     - lower 0
     - 0.23%
     - 0.010297 to 0.0103202
     - minimum inside
   * - SS/pmos_rvt
     - agidl
     - 0.0005917
     - lower 0
     - 0.06%
     - 0.010297 to 0.0126963
     - minimum inside
   * - SS/nmos_lvt
     - ua
     - 0.005571
     - lower 0
     - 0.11%
     - 0.0155751 to 0.0190838
     - minimum inside
   * - SS/nmos_lvt
     - theta
     - 0
     - lower 0
     - on
     - 0.0155751 to 0.0157876
     - holds it back
   * - SS/nmos_lvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.0155751 to 0.0155867
     - holds it back
   * - SS/nmos_lvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.0155751 to 0.0155902
     - holds it back
   * - SS/nmos_lvt
     - cdsb
     - 6.724e-19
     - lower 0
     - 0.67%
     - 0.0155751 to 0.015773
     - minimum inside
   * - SS/nmos_lvt
     - agidl
     - 0.0002453
     - lower 0
     - 0.02%
     - 0.0155751 to 0.0179773
     - minimum inside
   * - SS/nmos_lvt
     - bgidl
     - 0.03726
     - lower 0
     - 0.75%
     - 0.0155751 to 0.0158495
     - minimum inside
   * - SS/nmos_lvt
     - aigc
     - 861.1
     - lower 0
     - 0.86%
     - 0.0155751 to 0.0188828
     - minimum inside
   * - SS/nmos_lvt
     - pigcd
     - 0.01
     - lower 0.01
     - on
     - 0.0155751 to 0.0155761
     - holds it back
   * - SS/nmos_lvt
     - aigsd
     - 3.097e-06
     - lower 0
     - 0.31%
     - 0.0155751 to 0.0191813
     - minimum inside
   * - SS/pmos_lvt
     - nd
     - 4.456e-05
     - lower 0
     - 0.01%
     - 0.0117403 to 0.0117402
     - pulls it toward the bound
   * - SS/pmos_lvt
     - beta2
     - 1.338
     - lower 1.2
     - 0.74%
     - 0.0117403 to 0.0118707
     - minimum inside
   * - SS/pmos_lvt
     - theta
     - 0
     - lower 0
     - on
     - 0.0117403 to 0.0119823
     - holds it back
   * - SS/pmos_lvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.0117403 to 0.0117549
     - holds it back
   * - SS/pmos_lvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.0117403 to 0.0117447
     - holds it back
   * - SS/pmos_lvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - 0.00%
     - 0.0117403 to 0.0117403
     - pulls it toward the bound
   * - SS/pmos_lvt
     - cdsb
     - 2.818e-19
     - lower 0
     - 0.28%
     - 0.0117403 to 0.0117753
     - minimum inside
   * - SS/pmos_lvt
     - agidl
     - 0.000532
     - lower 0
     - 0.05%
     - 0.0117403 to 0.0141394
     - minimum inside
   * - SS/nmos_slvt
     - beta2
     - 1.229
     - lower 1.2
     - 0.16%
     - 0.0193495 to 0.0193537
     - minimum inside
   * - SS/nmos_slvt
     - ua
     - 0.007466
     - lower 0
     - 0.15%
     - 0.0193495 to 0.0239903
     - minimum inside
   * - SS/nmos_slvt
     - theta
     - 0
     - lower 0
     - on
     - 0.0193495 to 0.019528
     - holds it back
   * - SS/nmos_slvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.0193495 to 0.0193597
     - holds it back
   * - SS/nmos_slvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.0193495 to 0.019368
     - holds it back
   * - SS/nmos_slvt
     - beta2t
     - 0.5919
     - upper 0.6
     - 0.67%
     - 0.0193495 to 0.0193495
     - minimum inside
   * - SS/nmos_slvt
     - cdsb
     - 8.507e-19
     - lower 0
     - 0.85%
     - 0.0193495 to 0.0196525
     - minimum inside
   * - SS/nmos_slvt
     - agidl
     - 0.0002454
     - lower 0
     - 0.02%
     - 0.0193495 to 0.0217516
     - minimum inside
   * - SS/nmos_slvt
     - bgidl
     - 0.03725
     - lower 0
     - 0.75%
     - 0.0193495 to 0.0196565
     - minimum inside
   * - SS/nmos_slvt
     - aigc
     - 814.4
     - lower 0
     - 0.81%
     - 0.0193495 to 0.0227253
     - minimum inside
   * - SS/nmos_slvt
     - pigcd
     - 0.01
     - lower 0.01
     - on
     - 0.0193495 to 0.0193505
     - holds it back
   * - SS/nmos_slvt
     - aigsd
     - 3.102e-06
     - lower 0
     - 0.31%
     - 0.0193495 to 0.0229009
     - minimum inside
   * - SS/pmos_slvt
     - nd
     - 0.002364
     - lower 0
     - 0.47%
     - 0.0152717 to 0.0153281
     - minimum inside
   * - SS/pmos_slvt
     - beta2
     - 1.212
     - lower 1.2
     - 0.07%
     - 0.0152717 to 0.0152737
     - minimum inside
   * - SS/pmos_slvt
     - theta
     - 0
     - lower 0
     - on
     - 0.0152717 to 0.0155516
     - holds it back
   * - SS/pmos_slvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.0152717 to 0.0152859
     - holds it back
   * - SS/pmos_slvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.0152717 to 0.015277
     - holds it back
   * - SS/pmos_slvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - on
     - 0.0152717 to 0.0152746
     - holds it back
   * - SS/pmos_slvt
     - cdsb
     - 3.644e-19
     - lower 0
     - 0.36%
     - 0.0152717 to 0.015328
     - minimum inside
   * - SS/pmos_slvt
     - agidl
     - 0.000492
     - lower 0
     - 0.05%
     - 0.0152717 to 0.017672
     - minimum inside
