.. Generated file: written by python -m quvana.report.device_fit (make fit). Do not edit.

Device fit
==========

This page gives the errors of the fitted VS cards on bias points that the fit did not see, against the kit's BSIM-CMG cards. You regenerate it, with its figures in ``device_fit/``, by the command of this page under What was run, after the fit and the ring oscillator runs.

What was run
------------

This page covers every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C. Each card was swept with BSIM-CMG as the kit gives it and as an intrinsic copy with ``rdsw``, ``rdswmin`` and ``lrdsw`` at zero, at the temperatures its fit records, by ``quvana.fit.sweeps`` (abstol 1e-18, reltol 1e-08, vntol 1e-12, instance L=2e-08 nfin=1), with the supply of its process's corner.

.. list-table:: Runs, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - run
     - command
   * - fit of TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt and TT/pmos_slvt
     - ``python -m quvana.fit --process TT --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7``
   * - fit of FF/pmos_lvt and FF/pmos_slvt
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
     - not met: safe operation, 1 of 8828 compared intervals differs in sign from BSIM-CMG (g_m from V_gs = 1.14 to 1.15 V at -40 C and V_ds = 0.77 V, -1.29 uS in BSIM-CMG, +49.4 uS in the model); BSIM-CMG's current falls with V_gs from 1.09 V at -40 and 0 C, where the VS current is held by the thermal-velocity limit of eq. 6a and keeps rising; unseen medians 2.88% to 3.55%
   * - TT/nmos_slvt
     - ``quvana:card:TT/nmos_slvt``
     - not met: safe operation, 18 of 8999 compared intervals differ in sign from BSIM-CMG above V_gs = 1.13 V at -40 and 0 C, where BSIM-CMG's current falls with V_gs and the VS current keeps rising; unseen medians 2.70% to 3.39%
   * - FF/nmos_rvt
     - ``quvana:card:FF/nmos_rvt``
     - not met: safe operation, 44 of 9861 compared intervals differ in sign from BSIM-CMG above V_gs = 1.17 V at -40 and 0 C, where BSIM-CMG's current falls with V_gs and the VS current keeps rising; unseen medians 2.12% to 3.27%
   * - FF/pmos_rvt
     - ``quvana:card:FF/pmos_rvt``
     - not met: half-supply curves unseen median 5.11% of the device gate's 5%; the fit runs 6 to 9% high near threshold, at V_gs = 0.3 to 0.4 V on every drain bias; the other unseen medians are 2.05% to 2.72%
   * - FF/nmos_lvt
     - ``quvana:card:FF/nmos_lvt``
     - not met: safe operation, 95 of 10055 compared intervals differ in sign from BSIM-CMG above V_gs = 1.13 V at -40 and 0 C, where BSIM-CMG's current falls with V_gs and the VS current keeps rising; unseen medians 2.41% to 3.38%
   * - FF/nmos_slvt
     - ``quvana:card:FF/nmos_slvt``
     - not met: safe operation, 166 of 10226 compared intervals differ in sign from BSIM-CMG above V_gs = 1.2 V at -40 and 0 C, where BSIM-CMG's current falls with V_gs and the VS current keeps rising; unseen medians 1.51% to 2.48%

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

You find V_T on the BSIM-CMG curves themselves: on each Id-Vg curve (V_ds = 0.05, 0.63, 0.7 and 0.77 V) V_T is the gate voltage at which the channel current reaches 100 nA times W/L, interpolated in log current. The criterion's width is TT's fin for every card, whatever the card's own fin. With W = 2·hfin + tfin = 70.5 nm and L = 20 nm it is 352.5 nA for one fin. A straight line through those four values gives V_T at any V_ds. Strong inversion means V_gs - V_T above 0.1 V at the point's own V_ds; on a reversed point both are taken from the lower-potential terminal, which is the source the device sees. The fit sorts its own points by lines built the same way from its fit points alone, so that no unseen point moves a fitted parameter.

.. list-table:: Threshold lines, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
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
   * - FF/pmos_lvt
     - -40
     - 0.2697
     - 38.4
   * - FF/pmos_lvt
     - 0
     - 0.2474
     - 42.1
   * - FF/pmos_lvt
     - 25
     - 0.2329
     - 44.6
   * - FF/pmos_lvt
     - 75
     - 0.2032
     - 50.6
   * - FF/pmos_lvt
     - 100
     - 0.1880
     - 54.0
   * - FF/pmos_lvt
     - 125
     - 0.1724
     - 57.5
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

.. list-table:: Unseen points by region, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - region
     - points
     - median
     - 95th percentile
   * - TT/nmos_rvt
     - below threshold
     - 1367
     - 3.63%
     - 9.28%
   * - TT/nmos_rvt
     - moderate inversion
     - 918
     - 1.80%
     - 5.45%
   * - TT/nmos_rvt
     - strong inversion
     - 2343
     - 3.26%
     - 5.97%
   * - TT/pmos_rvt
     - below threshold
     - 1344
     - 3.20%
     - 10.14%
   * - TT/pmos_rvt
     - moderate inversion
     - 805
     - 5.33%
     - 7.77%
   * - TT/pmos_rvt
     - strong inversion
     - 2494
     - 1.57%
     - 4.61%
   * - TT/pmos_lvt
     - below threshold
     - 1081
     - 3.72%
     - 9.98%
   * - TT/pmos_lvt
     - moderate inversion
     - 579
     - 4.84%
     - 6.84%
   * - TT/pmos_lvt
     - strong inversion
     - 3042
     - 1.67%
     - 4.82%
   * - TT/pmos_slvt
     - below threshold
     - 875
     - 3.40%
     - 10.20%
   * - TT/pmos_slvt
     - moderate inversion
     - 466
     - 6.28%
     - 8.64%
   * - TT/pmos_slvt
     - strong inversion
     - 3412
     - 1.50%
     - 4.59%
   * - FF/pmos_lvt
     - below threshold
     - 1038
     - 3.66%
     - 11.10%
   * - FF/pmos_lvt
     - moderate inversion
     - 493
     - 6.19%
     - 9.48%
   * - FF/pmos_lvt
     - strong inversion
     - 3174
     - 2.59%
     - 7.13%
   * - FF/pmos_slvt
     - below threshold
     - 844
     - 3.56%
     - 11.04%
   * - FF/pmos_slvt
     - moderate inversion
     - 445
     - 8.11%
     - 10.54%
   * - FF/pmos_slvt
     - strong inversion
     - 3467
     - 2.23%
     - 7.30%
   * - SS/nmos_rvt
     - below threshold
     - 1563
     - 3.58%
     - 9.33%
   * - SS/nmos_rvt
     - moderate inversion
     - 840
     - 2.07%
     - 6.15%
   * - SS/nmos_rvt
     - strong inversion
     - 2203
     - 2.98%
     - 5.69%
   * - SS/pmos_rvt
     - below threshold
     - 1490
     - 3.03%
     - 8.73%
   * - SS/pmos_rvt
     - moderate inversion
     - 871
     - 3.31%
     - 6.62%
   * - SS/pmos_rvt
     - strong inversion
     - 2269
     - 1.28%
     - 3.65%
   * - SS/nmos_lvt
     - below threshold
     - 1217
     - 2.96%
     - 8.90%
   * - SS/nmos_lvt
     - moderate inversion
     - 802
     - 1.31%
     - 4.51%
   * - SS/nmos_lvt
     - strong inversion
     - 2672
     - 2.56%
     - 4.69%
   * - SS/pmos_lvt
     - below threshold
     - 1131
     - 3.57%
     - 8.89%
   * - SS/pmos_lvt
     - moderate inversion
     - 753
     - 3.57%
     - 5.50%
   * - SS/pmos_lvt
     - strong inversion
     - 2809
     - 1.37%
     - 3.69%
   * - SS/nmos_slvt
     - below threshold
     - 914
     - 2.99%
     - 9.89%
   * - SS/nmos_slvt
     - moderate inversion
     - 492
     - 1.92%
     - 5.38%
   * - SS/nmos_slvt
     - strong inversion
     - 3344
     - 2.75%
     - 5.25%
   * - SS/pmos_slvt
     - below threshold
     - 912
     - 3.15%
     - 9.17%
   * - SS/pmos_slvt
     - moderate inversion
     - 504
     - 4.06%
     - 6.85%
   * - SS/pmos_slvt
     - strong inversion
     - 3333
     - 1.39%
     - 3.74%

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

FF/pmos_lvt:

.. image:: device_fit/FF_pmos_lvt.png
   :alt: channel-current error histograms of FF/pmos_lvt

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

The error is (VS - BSIM-CMG)/\|BSIM-CMG\| of the channel current alone (``ids``), GIDL and gate current left out. The reversed points take the gate up to 1.15 V above the lower terminal, and the fitted curves reach VDD + 0.45 V. The device gate, ``python -m quvana.fit.gate``, holds each card to a median of at most 5% on each unseen set of the kit card's sweep: between (odd grid indices of the fitted curves), curves (Id-Vg at V_ds = VDD/2 and Id-Vd at V_gs = VDD/2), reversed (every reversed point) and temperature (every point at 75 C), each counting the points with the gate at most 0.8 V above the lower terminal and \|V_ds\| at most 0.8 V, where the fit weighs them fully. The fit writes no card that misses it. The row past the reach gives the error there.

.. list-table:: Strong inversion on the kit card's sweep, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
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
     - 3.26%
     - 5.97%
     - -
   * - TT/nmos_rvt
     - unseen at -40 C
     - 292
     - 4.61%
     - 7.07%
     - -
   * - TT/nmos_rvt
     - unseen at 0 C
     - 311
     - 3.44%
     - 5.49%
     - -
   * - TT/nmos_rvt
     - unseen at 25 C
     - 336
     - 3.05%
     - 4.90%
     - -
   * - TT/nmos_rvt
     - unseen at 75 C
     - 636
     - 3.10%
     - 4.57%
     - -
   * - TT/nmos_rvt
     - unseen at 100 C
     - 366
     - 3.13%
     - 4.93%
     - -
   * - TT/nmos_rvt
     - unseen at 125 C
     - 402
     - 3.26%
     - 5.54%
     - -
   * - TT/nmos_rvt
     - unseen past the full-weight reach
     - 1878
     - 5.72%
     - 15.81%
     - not gated
   * - TT/nmos_rvt
     - between
     - 1350
     - 3.43%
     - 6.38%
     - pass
   * - TT/nmos_rvt
     - curves
     - 314
     - 2.90%
     - 4.50%
     - pass
   * - TT/nmos_rvt
     - temperature
     - 636
     - 3.10%
     - 4.57%
     - pass
   * - TT/nmos_rvt
     - reversed
     - 86
     - 2.83%
     - 5.92%
     - pass
   * - TT/pmos_rvt
     - every unseen point inside the reach
     - 2494
     - 1.57%
     - 4.61%
     - -
   * - TT/pmos_rvt
     - unseen at -40 C
     - 290
     - 1.29%
     - 5.38%
     - -
   * - TT/pmos_rvt
     - unseen at 0 C
     - 318
     - 1.35%
     - 4.48%
     - -
   * - TT/pmos_rvt
     - unseen at 25 C
     - 342
     - 1.44%
     - 5.03%
     - -
   * - TT/pmos_rvt
     - unseen at 75 C
     - 677
     - 1.64%
     - 4.65%
     - -
   * - TT/pmos_rvt
     - unseen at 100 C
     - 421
     - 1.79%
     - 4.46%
     - -
   * - TT/pmos_rvt
     - unseen at 125 C
     - 446
     - 1.76%
     - 3.65%
     - -
   * - TT/pmos_rvt
     - unseen past the full-weight reach
     - 1878
     - 2.71%
     - 10.28%
     - not gated
   * - TT/pmos_rvt
     - between
     - 1372
     - 1.53%
     - 4.64%
     - pass
   * - TT/pmos_rvt
     - curves
     - 432
     - 2.14%
     - 4.75%
     - pass
   * - TT/pmos_rvt
     - temperature
     - 677
     - 1.64%
     - 4.65%
     - pass
   * - TT/pmos_rvt
     - reversed
     - 89
     - 1.03%
     - 3.75%
     - pass
   * - TT/pmos_lvt
     - every unseen point inside the reach
     - 3042
     - 1.67%
     - 4.82%
     - -
   * - TT/pmos_lvt
     - unseen at -40 C
     - 356
     - 1.33%
     - 5.38%
     - -
   * - TT/pmos_lvt
     - unseen at 0 C
     - 426
     - 1.79%
     - 4.84%
     - -
   * - TT/pmos_lvt
     - unseen at 25 C
     - 444
     - 1.87%
     - 5.17%
     - -
   * - TT/pmos_lvt
     - unseen at 75 C
     - 812
     - 1.72%
     - 4.94%
     - -
   * - TT/pmos_lvt
     - unseen at 100 C
     - 499
     - 1.68%
     - 4.47%
     - -
   * - TT/pmos_lvt
     - unseen at 125 C
     - 505
     - 1.50%
     - 3.76%
     - -
   * - TT/pmos_lvt
     - unseen past the full-weight reach
     - 1878
     - 3.38%
     - 11.32%
     - not gated
   * - TT/pmos_lvt
     - between
     - 1573
     - 1.52%
     - 4.50%
     - pass
   * - TT/pmos_lvt
     - curves
     - 689
     - 2.68%
     - 5.07%
     - pass
   * - TT/pmos_lvt
     - temperature
     - 812
     - 1.72%
     - 4.94%
     - pass
   * - TT/pmos_lvt
     - reversed
     - 99
     - 1.22%
     - 4.17%
     - pass
   * - TT/pmos_slvt
     - every unseen point inside the reach
     - 3412
     - 1.50%
     - 4.59%
     - -
   * - TT/pmos_slvt
     - unseen at -40 C
     - 469
     - 1.30%
     - 5.28%
     - -
   * - TT/pmos_slvt
     - unseen at 0 C
     - 500
     - 1.66%
     - 4.75%
     - -
   * - TT/pmos_slvt
     - unseen at 25 C
     - 503
     - 1.72%
     - 4.87%
     - -
   * - TT/pmos_slvt
     - unseen at 75 C
     - 871
     - 1.53%
     - 4.67%
     - -
   * - TT/pmos_slvt
     - unseen at 100 C
     - 524
     - 1.47%
     - 4.27%
     - -
   * - TT/pmos_slvt
     - unseen at 125 C
     - 545
     - 1.39%
     - 3.86%
     - -
   * - TT/pmos_slvt
     - unseen past the full-weight reach
     - 1878
     - 3.85%
     - 11.43%
     - not gated
   * - TT/pmos_slvt
     - between
     - 1759
     - 1.52%
     - 4.76%
     - pass
   * - TT/pmos_slvt
     - curves
     - 813
     - 1.61%
     - 3.83%
     - pass
   * - TT/pmos_slvt
     - temperature
     - 871
     - 1.53%
     - 4.67%
     - pass
   * - TT/pmos_slvt
     - reversed
     - 106
     - 1.18%
     - 3.56%
     - pass
   * - FF/pmos_lvt
     - every unseen point inside the reach
     - 3174
     - 2.59%
     - 7.13%
     - -
   * - FF/pmos_lvt
     - unseen at -40 C
     - 434
     - 3.12%
     - 6.59%
     - -
   * - FF/pmos_lvt
     - unseen at 0 C
     - 442
     - 2.90%
     - 6.94%
     - -
   * - FF/pmos_lvt
     - unseen at 25 C
     - 450
     - 2.74%
     - 7.35%
     - -
   * - FF/pmos_lvt
     - unseen at 75 C
     - 837
     - 2.49%
     - 7.87%
     - -
   * - FF/pmos_lvt
     - unseen at 100 C
     - 503
     - 2.44%
     - 6.86%
     - -
   * - FF/pmos_lvt
     - unseen at 125 C
     - 508
     - 2.34%
     - 5.91%
     - -
   * - FF/pmos_lvt
     - unseen past the full-weight reach
     - 2619
     - 3.31%
     - 12.53%
     - not gated
   * - FF/pmos_lvt
     - between
     - 1587
     - 2.41%
     - 6.58%
     - pass
   * - FF/pmos_lvt
     - curves
     - 782
     - 4.04%
     - 7.03%
     - pass
   * - FF/pmos_lvt
     - temperature
     - 837
     - 2.49%
     - 7.87%
     - pass
   * - FF/pmos_lvt
     - reversed
     - 100
     - 1.86%
     - 7.28%
     - pass
   * - FF/pmos_slvt
     - every unseen point inside the reach
     - 3467
     - 2.23%
     - 7.30%
     - -
   * - FF/pmos_slvt
     - unseen at -40 C
     - 483
     - 2.31%
     - 6.74%
     - -
   * - FF/pmos_slvt
     - unseen at 0 C
     - 502
     - 2.35%
     - 7.74%
     - -
   * - FF/pmos_slvt
     - unseen at 25 C
     - 507
     - 2.29%
     - 8.08%
     - -
   * - FF/pmos_slvt
     - unseen at 75 C
     - 877
     - 2.09%
     - 7.54%
     - -
   * - FF/pmos_slvt
     - unseen at 100 C
     - 539
     - 2.16%
     - 7.56%
     - -
   * - FF/pmos_slvt
     - unseen at 125 C
     - 559
     - 2.25%
     - 6.59%
     - -
   * - FF/pmos_slvt
     - unseen past the full-weight reach
     - 2641
     - 3.35%
     - 13.02%
     - not gated
   * - FF/pmos_slvt
     - between
     - 1802
     - 2.38%
     - 7.46%
     - pass
   * - FF/pmos_slvt
     - curves
     - 820
     - 2.13%
     - 6.07%
     - pass
   * - FF/pmos_slvt
     - temperature
     - 877
     - 2.09%
     - 7.54%
     - pass
   * - FF/pmos_slvt
     - reversed
     - 106
     - 1.70%
     - 6.46%
     - pass
   * - SS/nmos_rvt
     - every unseen point inside the reach
     - 2203
     - 2.98%
     - 5.69%
     - -
   * - SS/nmos_rvt
     - unseen at -40 C
     - 288
     - 3.88%
     - 5.93%
     - -
   * - SS/nmos_rvt
     - unseen at 0 C
     - 293
     - 2.85%
     - 4.58%
     - -
   * - SS/nmos_rvt
     - unseen at 25 C
     - 300
     - 2.72%
     - 4.33%
     - -
   * - SS/nmos_rvt
     - unseen at 75 C
     - 626
     - 2.80%
     - 4.68%
     - -
   * - SS/nmos_rvt
     - unseen at 100 C
     - 347
     - 3.01%
     - 5.56%
     - -
   * - SS/nmos_rvt
     - unseen at 125 C
     - 349
     - 3.27%
     - 6.19%
     - -
   * - SS/nmos_rvt
     - unseen past the full-weight reach
     - 1448
     - 4.18%
     - 13.94%
     - not gated
   * - SS/nmos_rvt
     - between
     - 1292
     - 3.24%
     - 5.82%
     - pass
   * - SS/nmos_rvt
     - curves
     - 242
     - 2.40%
     - 3.92%
     - pass
   * - SS/nmos_rvt
     - temperature
     - 626
     - 2.80%
     - 4.68%
     - pass
   * - SS/nmos_rvt
     - reversed
     - 84
     - 2.63%
     - 6.57%
     - pass
   * - SS/pmos_rvt
     - every unseen point inside the reach
     - 2269
     - 1.28%
     - 3.65%
     - -
   * - SS/pmos_rvt
     - unseen at -40 C
     - 288
     - 1.37%
     - 5.04%
     - -
   * - SS/pmos_rvt
     - unseen at 0 C
     - 301
     - 1.20%
     - 3.96%
     - -
   * - SS/pmos_rvt
     - unseen at 25 C
     - 326
     - 1.36%
     - 3.50%
     - -
   * - SS/pmos_rvt
     - unseen at 75 C
     - 639
     - 1.37%
     - 3.29%
     - -
   * - SS/pmos_rvt
     - unseen at 100 C
     - 353
     - 1.21%
     - 3.05%
     - -
   * - SS/pmos_rvt
     - unseen at 125 C
     - 362
     - 1.12%
     - 3.06%
     - -
   * - SS/pmos_rvt
     - unseen past the full-weight reach
     - 1448
     - 3.52%
     - 9.71%
     - not gated
   * - SS/pmos_rvt
     - between
     - 1333
     - 1.35%
     - 3.99%
     - pass
   * - SS/pmos_rvt
     - curves
     - 254
     - 1.08%
     - 2.31%
     - pass
   * - SS/pmos_rvt
     - temperature
     - 639
     - 1.37%
     - 3.29%
     - pass
   * - SS/pmos_rvt
     - reversed
     - 86
     - 0.92%
     - 2.38%
     - pass
   * - SS/nmos_lvt
     - every unseen point inside the reach
     - 2672
     - 2.56%
     - 4.69%
     - -
   * - SS/nmos_lvt
     - unseen at -40 C
     - 349
     - 3.22%
     - 5.82%
     - -
   * - SS/nmos_lvt
     - unseen at 0 C
     - 355
     - 2.41%
     - 4.42%
     - -
   * - SS/nmos_lvt
     - unseen at 25 C
     - 359
     - 2.23%
     - 4.11%
     - -
   * - SS/nmos_lvt
     - unseen at 75 C
     - 695
     - 2.44%
     - 4.24%
     - -
   * - SS/nmos_lvt
     - unseen at 100 C
     - 438
     - 2.54%
     - 4.39%
     - -
   * - SS/nmos_lvt
     - unseen at 125 C
     - 476
     - 2.80%
     - 4.76%
     - -
   * - SS/nmos_lvt
     - unseen past the full-weight reach
     - 1448
     - 5.40%
     - 9.93%
     - not gated
   * - SS/nmos_lvt
     - between
     - 1505
     - 2.86%
     - 5.09%
     - pass
   * - SS/nmos_lvt
     - curves
     - 453
     - 2.09%
     - 3.82%
     - pass
   * - SS/nmos_lvt
     - temperature
     - 695
     - 2.44%
     - 4.24%
     - pass
   * - SS/nmos_lvt
     - reversed
     - 97
     - 1.94%
     - 4.21%
     - pass
   * - SS/pmos_lvt
     - every unseen point inside the reach
     - 2809
     - 1.37%
     - 3.69%
     - -
   * - SS/pmos_lvt
     - unseen at -40 C
     - 348
     - 1.33%
     - 5.08%
     - -
   * - SS/pmos_lvt
     - unseen at 0 C
     - 354
     - 1.19%
     - 4.00%
     - -
   * - SS/pmos_lvt
     - unseen at 25 C
     - 362
     - 1.30%
     - 3.60%
     - -
   * - SS/pmos_lvt
     - unseen at 75 C
     - 762
     - 1.56%
     - 3.41%
     - -
   * - SS/pmos_lvt
     - unseen at 100 C
     - 483
     - 1.48%
     - 3.18%
     - -
   * - SS/pmos_lvt
     - unseen at 125 C
     - 500
     - 1.27%
     - 3.00%
     - -
   * - SS/pmos_lvt
     - unseen past the full-weight reach
     - 1448
     - 4.08%
     - 10.14%
     - not gated
   * - SS/pmos_lvt
     - between
     - 1551
     - 1.35%
     - 4.06%
     - pass
   * - SS/pmos_lvt
     - curves
     - 510
     - 1.48%
     - 3.23%
     - pass
   * - SS/pmos_lvt
     - temperature
     - 762
     - 1.56%
     - 3.41%
     - pass
   * - SS/pmos_lvt
     - reversed
     - 97
     - 0.97%
     - 2.94%
     - pass
   * - SS/nmos_slvt
     - every unseen point inside the reach
     - 3344
     - 2.75%
     - 5.25%
     - -
   * - SS/nmos_slvt
     - unseen at -40 C
     - 468
     - 3.58%
     - 6.44%
     - -
   * - SS/nmos_slvt
     - unseen at 0 C
     - 496
     - 2.55%
     - 4.80%
     - -
   * - SS/nmos_slvt
     - unseen at 25 C
     - 500
     - 2.36%
     - 4.52%
     - -
   * - SS/nmos_slvt
     - unseen at 75 C
     - 858
     - 2.56%
     - 4.74%
     - -
   * - SS/nmos_slvt
     - unseen at 100 C
     - 508
     - 2.76%
     - 5.06%
     - -
   * - SS/nmos_slvt
     - unseen at 125 C
     - 514
     - 3.09%
     - 5.48%
     - -
   * - SS/nmos_slvt
     - unseen past the full-weight reach
     - 1448
     - 6.50%
     - 11.24%
     - not gated
   * - SS/nmos_slvt
     - between
     - 1713
     - 2.97%
     - 5.61%
     - pass
   * - SS/nmos_slvt
     - curves
     - 803
     - 2.56%
     - 5.13%
     - pass
   * - SS/nmos_slvt
     - temperature
     - 858
     - 2.56%
     - 4.74%
     - pass
   * - SS/nmos_slvt
     - reversed
     - 105
     - 2.14%
     - 4.46%
     - pass
   * - SS/pmos_slvt
     - every unseen point inside the reach
     - 3333
     - 1.39%
     - 3.74%
     - -
   * - SS/pmos_slvt
     - unseen at -40 C
     - 433
     - 1.11%
     - 5.17%
     - -
   * - SS/pmos_slvt
     - unseen at 0 C
     - 491
     - 1.47%
     - 4.00%
     - -
   * - SS/pmos_slvt
     - unseen at 25 C
     - 501
     - 1.53%
     - 3.75%
     - -
   * - SS/pmos_slvt
     - unseen at 75 C
     - 865
     - 1.48%
     - 3.52%
     - -
   * - SS/pmos_slvt
     - unseen at 100 C
     - 515
     - 1.38%
     - 3.22%
     - -
   * - SS/pmos_slvt
     - unseen at 125 C
     - 528
     - 1.33%
     - 2.99%
     - -
   * - SS/pmos_slvt
     - unseen past the full-weight reach
     - 1448
     - 4.54%
     - 10.53%
     - not gated
   * - SS/pmos_slvt
     - between
     - 1715
     - 1.44%
     - 4.14%
     - pass
   * - SS/pmos_slvt
     - curves
     - 784
     - 1.38%
     - 2.95%
     - pass
   * - SS/pmos_slvt
     - temperature
     - 865
     - 1.48%
     - 3.52%
     - pass
   * - SS/pmos_slvt
     - reversed
     - 105
     - 1.00%
     - 2.84%
     - pass

The intrinsic copy's sweep is met by the same card with rs = rd = 0. Its errors say how well the intrinsic parameters describe BSIM-CMG without its series resistance. They are reported, and the device gate does not apply to them.

.. list-table:: Strong inversion on the intrinsic copy's sweep, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - set of the intrinsic sweep
     - points
     - median
     - 95th percentile
   * - TT/nmos_rvt
     - between
     - 1372
     - 2.81%
     - 8.13%
   * - TT/nmos_rvt
     - curves
     - 357
     - 2.67%
     - 4.50%
   * - TT/nmos_rvt
     - temperature
     - 640
     - 3.43%
     - 9.22%
   * - TT/nmos_rvt
     - reversed
     - 88
     - 3.73%
     - 10.90%
   * - TT/pmos_rvt
     - between
     - 1388
     - 2.00%
     - 5.22%
   * - TT/pmos_rvt
     - curves
     - 455
     - 3.20%
     - 4.89%
   * - TT/pmos_rvt
     - temperature
     - 689
     - 2.52%
     - 4.78%
   * - TT/pmos_rvt
     - reversed
     - 90
     - 2.97%
     - 6.12%
   * - TT/pmos_lvt
     - between
     - 1579
     - 2.22%
     - 6.15%
   * - TT/pmos_lvt
     - curves
     - 716
     - 3.83%
     - 5.62%
   * - TT/pmos_lvt
     - temperature
     - 825
     - 2.92%
     - 5.60%
   * - TT/pmos_lvt
     - reversed
     - 100
     - 3.56%
     - 7.61%
   * - TT/pmos_slvt
     - between
     - 1782
     - 2.46%
     - 6.69%
   * - TT/pmos_slvt
     - curves
     - 816
     - 3.66%
     - 6.16%
   * - TT/pmos_slvt
     - temperature
     - 874
     - 2.84%
     - 5.92%
   * - TT/pmos_slvt
     - reversed
     - 106
     - 4.13%
     - 7.82%
   * - FF/pmos_lvt
     - between
     - 1597
     - 2.75%
     - 9.39%
   * - FF/pmos_lvt
     - curves
     - 785
     - 4.99%
     - 7.89%
   * - FF/pmos_lvt
     - temperature
     - 848
     - 3.41%
     - 8.52%
   * - FF/pmos_lvt
     - reversed
     - 100
     - 4.85%
     - 12.24%
   * - FF/pmos_slvt
     - between
     - 1824
     - 3.00%
     - 9.70%
   * - FF/pmos_slvt
     - curves
     - 824
     - 4.01%
     - 7.13%
   * - FF/pmos_slvt
     - temperature
     - 889
     - 3.37%
     - 9.00%
   * - FF/pmos_slvt
     - reversed
     - 106
     - 5.13%
     - 12.75%
   * - SS/nmos_rvt
     - between
     - 1303
     - 2.96%
     - 6.76%
   * - SS/nmos_rvt
     - curves
     - 246
     - 3.19%
     - 4.63%
   * - SS/nmos_rvt
     - temperature
     - 630
     - 3.61%
     - 7.55%
   * - SS/nmos_rvt
     - reversed
     - 84
     - 3.97%
     - 9.36%
   * - SS/pmos_rvt
     - between
     - 1345
     - 1.75%
     - 4.23%
   * - SS/pmos_rvt
     - curves
     - 263
     - 2.75%
     - 5.41%
   * - SS/pmos_rvt
     - temperature
     - 642
     - 1.90%
     - 4.13%
   * - SS/pmos_rvt
     - reversed
     - 86
     - 2.30%
     - 5.11%
   * - SS/nmos_lvt
     - between
     - 1528
     - 2.83%
     - 4.65%
   * - SS/nmos_lvt
     - curves
     - 495
     - 3.25%
     - 5.09%
   * - SS/nmos_lvt
     - temperature
     - 715
     - 3.16%
     - 4.75%
   * - SS/nmos_lvt
     - reversed
     - 97
     - 3.11%
     - 5.06%
   * - SS/pmos_lvt
     - between
     - 1559
     - 1.83%
     - 5.18%
   * - SS/pmos_lvt
     - curves
     - 523
     - 3.09%
     - 5.81%
   * - SS/pmos_lvt
     - temperature
     - 783
     - 2.40%
     - 4.67%
   * - SS/pmos_lvt
     - reversed
     - 98
     - 2.95%
     - 6.15%
   * - SS/nmos_slvt
     - between
     - 1729
     - 2.96%
     - 5.01%
   * - SS/nmos_slvt
     - curves
     - 805
     - 3.92%
     - 5.71%
   * - SS/nmos_slvt
     - temperature
     - 859
     - 3.21%
     - 5.05%
   * - SS/nmos_slvt
     - reversed
     - 106
     - 3.03%
     - 5.29%
   * - SS/pmos_slvt
     - between
     - 1730
     - 2.03%
     - 5.70%
   * - SS/pmos_slvt
     - curves
     - 798
     - 3.17%
     - 6.33%
   * - SS/pmos_slvt
     - temperature
     - 866
     - 2.33%
     - 5.32%
   * - SS/pmos_slvt
     - reversed
     - 106
     - 3.39%
     - 7.36%

Series resistance
-----------------

The kit cards hold their series resistance inside BSIM-CMG (``rdsmod = 0``), which divides the channel current by 1 + G_ch·R_ds, with G_ch its channel conductance in the card's own charge terms. The VS card does the same with its own charges and rs + rd, and rd follows rs. The card's value a side is (rdswmin + rdsw + lrdsw·1e-6/L_eff)·1.0025/W_eff in µm, halved, where 1.0025 is BSIM-CMG's smoothing of its gate-voltage term at prwgs = 0. The fit starts rs there and bounds it by the parameter table. I_on is the channel current at V_gs = V_ds = VDD, and the share lost is 1 - I_on/I_on without the resistance, on the VS card with rs = rd = 0 and on BSIM-CMG's intrinsic copy.

.. list-table:: Series resistance, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - kit card a side (ohm)
     - fitted rs (ohm)
     - fitted over kit
     - I_on lost, VS
     - I_on lost, BSIM-CMG
   * - TT/nmos_rvt
     - 1479
     - 1103
     - 0.75
     - 37.34%
     - 32.53%
   * - TT/pmos_rvt
     - 1777
     - 1577
     - 0.89
     - 37.21%
     - 35.97%
   * - TT/pmos_lvt
     - 1777
     - 1562
     - 0.88
     - 41.35%
     - 40.22%
   * - TT/pmos_slvt
     - 1777
     - 1562
     - 0.88
     - 44.28%
     - 43.54%
   * - FF/pmos_lvt
     - 1624
     - 1435
     - 0.88
     - 51.45%
     - 50.63%
   * - FF/pmos_slvt
     - 1624
     - 1430
     - 0.88
     - 54.02%
     - 53.56%
   * - SS/nmos_rvt
     - 1652
     - 1212
     - 0.73
     - 31.26%
     - 26.18%
   * - SS/pmos_rvt
     - 1954
     - 1719
     - 0.88
     - 28.28%
     - 27.00%
   * - SS/nmos_lvt
     - 1652
     - 1271
     - 0.77
     - 33.47%
     - 29.17%
   * - SS/pmos_lvt
     - 1954
     - 1711
     - 0.88
     - 32.73%
     - 31.24%
   * - SS/nmos_slvt
     - 1652
     - 1269
     - 0.77
     - 35.13%
     - 31.40%
   * - SS/pmos_slvt
     - 1954
     - 1712
     - 0.88
     - 36.14%
     - 34.71%

Card geometry and fitted parameters
-----------------------------------

Each card holds the fin, oxide and length offsets of the kit card it fits. C_ins is 3.9·ε0/eot, the I-V length is L + xl - 2·lint and the C-V length is L + xl - 2·dlc, both at the drawn length L that every kit device shares. When ua, ud or ptwg ends within 1% of its range from zero, the fit fixes it at zero, holds the parameters that act only through it at their table defaults and runs the joint refinement again. The table gives those parameters in brackets.

You judge how firmly the sweeps fix each free variable of the final joint refinement by its standard error, the square root of the diagonal of s²·(JᵀJ)⁻¹. J is the Jacobian of the weighted residual vector at the fitted point and s² is the residual sum of squares over the degrees of freedom. The variable of ute is mu0's temperature exponent vtht + ute - 1, and the variables of agidl, aigc and aigsd are their natural logarithms. The fit holds each standard error to 1% of the variable's bound range and each correlation between two variables within ±0.99. A variable without effect or a singular Jacobian fails the card in the fit. A wider standard error or a stronger correlation does not, and ``signoff/pending`` lists each card that has one. ``build/reports/device_fit/PROCESS_CARD.rst`` gives every variable of a card with its standard error, share of range, strongest partner and correlation.

.. list-table:: Card geometry and fitted parameters, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - hfin (nm)
     - tfin (nm)
     - eot (nm)
     - C_ins (F/m^2)
     - I-V length (nm)
     - C-V length (nm)
     - free variables
     - fixed at zero (silenced)
     - standard errors above the limit
     - widest standard error (share of range)
     - variables correlated past the limit
     - strongest correlation
   * - TT/nmos_rvt
     - 32
     - 6.5
     - 1
     - 0.03453
     - 25
     - 21
     - 37
     - ua (eu), ud (ucs)
     - 7
     - beta2t 11.5%
     - 0
     - bgidl and egidl at -0.967
   * - TT/pmos_rvt
     - 32
     - 6.5
     - 1
     - 0.03453
     - 26
     - 21
     - 41
     - none
     - 12
     - beta1 50.9%
     - 0
     - bgidl and egidl at -0.983
   * - TT/pmos_lvt
     - 32
     - 6.5
     - 1
     - 0.03453
     - 26
     - 21
     - 41
     - none
     - 10
     - beta1 106%
     - 0
     - bgidl and egidl at -0.985
   * - TT/pmos_slvt
     - 32
     - 6.5
     - 1
     - 0.03453
     - 26
     - 21
     - 41
     - none
     - 11
     - beta1 77%
     - 0
     - bgidl and egidl at -0.990
   * - FF/pmos_lvt
     - 34
     - 7
     - 0.75
     - 0.04604
     - 24.5
     - 19.5
     - 41
     - none
     - 13
     - beta1 77.2%
     - 0
     - bgidl and egidl at -0.986
   * - FF/pmos_slvt
     - 34
     - 7
     - 0.75
     - 0.04604
     - 24.5
     - 19.5
     - 41
     - none
     - 12
     - beta1 70.3%
     - 0
     - bgidl and egidl at -0.988
   * - SS/nmos_rvt
     - 30
     - 6
     - 1.25
     - 0.02763
     - 26.5
     - 22.5
     - 37
     - ua (eu), ud (ucs)
     - 6
     - beta2t 11.3%
     - 0
     - vsat0 and beta1 at -0.957
   * - SS/pmos_rvt
     - 30
     - 6
     - 1.25
     - 0.02763
     - 27.5
     - 22.5
     - 41
     - none
     - 10
     - beta1 192%
     - 0
     - bgidl and egidl at -0.987
   * - SS/nmos_lvt
     - 30
     - 6
     - 1.25
     - 0.02763
     - 26.5
     - 22.5
     - 41
     - none
     - 9
     - beta2t 11.9%
     - 0
     - lambda and ud at +0.962
   * - SS/pmos_lvt
     - 30
     - 6
     - 1.25
     - 0.02763
     - 27.5
     - 22.5
     - 41
     - none
     - 10
     - beta1 124%
     - 0
     - bgidl and egidl at -0.988
   * - SS/nmos_slvt
     - 30
     - 6
     - 1.25
     - 0.02763
     - 26.5
     - 22.5
     - 41
     - none
     - 9
     - beta2t 11.8%
     - 0
     - vsat0 and beta1 at -0.959
   * - SS/pmos_slvt
     - 30
     - 6
     - 1.25
     - 0.02763
     - 27.5
     - 22.5
     - 41
     - none
     - 10
     - beta1 95.3%
     - 0
     - bgidl and egidl at -0.990

I_eff bias points
-----------------

I_H is the channel current at V_gs = VDD, V_ds = VDD/2, I_L at V_gs = VDD/2, V_ds = VDD, and I_eff = (I_H + I_L)/2. Both points lie on the half-supply curves, which the fit never sees.

.. list-table:: I_eff errors, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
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
     - -4.69%
     - -4.02%
     - -4.67%
   * - TT/nmos_rvt
     - 0
     - yes
     - -3.32%
     - -1.77%
     - -3.24%
   * - TT/nmos_rvt
     - 25
     - yes
     - -2.86%
     - -1.69%
     - -2.79%
   * - TT/nmos_rvt
     - 75
     - yes
     - -2.44%
     - -2.71%
     - -2.46%
   * - TT/nmos_rvt
     - 100
     - yes
     - -2.38%
     - -3.42%
     - -2.47%
   * - TT/nmos_rvt
     - 125
     - yes
     - -2.37%
     - -4.14%
     - -2.55%
   * - TT/pmos_rvt
     - -40
     - yes
     - -1.09%
     - +4.67%
     - -0.87%
   * - TT/pmos_rvt
     - 0
     - yes
     - -0.09%
     - +6.73%
     - +0.31%
   * - TT/pmos_rvt
     - 25
     - yes
     - +0.28%
     - +6.53%
     - +0.74%
   * - TT/pmos_rvt
     - 75
     - yes
     - +0.54%
     - +4.66%
     - +0.97%
   * - TT/pmos_rvt
     - 100
     - yes
     - +0.48%
     - +3.42%
     - +0.83%
   * - TT/pmos_rvt
     - 125
     - yes
     - +0.30%
     - +2.11%
     - +0.55%
   * - TT/pmos_lvt
     - -40
     - yes
     - -0.45%
     - +2.38%
     - -0.16%
   * - TT/pmos_lvt
     - 0
     - yes
     - +0.44%
     - +3.53%
     - +0.83%
   * - TT/pmos_lvt
     - 25
     - yes
     - +0.73%
     - +3.45%
     - +1.12%
   * - TT/pmos_lvt
     - 75
     - yes
     - +0.85%
     - +2.36%
     - +1.11%
   * - TT/pmos_lvt
     - 100
     - yes
     - +0.72%
     - +1.57%
     - +0.88%
   * - TT/pmos_lvt
     - 125
     - yes
     - +0.48%
     - +0.71%
     - +0.53%
   * - TT/pmos_slvt
     - -40
     - yes
     - +0.15%
     - -0.27%
     - +0.07%
   * - TT/pmos_slvt
     - 0
     - yes
     - +0.98%
     - +0.80%
     - +0.94%
   * - TT/pmos_slvt
     - 25
     - yes
     - +1.20%
     - +0.96%
     - +1.15%
   * - TT/pmos_slvt
     - 75
     - yes
     - +1.19%
     - +0.59%
     - +1.05%
   * - TT/pmos_slvt
     - 100
     - yes
     - +1.02%
     - +0.19%
     - +0.80%
   * - TT/pmos_slvt
     - 125
     - yes
     - +0.74%
     - -0.29%
     - +0.46%
   * - FF/pmos_lvt
     - -40
     - yes
     - -1.26%
     - +2.91%
     - -0.65%
   * - FF/pmos_lvt
     - 0
     - yes
     - -0.11%
     - +3.68%
     - +0.52%
   * - FF/pmos_lvt
     - 25
     - yes
     - +0.20%
     - +3.56%
     - +0.80%
   * - FF/pmos_lvt
     - 75
     - yes
     - +0.16%
     - +2.55%
     - +0.65%
   * - FF/pmos_lvt
     - 100
     - yes
     - -0.12%
     - +1.82%
     - +0.30%
   * - FF/pmos_lvt
     - 125
     - yes
     - -0.55%
     - +1.00%
     - -0.20%
   * - FF/pmos_slvt
     - -40
     - yes
     - -0.43%
     - -0.84%
     - -0.52%
   * - FF/pmos_slvt
     - 0
     - yes
     - +0.67%
     - +0.21%
     - +0.56%
   * - FF/pmos_slvt
     - 25
     - yes
     - +0.90%
     - +0.43%
     - +0.78%
   * - FF/pmos_slvt
     - 75
     - yes
     - +0.67%
     - +0.20%
     - +0.54%
   * - FF/pmos_slvt
     - 100
     - yes
     - +0.29%
     - -0.15%
     - +0.16%
   * - FF/pmos_slvt
     - 125
     - yes
     - -0.24%
     - -0.60%
     - -0.35%
   * - SS/nmos_rvt
     - -40
     - yes
     - -3.66%
     - -2.65%
     - -3.64%
   * - SS/nmos_rvt
     - 0
     - yes
     - -2.51%
     - +1.96%
     - -2.42%
   * - SS/nmos_rvt
     - 25
     - yes
     - -2.26%
     - +2.16%
     - -2.14%
   * - SS/nmos_rvt
     - 75
     - yes
     - -2.36%
     - +0.09%
     - -2.25%
   * - SS/nmos_rvt
     - 100
     - yes
     - -2.58%
     - -1.37%
     - -2.52%
   * - SS/nmos_rvt
     - 125
     - yes
     - -2.87%
     - -2.85%
     - -2.87%
   * - SS/pmos_rvt
     - -40
     - yes
     - -1.08%
     - +2.48%
     - -1.02%
   * - SS/pmos_rvt
     - 0
     - yes
     - +0.02%
     - +6.39%
     - +0.24%
   * - SS/pmos_rvt
     - 25
     - yes
     - +0.47%
     - +6.43%
     - +0.75%
   * - SS/pmos_rvt
     - 75
     - yes
     - +0.90%
     - +4.35%
     - +1.17%
   * - SS/pmos_rvt
     - 100
     - yes
     - +0.92%
     - +2.90%
     - +1.11%
   * - SS/pmos_rvt
     - 125
     - yes
     - +0.84%
     - +1.40%
     - +0.90%
   * - SS/nmos_lvt
     - -40
     - yes
     - -3.02%
     - -4.59%
     - -3.13%
   * - SS/nmos_lvt
     - 0
     - yes
     - -1.81%
     - -1.82%
     - -1.81%
   * - SS/nmos_lvt
     - 25
     - yes
     - -1.46%
     - -1.50%
     - -1.46%
   * - SS/nmos_lvt
     - 75
     - yes
     - -1.23%
     - -2.32%
     - -1.36%
   * - SS/nmos_lvt
     - 100
     - yes
     - -1.25%
     - -3.04%
     - -1.48%
   * - SS/nmos_lvt
     - 125
     - yes
     - -1.30%
     - -3.80%
     - -1.66%
   * - SS/pmos_lvt
     - -40
     - yes
     - -0.47%
     - +1.97%
     - -0.31%
   * - SS/pmos_lvt
     - 0
     - yes
     - +0.48%
     - +3.63%
     - +0.77%
   * - SS/pmos_lvt
     - 25
     - yes
     - +0.85%
     - +3.53%
     - +1.15%
   * - SS/pmos_lvt
     - 75
     - yes
     - +1.20%
     - +2.18%
     - +1.34%
   * - SS/pmos_lvt
     - 100
     - yes
     - +1.19%
     - +1.23%
     - +1.20%
   * - SS/pmos_lvt
     - 125
     - yes
     - +1.09%
     - +0.24%
     - +0.94%
   * - SS/nmos_slvt
     - -40
     - yes
     - -2.46%
     - -5.52%
     - -2.97%
   * - SS/nmos_slvt
     - 0
     - yes
     - -1.07%
     - -3.84%
     - -1.56%
   * - SS/nmos_slvt
     - 25
     - yes
     - -0.64%
     - -3.57%
     - -1.18%
   * - SS/nmos_slvt
     - 75
     - yes
     - -0.30%
     - -3.95%
     - -1.04%
   * - SS/nmos_slvt
     - 100
     - yes
     - -0.27%
     - -4.37%
     - -1.14%
   * - SS/nmos_slvt
     - 125
     - yes
     - -0.29%
     - -4.83%
     - -1.29%
   * - SS/pmos_slvt
     - -40
     - yes
     - +0.09%
     - -0.51%
     - +0.00%
   * - SS/pmos_slvt
     - 0
     - yes
     - +0.91%
     - +0.76%
     - +0.88%
   * - SS/pmos_slvt
     - 25
     - yes
     - +1.22%
     - +0.90%
     - +1.16%
   * - SS/pmos_slvt
     - 75
     - yes
     - +1.47%
     - +0.36%
     - +1.23%
   * - SS/pmos_slvt
     - 100
     - yes
     - +1.45%
     - -0.12%
     - +1.08%
   * - SS/pmos_slvt
     - 125
     - yes
     - +1.34%
     - -0.68%
     - +0.84%

GIDL, gate current and off current
----------------------------------

Leakage errors are relative, on the unseen points with V_ds >= 0 whose BSIM-CMG value is at least 1e-15 A. The leakage currents count from that floor and the channel current from 1e-14 A. A dash means that no such point exists.

.. list-table:: Leakage currents, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - current
     - points
     - median
     - 95th percentile
   * - TT/nmos_rvt
     - igidl
     - 2339
     - 0.01%
     - 0.06%
   * - TT/nmos_rvt
     - igisl
     - 0
     - -
     - -
   * - TT/nmos_rvt
     - igcs
     - 4820
     - 24.80%
     - 84.77%
   * - TT/nmos_rvt
     - igcd
     - 4820
     - 29.99%
     - 115.02%
   * - TT/nmos_rvt
     - igs
     - 6369
     - 1.53%
     - 3.48%
   * - TT/nmos_rvt
     - igd
     - 6272
     - 1.56%
     - 3.50%
   * - TT/pmos_rvt
     - igidl
     - 170
     - 11.15%
     - 30.60%
   * - TT/pmos_rvt
     - igisl
     - 0
     - -
     - -
   * - TT/pmos_rvt
     - igcs
     - 5413
     - 6.23%
     - 27.81%
   * - TT/pmos_rvt
     - igcd
     - 5413
     - 7.14%
     - 27.96%
   * - TT/pmos_rvt
     - igs
     - 6421
     - 22.89%
     - 156.71%
   * - TT/pmos_rvt
     - igd
     - 6309
     - 21.37%
     - 69.12%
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
     - 7.60%
     - 30.91%
   * - TT/pmos_lvt
     - igcd
     - 5602
     - 8.80%
     - 31.19%
   * - TT/pmos_lvt
     - igs
     - 6467
     - 4.19%
     - 23.81%
   * - TT/pmos_lvt
     - igd
     - 6421
     - 4.05%
     - 23.13%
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
     - 8.90%
     - 36.88%
   * - TT/pmos_slvt
     - igcd
     - 5750
     - 11.00%
     - 38.13%
   * - TT/pmos_slvt
     - igs
     - 6487
     - 3.03%
     - 15.20%
   * - TT/pmos_slvt
     - igd
     - 6459
     - 3.36%
     - 21.65%
   * - FF/pmos_lvt
     - igidl
     - 124
     - 14.65%
     - 55.54%
   * - FF/pmos_lvt
     - igisl
     - 0
     - -
     - -
   * - FF/pmos_lvt
     - igcs
     - 6371
     - 9.62%
     - 33.83%
   * - FF/pmos_lvt
     - igcd
     - 6371
     - 10.04%
     - 34.12%
   * - FF/pmos_lvt
     - igs
     - 7244
     - 3.31%
     - 19.45%
   * - FF/pmos_lvt
     - igd
     - 7196
     - 3.86%
     - 22.13%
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
     - 10.38%
     - 36.42%
   * - FF/pmos_slvt
     - igcd
     - 6518
     - 12.07%
     - 37.84%
   * - FF/pmos_slvt
     - igs
     - 7264
     - 2.89%
     - 15.42%
   * - FF/pmos_slvt
     - igd
     - 7242
     - 3.36%
     - 21.15%
   * - SS/nmos_rvt
     - igidl
     - 2309
     - 0.01%
     - 0.06%
   * - SS/nmos_rvt
     - igisl
     - 0
     - -
     - -
   * - SS/nmos_rvt
     - igcs
     - 4220
     - 22.75%
     - 69.37%
   * - SS/nmos_rvt
     - igcd
     - 4219
     - 27.55%
     - 93.69%
   * - SS/nmos_rvt
     - igs
     - 5695
     - 1.25%
     - 2.81%
   * - SS/nmos_rvt
     - igd
     - 5843
     - 1.26%
     - 2.83%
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
     - 5.34%
     - 23.75%
   * - SS/pmos_rvt
     - igcd
     - 4988
     - 5.69%
     - 23.88%
   * - SS/pmos_rvt
     - igs
     - 5980
     - 22.23%
     - 53.77%
   * - SS/pmos_rvt
     - igd
     - 5864
     - 21.36%
     - 68.25%
   * - SS/nmos_lvt
     - igidl
     - 2017
     - 0.03%
     - 0.18%
   * - SS/nmos_lvt
     - igisl
     - 0
     - -
     - -
   * - SS/nmos_lvt
     - igcs
     - 4654
     - 27.40%
     - 73.12%
   * - SS/nmos_lvt
     - igcd
     - 4654
     - 32.71%
     - 98.36%
   * - SS/nmos_lvt
     - igs
     - 5932
     - 1.25%
     - 2.80%
   * - SS/nmos_lvt
     - igd
     - 5725
     - 1.25%
     - 2.78%
   * - SS/pmos_lvt
     - igidl
     - 96
     - 11.57%
     - 30.38%
   * - SS/pmos_lvt
     - igisl
     - 0
     - -
     - -
   * - SS/pmos_lvt
     - igcs
     - 5176
     - 6.14%
     - 27.17%
   * - SS/pmos_lvt
     - igcd
     - 5175
     - 7.07%
     - 27.75%
   * - SS/pmos_lvt
     - igs
     - 6030
     - 4.43%
     - 43.42%
   * - SS/pmos_lvt
     - igd
     - 5976
     - 4.12%
     - 23.67%
   * - SS/nmos_slvt
     - igidl
     - 1772
     - 0.04%
     - 0.21%
   * - SS/nmos_slvt
     - igisl
     - 0
     - -
     - -
   * - SS/nmos_slvt
     - igcs
     - 4945
     - 29.34%
     - 84.79%
   * - SS/nmos_slvt
     - igcd
     - 4945
     - 34.47%
     - 112.99%
   * - SS/nmos_slvt
     - igs
     - 5582
     - 1.47%
     - 3.31%
   * - SS/nmos_slvt
     - igd
     - 5553
     - 1.48%
     - 3.31%
   * - SS/pmos_slvt
     - igidl
     - 46
     - 12.05%
     - 26.69%
   * - SS/pmos_slvt
     - igisl
     - 0
     - -
     - -
   * - SS/pmos_slvt
     - igcs
     - 5324
     - 6.88%
     - 33.77%
   * - SS/pmos_slvt
     - igcd
     - 5324
     - 9.76%
     - 35.86%
   * - SS/pmos_slvt
     - igs
     - 6056
     - 3.32%
     - 15.53%
   * - SS/pmos_slvt
     - igd
     - 6032
     - 3.39%
     - 23.81%

The off current is channel plus GIDL at V_ds = VDD, counted here whatever its size. V_gs = 0 lies on an even index and is a fit point at the fit temperatures; its unseen neighbours at V_gs = -10 and +10 mV are listed with it.

.. list-table:: Off current at V_ds = VDD, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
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
     - -0.05%
   * - TT/nmos_rvt
     - -40
     - +0
     - no
     - 6.06
     - 98%
     - -0.09%
   * - TT/nmos_rvt
     - -40
     - +10
     - yes
     - 6.06
     - 96%
     - -0.14%
   * - TT/nmos_rvt
     - 0
     - -10
     - yes
     - 7.76
     - 78%
     - +0.41%
   * - TT/nmos_rvt
     - 0
     - +0
     - no
     - 8.51
     - 70%
     - +0.59%
   * - TT/nmos_rvt
     - 0
     - +10
     - yes
     - 9.68
     - 61%
     - +0.80%
   * - TT/nmos_rvt
     - 25
     - -10
     - yes
     - 13.18
     - 47%
     - +1.73%
   * - TT/nmos_rvt
     - 25
     - +0
     - no
     - 16.29
     - 37%
     - +2.08%
   * - TT/nmos_rvt
     - 25
     - +10
     - yes
     - 20.85
     - 29%
     - +2.41%
   * - TT/nmos_rvt
     - 75
     - -10
     - yes
     - 76.14
     - 8%
     - +2.97%
   * - TT/nmos_rvt
     - 75
     - +0
     - yes
     - 102.46
     - 6%
     - +3.10%
   * - TT/nmos_rvt
     - 75
     - +10
     - yes
     - 138.76
     - 4%
     - +3.20%
   * - TT/nmos_rvt
     - 100
     - -10
     - yes
     - 183.49
     - 3%
     - +2.48%
   * - TT/nmos_rvt
     - 100
     - +0
     - no
     - 245.16
     - 3%
     - +2.56%
   * - TT/nmos_rvt
     - 100
     - +10
     - yes
     - 328.37
     - 2%
     - +2.62%
   * - TT/nmos_rvt
     - 125
     - -10
     - yes
     - 408.77
     - 2%
     - +1.68%
   * - TT/nmos_rvt
     - 125
     - +0
     - no
     - 538.85
     - 1%
     - +1.73%
   * - TT/nmos_rvt
     - 125
     - +10
     - yes
     - 711.03
     - 1%
     - +1.78%
   * - TT/pmos_rvt
     - -40
     - -10
     - yes
     - 0.10
     - 0%
     - +0.25%
   * - TT/pmos_rvt
     - -40
     - +0
     - no
     - 0.16
     - 0%
     - -0.02%
   * - TT/pmos_rvt
     - -40
     - +10
     - yes
     - 0.26
     - 0%
     - -0.30%
   * - TT/pmos_rvt
     - 0
     - -10
     - yes
     - 2.45
     - 0%
     - +5.19%
   * - TT/pmos_rvt
     - 0
     - +0
     - no
     - 3.71
     - 0%
     - +4.88%
   * - TT/pmos_rvt
     - 0
     - +10
     - yes
     - 5.64
     - 0%
     - +4.57%
   * - TT/pmos_rvt
     - 25
     - -10
     - yes
     - 12.21
     - 0%
     - +5.27%
   * - TT/pmos_rvt
     - 25
     - +0
     - no
     - 17.91
     - 0%
     - +4.95%
   * - TT/pmos_rvt
     - 25
     - +10
     - yes
     - 26.27
     - 0%
     - +4.61%
   * - TT/pmos_rvt
     - 75
     - -10
     - yes
     - 159.52
     - 0%
     - +1.33%
   * - TT/pmos_rvt
     - 75
     - +0
     - yes
     - 221.36
     - 0%
     - +1.00%
   * - TT/pmos_rvt
     - 75
     - +10
     - yes
     - 307.15
     - 0%
     - +0.68%
   * - TT/pmos_rvt
     - 100
     - -10
     - yes
     - 453.50
     - 0%
     - -1.78%
   * - TT/pmos_rvt
     - 100
     - +0
     - no
     - 615.34
     - 0%
     - -2.06%
   * - TT/pmos_rvt
     - 100
     - +10
     - yes
     - 834.72
     - 0%
     - -2.34%
   * - TT/pmos_rvt
     - 125
     - -10
     - yes
     - 1140.78
     - 0%
     - -5.14%
   * - TT/pmos_rvt
     - 125
     - +0
     - no
     - 1517.01
     - 0%
     - -5.36%
   * - TT/pmos_rvt
     - 125
     - +10
     - yes
     - 2016.34
     - 0%
     - -5.55%
   * - TT/pmos_lvt
     - -40
     - -10
     - yes
     - 1.84
     - 0%
     - -2.25%
   * - TT/pmos_lvt
     - -40
     - +0
     - no
     - 3.00
     - 0%
     - -2.51%
   * - TT/pmos_lvt
     - -40
     - +10
     - yes
     - 4.89
     - 0%
     - -2.79%
   * - TT/pmos_lvt
     - 0
     - -10
     - yes
     - 30.71
     - 0%
     - +2.95%
   * - TT/pmos_lvt
     - 0
     - +0
     - no
     - 46.58
     - 0%
     - +2.60%
   * - TT/pmos_lvt
     - 0
     - +10
     - yes
     - 70.67
     - 0%
     - +2.24%
   * - TT/pmos_lvt
     - 25
     - -10
     - yes
     - 124.70
     - 0%
     - +3.15%
   * - TT/pmos_lvt
     - 25
     - +0
     - no
     - 182.65
     - 0%
     - +2.77%
   * - TT/pmos_lvt
     - 25
     - +10
     - yes
     - 267.49
     - 0%
     - +2.39%
   * - TT/pmos_lvt
     - 75
     - -10
     - yes
     - 1173.23
     - 0%
     - -0.40%
   * - TT/pmos_lvt
     - 75
     - +0
     - yes
     - 1623.94
     - 0%
     - -0.70%
   * - TT/pmos_lvt
     - 75
     - +10
     - yes
     - 2246.36
     - 0%
     - -0.96%
   * - TT/pmos_lvt
     - 100
     - -10
     - yes
     - 2913.78
     - 0%
     - -3.06%
   * - TT/pmos_lvt
     - 100
     - +0
     - no
     - 3938.32
     - 0%
     - -3.23%
   * - TT/pmos_lvt
     - 100
     - +10
     - yes
     - 5317.92
     - 0%
     - -3.35%
   * - TT/pmos_lvt
     - 125
     - -10
     - yes
     - 6486.61
     - 0%
     - -5.78%
   * - TT/pmos_lvt
     - 125
     - +0
     - no
     - 8580.04
     - 0%
     - -5.81%
   * - TT/pmos_lvt
     - 125
     - +10
     - yes
     - 11334.63
     - 0%
     - -5.77%
   * - TT/pmos_slvt
     - -40
     - -10
     - yes
     - 37.40
     - 0%
     - -4.92%
   * - TT/pmos_slvt
     - -40
     - +0
     - no
     - 60.84
     - 0%
     - -5.30%
   * - TT/pmos_slvt
     - -40
     - +10
     - yes
     - 98.98
     - 0%
     - -5.69%
   * - TT/pmos_slvt
     - 0
     - -10
     - yes
     - 402.22
     - 0%
     - +0.54%
   * - TT/pmos_slvt
     - 0
     - +0
     - no
     - 608.81
     - 0%
     - +0.16%
   * - TT/pmos_slvt
     - 0
     - +10
     - yes
     - 921.09
     - 0%
     - -0.20%
   * - TT/pmos_slvt
     - 25
     - -10
     - yes
     - 1315.05
     - 0%
     - +1.22%
   * - TT/pmos_slvt
     - 25
     - +0
     - no
     - 1919.28
     - 0%
     - +0.94%
   * - TT/pmos_slvt
     - 25
     - +10
     - yes
     - 2798.35
     - 0%
     - +0.71%
   * - TT/pmos_slvt
     - 75
     - -10
     - yes
     - 8673.36
     - 0%
     - -0.29%
   * - TT/pmos_slvt
     - 75
     - +0
     - yes
     - 11908.06
     - 0%
     - -0.16%
   * - TT/pmos_slvt
     - 75
     - +10
     - yes
     - 16314.21
     - 0%
     - +0.06%
   * - TT/pmos_slvt
     - 100
     - -10
     - yes
     - 18524.25
     - 0%
     - -1.59%
   * - TT/pmos_slvt
     - 100
     - +0
     - no
     - 24776.24
     - 0%
     - -1.26%
   * - TT/pmos_slvt
     - 100
     - +10
     - yes
     - 33049.05
     - 0%
     - -0.83%
   * - TT/pmos_slvt
     - 125
     - -10
     - yes
     - 35949.42
     - 0%
     - -3.01%
   * - TT/pmos_slvt
     - 125
     - +0
     - no
     - 46943.88
     - 0%
     - -2.51%
   * - TT/pmos_slvt
     - 125
     - +10
     - yes
     - 61102.69
     - 0%
     - -1.94%
   * - FF/pmos_lvt
     - -40
     - -10
     - yes
     - 2.88
     - 0%
     - -4.18%
   * - FF/pmos_lvt
     - -40
     - +0
     - no
     - 4.70
     - 0%
     - -4.34%
   * - FF/pmos_lvt
     - -40
     - +10
     - yes
     - 7.66
     - 0%
     - -4.53%
   * - FF/pmos_lvt
     - 0
     - -10
     - yes
     - 46.38
     - 0%
     - +1.38%
   * - FF/pmos_lvt
     - 0
     - +0
     - no
     - 70.37
     - 0%
     - +1.05%
   * - FF/pmos_lvt
     - 0
     - +10
     - yes
     - 106.76
     - 0%
     - +0.70%
   * - FF/pmos_lvt
     - 25
     - -10
     - yes
     - 185.15
     - 0%
     - +1.64%
   * - FF/pmos_lvt
     - 25
     - +0
     - no
     - 271.20
     - 0%
     - +1.24%
   * - FF/pmos_lvt
     - 25
     - +10
     - yes
     - 397.19
     - 0%
     - +0.83%
   * - FF/pmos_lvt
     - 75
     - -10
     - yes
     - 1695.19
     - 0%
     - -2.04%
   * - FF/pmos_lvt
     - 75
     - +0
     - yes
     - 2346.15
     - 0%
     - -2.40%
   * - FF/pmos_lvt
     - 75
     - +10
     - yes
     - 3244.85
     - 0%
     - -2.75%
   * - FF/pmos_lvt
     - 100
     - -10
     - yes
     - 4163.36
     - 0%
     - -4.81%
   * - FF/pmos_lvt
     - 100
     - +0
     - no
     - 5626.09
     - 0%
     - -5.06%
   * - FF/pmos_lvt
     - 100
     - +10
     - yes
     - 7594.91
     - 0%
     - -5.27%
   * - FF/pmos_lvt
     - 125
     - -10
     - yes
     - 9177.08
     - 0%
     - -7.67%
   * - FF/pmos_lvt
     - 125
     - +0
     - no
     - 12135.33
     - 0%
     - -7.78%
   * - FF/pmos_lvt
     - 125
     - +10
     - yes
     - 16025.73
     - 0%
     - -7.84%
   * - FF/pmos_slvt
     - -40
     - -10
     - yes
     - 58.41
     - 0%
     - -6.58%
   * - FF/pmos_slvt
     - -40
     - +0
     - no
     - 95.05
     - 0%
     - -6.96%
   * - FF/pmos_slvt
     - -40
     - +10
     - yes
     - 154.63
     - 0%
     - -7.37%
   * - FF/pmos_slvt
     - 0
     - -10
     - yes
     - 606.24
     - 0%
     - -1.24%
   * - FF/pmos_slvt
     - 0
     - +0
     - no
     - 917.63
     - 0%
     - -1.70%
   * - FF/pmos_slvt
     - 0
     - +10
     - yes
     - 1388.22
     - 0%
     - -2.15%
   * - FF/pmos_slvt
     - 25
     - -10
     - yes
     - 1947.36
     - 0%
     - -0.73%
   * - FF/pmos_slvt
     - 25
     - +0
     - no
     - 2841.58
     - 0%
     - -1.11%
   * - FF/pmos_slvt
     - 25
     - +10
     - yes
     - 4141.88
     - 0%
     - -1.45%
   * - FF/pmos_slvt
     - 75
     - -10
     - yes
     - 12479.38
     - 0%
     - -2.61%
   * - FF/pmos_slvt
     - 75
     - +0
     - yes
     - 17124.09
     - 0%
     - -2.60%
   * - FF/pmos_slvt
     - 75
     - +10
     - yes
     - 23443.69
     - 0%
     - -2.48%
   * - FF/pmos_slvt
     - 100
     - -10
     - yes
     - 26337.75
     - 0%
     - -4.06%
   * - FF/pmos_slvt
     - 100
     - +0
     - no
     - 35199.19
     - 0%
     - -3.83%
   * - FF/pmos_slvt
     - 100
     - +10
     - yes
     - 46904.91
     - 0%
     - -3.48%
   * - FF/pmos_slvt
     - 125
     - -10
     - yes
     - 50563.31
     - 0%
     - -5.57%
   * - FF/pmos_slvt
     - 125
     - +0
     - no
     - 65954.16
     - 0%
     - -5.14%
   * - FF/pmos_slvt
     - 125
     - +10
     - yes
     - 85728.09
     - 0%
     - -4.59%
   * - SS/nmos_rvt
     - -40
     - -10
     - yes
     - 3.27
     - 99%
     - -0.05%
   * - SS/nmos_rvt
     - -40
     - +0
     - no
     - 3.24
     - 98%
     - -0.09%
   * - SS/nmos_rvt
     - -40
     - +10
     - yes
     - 3.23
     - 96%
     - -0.15%
   * - SS/nmos_rvt
     - 0
     - -10
     - yes
     - 4.16
     - 79%
     - +0.65%
   * - SS/nmos_rvt
     - 0
     - +0
     - no
     - 4.55
     - 71%
     - +0.91%
   * - SS/nmos_rvt
     - 0
     - +10
     - yes
     - 5.16
     - 61%
     - +1.24%
   * - SS/nmos_rvt
     - 25
     - -10
     - yes
     - 7.11
     - 47%
     - +2.43%
   * - SS/nmos_rvt
     - 25
     - +0
     - no
     - 8.78
     - 37%
     - +2.90%
   * - SS/nmos_rvt
     - 25
     - +10
     - yes
     - 11.23
     - 29%
     - +3.35%
   * - SS/nmos_rvt
     - 75
     - -10
     - yes
     - 42.78
     - 8%
     - +3.64%
   * - SS/nmos_rvt
     - 75
     - +0
     - yes
     - 57.66
     - 6%
     - +3.78%
   * - SS/nmos_rvt
     - 75
     - +10
     - yes
     - 78.19
     - 4%
     - +3.90%
   * - SS/nmos_rvt
     - 100
     - -10
     - yes
     - 105.51
     - 3%
     - +2.67%
   * - SS/nmos_rvt
     - 100
     - +0
     - no
     - 141.15
     - 2%
     - +2.74%
   * - SS/nmos_rvt
     - 100
     - +10
     - yes
     - 189.27
     - 2%
     - +2.81%
   * - SS/nmos_rvt
     - 125
     - -10
     - yes
     - 240.15
     - 1%
     - +1.29%
   * - SS/nmos_rvt
     - 125
     - +0
     - no
     - 316.90
     - 1%
     - +1.35%
   * - SS/nmos_rvt
     - 125
     - +10
     - yes
     - 418.58
     - 1%
     - +1.40%
   * - SS/pmos_rvt
     - -40
     - -10
     - yes
     - 0.06
     - 0%
     - -0.04%
   * - SS/pmos_rvt
     - -40
     - +0
     - no
     - 0.10
     - 0%
     - -0.20%
   * - SS/pmos_rvt
     - -40
     - +10
     - yes
     - 0.16
     - 0%
     - -0.37%
   * - SS/pmos_rvt
     - 0
     - -10
     - yes
     - 1.61
     - 0%
     - +5.57%
   * - SS/pmos_rvt
     - 0
     - +0
     - no
     - 2.45
     - 0%
     - +5.35%
   * - SS/pmos_rvt
     - 0
     - +10
     - yes
     - 3.72
     - 0%
     - +5.12%
   * - SS/pmos_rvt
     - 25
     - -10
     - yes
     - 8.17
     - 0%
     - +5.94%
   * - SS/pmos_rvt
     - 25
     - +0
     - no
     - 11.99
     - 0%
     - +5.69%
   * - SS/pmos_rvt
     - 25
     - +10
     - yes
     - 17.59
     - 0%
     - +5.43%
   * - SS/pmos_rvt
     - 75
     - -10
     - yes
     - 109.38
     - 0%
     - +2.33%
   * - SS/pmos_rvt
     - 75
     - +0
     - yes
     - 151.81
     - 0%
     - +2.05%
   * - SS/pmos_rvt
     - 75
     - +10
     - yes
     - 210.69
     - 0%
     - +1.76%
   * - SS/pmos_rvt
     - 100
     - -10
     - yes
     - 314.02
     - 0%
     - -0.71%
   * - SS/pmos_rvt
     - 100
     - +0
     - no
     - 426.19
     - 0%
     - -0.98%
   * - SS/pmos_rvt
     - 100
     - +10
     - yes
     - 578.27
     - 0%
     - -1.24%
   * - SS/pmos_rvt
     - 125
     - -10
     - yes
     - 796.86
     - 0%
     - -4.08%
   * - SS/pmos_rvt
     - 125
     - +0
     - no
     - 1059.96
     - 0%
     - -4.29%
   * - SS/pmos_rvt
     - 125
     - +10
     - yes
     - 1409.30
     - 0%
     - -4.48%
   * - SS/nmos_lvt
     - -40
     - -10
     - yes
     - 4.08
     - 70%
     - -0.82%
   * - SS/nmos_lvt
     - -40
     - +0
     - no
     - 4.78
     - 59%
     - -1.14%
   * - SS/nmos_lvt
     - -40
     - +10
     - yes
     - 5.94
     - 46%
     - -1.51%
   * - SS/nmos_lvt
     - 0
     - -10
     - yes
     - 17.32
     - 17%
     - +3.00%
   * - SS/nmos_lvt
     - 0
     - +0
     - no
     - 24.55
     - 12%
     - +3.16%
   * - SS/nmos_lvt
     - 0
     - +10
     - yes
     - 35.46
     - 8%
     - +3.26%
   * - SS/nmos_lvt
     - 25
     - -10
     - yes
     - 52.54
     - 6%
     - +4.30%
   * - SS/nmos_lvt
     - 25
     - +0
     - no
     - 75.03
     - 4%
     - +4.35%
   * - SS/nmos_lvt
     - 25
     - +10
     - yes
     - 107.79
     - 3%
     - +4.38%
   * - SS/nmos_lvt
     - 75
     - -10
     - yes
     - 364.25
     - 1%
     - +3.01%
   * - SS/nmos_lvt
     - 75
     - +0
     - yes
     - 500.90
     - 1%
     - +3.00%
   * - SS/nmos_lvt
     - 75
     - +10
     - yes
     - 689.26
     - 0%
     - +2.98%
   * - SS/nmos_lvt
     - 100
     - -10
     - yes
     - 815.03
     - 0%
     - +1.47%
   * - SS/nmos_lvt
     - 100
     - +0
     - no
     - 1098.37
     - 0%
     - +1.45%
   * - SS/nmos_lvt
     - 100
     - +10
     - yes
     - 1480.56
     - 0%
     - +1.43%
   * - SS/nmos_lvt
     - 125
     - -10
     - yes
     - 1665.18
     - 0%
     - -0.28%
   * - SS/nmos_lvt
     - 125
     - +0
     - no
     - 2203.23
     - 0%
     - -0.30%
   * - SS/nmos_lvt
     - 125
     - +10
     - yes
     - 2915.28
     - 0%
     - -0.31%
   * - SS/pmos_lvt
     - -40
     - -10
     - yes
     - 1.18
     - 0%
     - -1.59%
   * - SS/pmos_lvt
     - -40
     - +0
     - no
     - 1.92
     - 0%
     - -1.79%
   * - SS/pmos_lvt
     - -40
     - +10
     - yes
     - 3.13
     - 0%
     - -2.01%
   * - SS/pmos_lvt
     - 0
     - -10
     - yes
     - 20.26
     - 0%
     - +3.92%
   * - SS/pmos_lvt
     - 0
     - +0
     - no
     - 30.74
     - 0%
     - +3.63%
   * - SS/pmos_lvt
     - 0
     - +10
     - yes
     - 46.64
     - 0%
     - +3.32%
   * - SS/pmos_lvt
     - 25
     - -10
     - yes
     - 83.59
     - 0%
     - +4.24%
   * - SS/pmos_lvt
     - 25
     - +0
     - no
     - 122.45
     - 0%
     - +3.92%
   * - SS/pmos_lvt
     - 25
     - +10
     - yes
     - 179.37
     - 0%
     - +3.59%
   * - SS/pmos_lvt
     - 75
     - -10
     - yes
     - 806.56
     - 0%
     - +0.80%
   * - SS/pmos_lvt
     - 75
     - +0
     - yes
     - 1116.81
     - 0%
     - +0.53%
   * - SS/pmos_lvt
     - 75
     - +10
     - yes
     - 1545.51
     - 0%
     - +0.29%
   * - SS/pmos_lvt
     - 100
     - -10
     - yes
     - 2024.27
     - 0%
     - -1.88%
   * - SS/pmos_lvt
     - 100
     - +0
     - no
     - 2737.33
     - 0%
     - -2.03%
   * - SS/pmos_lvt
     - 100
     - +10
     - yes
     - 3698.20
     - 0%
     - -2.15%
   * - SS/pmos_lvt
     - 125
     - -10
     - yes
     - 4549.18
     - 0%
     - -4.65%
   * - SS/pmos_lvt
     - 125
     - +0
     - no
     - 6020.78
     - 0%
     - -4.67%
   * - SS/pmos_lvt
     - 125
     - +10
     - yes
     - 7958.88
     - 0%
     - -4.64%
   * - SS/nmos_slvt
     - -40
     - -10
     - yes
     - 26.66
     - 9%
     - -2.77%
   * - SS/nmos_slvt
     - -40
     - +0
     - no
     - 41.43
     - 6%
     - -2.85%
   * - SS/nmos_slvt
     - -40
     - +10
     - yes
     - 65.31
     - 4%
     - -2.88%
   * - SS/nmos_slvt
     - 0
     - -10
     - yes
     - 187.50
     - 1%
     - +3.71%
   * - SS/nmos_slvt
     - 0
     - +0
     - no
     - 280.76
     - 1%
     - +3.76%
   * - SS/nmos_slvt
     - 0
     - +10
     - yes
     - 421.09
     - 1%
     - +3.80%
   * - SS/nmos_slvt
     - 25
     - -10
     - yes
     - 518.85
     - 1%
     - +4.90%
   * - SS/nmos_slvt
     - 25
     - +0
     - no
     - 753.07
     - 0%
     - +4.94%
   * - SS/nmos_slvt
     - 25
     - +10
     - yes
     - 1093.55
     - 0%
     - +4.98%
   * - SS/nmos_slvt
     - 75
     - -10
     - yes
     - 2707.98
     - 0%
     - +3.71%
   * - SS/nmos_slvt
     - 75
     - +0
     - yes
     - 3728.48
     - 0%
     - +3.73%
   * - SS/nmos_slvt
     - 75
     - +10
     - yes
     - 5133.05
     - 0%
     - +3.76%
   * - SS/nmos_slvt
     - 100
     - -10
     - yes
     - 5330.95
     - 0%
     - +2.24%
   * - SS/nmos_slvt
     - 100
     - +0
     - no
     - 7182.68
     - 0%
     - +2.27%
   * - SS/nmos_slvt
     - 100
     - +10
     - yes
     - 9675.34
     - 0%
     - +2.30%
   * - SS/nmos_slvt
     - 125
     - -10
     - yes
     - 9713.79
     - 0%
     - +0.56%
   * - SS/nmos_slvt
     - 125
     - +0
     - no
     - 12839.43
     - 0%
     - +0.59%
   * - SS/nmos_slvt
     - 125
     - +10
     - yes
     - 16964.37
     - 0%
     - +0.62%
   * - SS/pmos_slvt
     - -40
     - -10
     - yes
     - 23.94
     - 0%
     - -3.93%
   * - SS/pmos_slvt
     - -40
     - +0
     - no
     - 38.96
     - 0%
     - -4.24%
   * - SS/pmos_slvt
     - -40
     - +10
     - yes
     - 63.40
     - 0%
     - -4.56%
   * - SS/pmos_slvt
     - 0
     - -10
     - yes
     - 266.05
     - 0%
     - +1.68%
   * - SS/pmos_slvt
     - 0
     - +0
     - no
     - 402.84
     - 0%
     - +1.34%
   * - SS/pmos_slvt
     - 0
     - +10
     - yes
     - 609.73
     - 0%
     - +1.02%
   * - SS/pmos_slvt
     - 25
     - -10
     - yes
     - 884.21
     - 0%
     - +2.36%
   * - SS/pmos_slvt
     - 25
     - +0
     - no
     - 1291.13
     - 0%
     - +2.10%
   * - SS/pmos_slvt
     - 25
     - +10
     - yes
     - 1883.66
     - 0%
     - +1.88%
   * - SS/pmos_slvt
     - 75
     - -10
     - yes
     - 5991.63
     - 0%
     - +0.67%
   * - SS/pmos_slvt
     - 75
     - +0
     - yes
     - 8233.69
     - 0%
     - +0.77%
   * - SS/pmos_slvt
     - 75
     - +10
     - yes
     - 11292.47
     - 0%
     - +0.96%
   * - SS/pmos_slvt
     - 100
     - -10
     - yes
     - 12944.19
     - 0%
     - -0.77%
   * - SS/pmos_slvt
     - 100
     - +0
     - no
     - 17332.84
     - 0%
     - -0.48%
   * - SS/pmos_slvt
     - 100
     - +10
     - yes
     - 23151.93
     - 0%
     - -0.11%
   * - SS/pmos_slvt
     - 125
     - -10
     - yes
     - 25385.96
     - 0%
     - -2.36%
   * - SS/pmos_slvt
     - 125
     - +0
     - no
     - 33197.36
     - 0%
     - -1.93%
   * - SS/pmos_slvt
     - 125
     - +10
     - yes
     - 43282.39
     - 0%
     - -1.43%

Gate current far from the supply
--------------------------------

Gate current of one fin at V_gs = -3 V in the device's own terms, drain, source and body at 0 and 25 C, the sum of the channel and edge tunnelling currents (``igcs``, ``igcd``, ``igs`` and ``igd``). The tunnelling exponents of the VS model continue linearly past a fixed bias, so that no current can overflow.

.. list-table:: Gate current at 25 C, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt, FF/pmos_slvt, SS/nmos_rvt, SS/pmos_rvt, SS/nmos_lvt, SS/pmos_lvt, SS/nmos_slvt and SS/pmos_slvt
   :header-rows: 1

   * - card
     - VS (uA)
     - BSIM-CMG (uA)
   * - TT/nmos_rvt
     - -1.22
     - -24
   * - TT/pmos_rvt
     - -211
     - -279
   * - TT/pmos_lvt
     - -9.54
     - -297
   * - TT/pmos_slvt
     - -4.11
     - -317
   * - FF/pmos_lvt
     - -10.2
     - -316
   * - FF/pmos_slvt
     - -4.38
     - -337
   * - SS/nmos_rvt
     - -1.14
     - -22.5
   * - SS/pmos_rvt
     - -201
     - -261
   * - SS/nmos_lvt
     - -0.767
     - -11.3
   * - SS/pmos_lvt
     - -8.87
     - -278
   * - SS/nmos_slvt
     - -0.546
     - -6.06
   * - SS/pmos_slvt
     - -3.85
     - -296

C-V
---

C-V errors are relative, on the unseen C-V points at each V_ds, as median / 95th percentile. C_gd and C_dg carry the gate-drain charge of every switching edge.

.. list-table:: C-V errors, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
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
     - 1.39% / 6.51%
     - 1.85% / 5.74%
     - 1.85% / 5.74%
     - 2.18% / 6.84%
   * - TT/nmos_rvt
     - 0.35
     - 176
     - 2.17% / 9.30%
     - 2.10% / 6.75%
     - 1.85% / 12.09%
     - 2.12% / 8.65%
   * - TT/nmos_rvt
     - 0.7
     - 176
     - 2.03% / 12.14%
     - 2.14% / 5.77%
     - 1.86% / 16.10%
     - 2.12% / 3.39%
   * - TT/pmos_rvt
     - 0
     - 176
     - 1.14% / 6.25%
     - 1.23% / 6.51%
     - 1.23% / 6.51%
     - 1.35% / 6.58%
   * - TT/pmos_rvt
     - 0.35
     - 176
     - 1.32% / 6.16%
     - 1.49% / 12.22%
     - 1.89% / 7.59%
     - 0.73% / 9.73%
   * - TT/pmos_rvt
     - 0.7
     - 176
     - 1.23% / 6.67%
     - 0.64% / 2.02%
     - 1.67% / 8.07%
     - 0.73% / 2.37%
   * - TT/pmos_lvt
     - 0
     - 176
     - 1.37% / 6.52%
     - 1.39% / 6.71%
     - 1.39% / 6.71%
     - 1.50% / 6.41%
   * - TT/pmos_lvt
     - 0.35
     - 176
     - 1.94% / 6.64%
     - 1.79% / 14.74%
     - 2.47% / 8.36%
     - 0.81% / 12.88%
   * - TT/pmos_lvt
     - 0.7
     - 176
     - 1.67% / 7.01%
     - 0.99% / 2.25%
     - 2.17% / 8.71%
     - 0.81% / 3.58%
   * - TT/pmos_slvt
     - 0
     - 176
     - 1.91% / 7.48%
     - 1.92% / 7.69%
     - 1.92% / 7.69%
     - 2.47% / 6.29%
   * - TT/pmos_slvt
     - 0.35
     - 176
     - 2.84% / 7.44%
     - 2.16% / 16.81%
     - 3.62% / 9.04%
     - 0.70% / 15.71%
   * - TT/pmos_slvt
     - 0.7
     - 176
     - 2.06% / 7.72%
     - 1.58% / 4.08%
     - 2.35% / 9.30%
     - 0.70% / 5.47%
   * - FF/pmos_lvt
     - 0
     - 176
     - 1.53% / 8.74%
     - 1.56% / 8.90%
     - 1.56% / 8.90%
     - 1.45% / 8.27%
   * - FF/pmos_lvt
     - 0.385
     - 176
     - 1.96% / 8.68%
     - 2.16% / 15.37%
     - 2.47% / 10.43%
     - 0.95% / 11.99%
   * - FF/pmos_lvt
     - 0.77
     - 176
     - 2.01% / 9.32%
     - 1.12% / 2.98%
     - 1.82% / 11.24%
     - 0.95% / 4.61%
   * - FF/pmos_slvt
     - 0
     - 176
     - 1.98% / 9.58%
     - 1.92% / 9.77%
     - 1.92% / 9.77%
     - 2.64% / 7.57%
   * - FF/pmos_slvt
     - 0.385
     - 176
     - 2.53% / 9.28%
     - 2.77% / 17.44%
     - 3.26% / 10.78%
     - 0.79% / 14.75%
   * - FF/pmos_slvt
     - 0.77
     - 176
     - 2.45% / 9.82%
     - 1.64% / 5.07%
     - 2.28% / 11.50%
     - 0.79% / 6.80%
   * - SS/nmos_rvt
     - 0
     - 176
     - 0.94% / 4.45%
     - 1.47% / 4.14%
     - 1.47% / 4.14%
     - 2.20% / 5.20%
   * - SS/nmos_rvt
     - 0.315
     - 176
     - 1.44% / 7.25%
     - 1.71% / 8.19%
     - 1.47% / 9.86%
     - 2.20% / 13.79%
   * - SS/nmos_rvt
     - 0.63
     - 176
     - 1.53% / 8.46%
     - 1.68% / 4.94%
     - 1.47% / 12.91%
     - 2.20% / 3.38%
   * - SS/pmos_rvt
     - 0
     - 176
     - 0.83% / 4.19%
     - 0.90% / 4.42%
     - 0.90% / 4.42%
     - 1.03% / 5.09%
   * - SS/pmos_rvt
     - 0.315
     - 176
     - 1.22% / 4.83%
     - 1.15% / 13.22%
     - 1.71% / 6.47%
     - 0.80% / 11.45%
   * - SS/pmos_rvt
     - 0.63
     - 176
     - 0.85% / 5.04%
     - 0.45% / 1.65%
     - 2.48% / 6.44%
     - 0.80% / 2.03%
   * - SS/nmos_lvt
     - 0
     - 176
     - 1.11% / 6.01%
     - 1.62% / 4.76%
     - 1.62% / 4.76%
     - 3.27% / 5.37%
   * - SS/nmos_lvt
     - 0.315
     - 176
     - 2.34% / 9.05%
     - 2.56% / 10.87%
     - 2.69% / 14.45%
     - 3.27% / 18.36%
   * - SS/nmos_lvt
     - 0.63
     - 176
     - 2.65% / 11.89%
     - 2.31% / 5.93%
     - 3.31% / 14.48%
     - 3.17% / 3.57%
   * - SS/pmos_lvt
     - 0
     - 176
     - 1.05% / 4.53%
     - 1.10% / 4.71%
     - 1.10% / 4.71%
     - 1.18% / 4.91%
   * - SS/pmos_lvt
     - 0.315
     - 176
     - 1.79% / 5.18%
     - 1.42% / 14.93%
     - 2.31% / 7.08%
     - 0.88% / 13.85%
   * - SS/pmos_lvt
     - 0.63
     - 176
     - 1.14% / 5.35%
     - 0.64% / 1.82%
     - 2.96% / 7.02%
     - 0.88% / 3.10%
   * - SS/nmos_slvt
     - 0
     - 176
     - 1.42% / 6.96%
     - 2.12% / 5.12%
     - 2.12% / 5.12%
     - 4.13% / 5.62%
   * - SS/nmos_slvt
     - 0.315
     - 176
     - 3.43% / 9.27%
     - 3.60% / 11.95%
     - 4.48% / 16.17%
     - 4.13% / 21.03%
   * - SS/nmos_slvt
     - 0.63
     - 176
     - 4.04% / 13.66%
     - 2.79% / 6.28%
     - 5.24% / 17.24%
     - 3.27% / 4.13%
   * - SS/pmos_slvt
     - 0
     - 176
     - 1.47% / 5.14%
     - 1.43% / 5.28%
     - 1.43% / 5.28%
     - 1.66% / 4.55%
   * - SS/pmos_slvt
     - 0.315
     - 176
     - 2.36% / 5.55%
     - 1.74% / 15.41%
     - 2.92% / 7.38%
     - 0.77% / 15.38%
   * - SS/pmos_slvt
     - 0.63
     - 176
     - 1.42% / 5.66%
     - 1.05% / 2.67%
     - 3.23% / 7.10%
     - 0.77% / 4.06%

Safe operation
--------------

On every forward curve of the kit card's sweep, up to V_gs = VDD + 0.45 V and V_ds = VDD + 0.1 V, ``quvana.fit.safe`` compares the sign of g_m and of g_ds between neighbouring grid points with BSIM-CMG's, wherever BSIM-CMG's conductance exceeds 1% of the largest on that curve. BSIM-CMG itself has negative g_m in places, so the rule is a comparison. A card that breaks it fails its fit and the device gate.

.. list-table:: Signs of g_m and g_ds, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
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
   * - FF/pmos_lvt
     - 10115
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

.. list-table:: I_on changes at 25 C, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt, FF/pmos_slvt, SS/nmos_rvt, SS/pmos_rvt, SS/nmos_lvt, SS/pmos_lvt, SS/nmos_slvt and SS/pmos_slvt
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
     - -4.29%
     - u0 x 0.9 and vsat x 0.9
     - -6.76%
   * - TT/nmos_rvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -2.49%
     - vsat x 0.9
     - -3.67%
   * - TT/nmos_rvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -8.74%
     - phig moved 30 mV
     - -8.89%
   * - TT/nmos_rvt
     - series resistance removed
     - rs = rd = 0
     - +59.58%
     - rdsw = rdswmin = lrdsw = 0
     - +48.22%
   * - TT/pmos_rvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -6.01%
     - u0 x 0.9 and vsat x 0.9
     - -6.51%
   * - TT/pmos_rvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -0.62%
     - vsat x 0.9
     - -0.35%
   * - TT/pmos_rvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -9.59%
     - phig moved 30 mV
     - -9.46%
   * - TT/pmos_rvt
     - series resistance removed
     - rs = rd = 0
     - +59.27%
     - rdsw = rdswmin = lrdsw = 0
     - +56.19%
   * - TT/pmos_lvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -5.54%
     - u0 x 0.9 and vsat x 0.9
     - -6.12%
   * - TT/pmos_lvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -0.69%
     - vsat x 0.9
     - -0.42%
   * - TT/pmos_lvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -7.64%
     - phig moved 30 mV
     - -7.27%
   * - TT/pmos_lvt
     - series resistance removed
     - rs = rd = 0
     - +70.50%
     - rdsw = rdswmin = lrdsw = 0
     - +67.29%
   * - TT/pmos_slvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -5.22%
     - u0 x 0.9 and vsat x 0.9
     - -5.88%
   * - TT/pmos_slvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -0.72%
     - vsat x 0.9
     - -0.45%
   * - TT/pmos_slvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -6.06%
     - phig moved 30 mV
     - -5.54%
   * - TT/pmos_slvt
     - series resistance removed
     - rs = rd = 0
     - +79.46%
     - rdsw = rdswmin = lrdsw = 0
     - +77.10%
   * - FF/pmos_lvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -4.38%
     - u0 x 0.9 and vsat x 0.9
     - -5.27%
   * - FF/pmos_lvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -0.86%
     - vsat x 0.9
     - -0.39%
   * - FF/pmos_lvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -6.05%
     - phig moved 30 mV
     - -5.47%
   * - FF/pmos_lvt
     - series resistance removed
     - rs = rd = 0
     - +105.98%
     - rdsw = rdswmin = lrdsw = 0
     - +102.56%
   * - FF/pmos_slvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -4.08%
     - u0 x 0.9 and vsat x 0.9
     - -5.11%
   * - FF/pmos_slvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -0.91%
     - vsat x 0.9
     - -0.41%
   * - FF/pmos_slvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -4.92%
     - phig moved 30 mV
     - -4.16%
   * - FF/pmos_slvt
     - series resistance removed
     - rs = rd = 0
     - +117.50%
     - rdsw = rdswmin = lrdsw = 0
     - +115.35%
   * - SS/nmos_rvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -4.94%
     - u0 x 0.9 and vsat x 0.9
     - -7.31%
   * - SS/nmos_rvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -2.44%
     - vsat x 0.9
     - -3.60%
   * - SS/nmos_rvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -12.11%
     - phig moved 30 mV
     - -12.17%
   * - SS/nmos_rvt
     - series resistance removed
     - rs = rd = 0
     - +45.48%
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
     - -0.49%
     - vsat x 0.9
     - -0.30%
   * - SS/pmos_rvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -12.68%
     - phig moved 30 mV
     - -12.68%
   * - SS/pmos_rvt
     - series resistance removed
     - rs = rd = 0
     - +39.44%
     - rdsw = rdswmin = lrdsw = 0
     - +36.98%
   * - SS/nmos_lvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -3.93%
     - u0 x 0.9 and vsat x 0.9
     - -7.05%
   * - SS/nmos_lvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -3.23%
     - vsat x 0.9
     - -3.93%
   * - SS/nmos_lvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -9.36%
     - phig moved 30 mV
     - -9.18%
   * - SS/nmos_lvt
     - series resistance removed
     - rs = rd = 0
     - +50.30%
     - rdsw = rdswmin = lrdsw = 0
     - +41.18%
   * - SS/pmos_lvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -6.48%
     - u0 x 0.9 and vsat x 0.9
     - -6.90%
   * - SS/pmos_lvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -0.57%
     - vsat x 0.9
     - -0.41%
   * - SS/pmos_lvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -9.99%
     - phig moved 30 mV
     - -9.75%
   * - SS/pmos_lvt
     - series resistance removed
     - rs = rd = 0
     - +48.65%
     - rdsw = rdswmin = lrdsw = 0
     - +45.44%
   * - SS/nmos_slvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -3.52%
     - u0 x 0.9 and vsat x 0.9
     - -6.89%
   * - SS/nmos_slvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -3.48%
     - vsat x 0.9
     - -4.02%
   * - SS/nmos_slvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -7.55%
     - phig moved 30 mV
     - -7.24%
   * - SS/nmos_slvt
     - series resistance removed
     - rs = rd = 0
     - +54.15%
     - rdsw = rdswmin = lrdsw = 0
     - +45.78%
   * - SS/pmos_slvt
     - thermal velocity 10% lower
     - vth x 0.9
     - -6.11%
     - u0 x 0.9 and vsat x 0.9
     - -6.59%
   * - SS/pmos_slvt
     - saturation velocity 10% lower
     - vsat0 x 0.9
     - -0.62%
     - vsat x 0.9
     - -0.47%
   * - SS/pmos_slvt
     - threshold 30 mV higher
     - vt0 + 30 mV
     - -7.86%
     - phig moved 30 mV
     - -7.44%
   * - SS/pmos_slvt
     - series resistance removed
     - rs = rd = 0
     - +56.60%
     - rdsw = rdswmin = lrdsw = 0
     - +53.17%

Low-field mobility at 25 C, from eq. 12c of the VS card and ``u0`` of the kit card:

.. list-table:: Mobility at 25 C, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt, FF/pmos_slvt, SS/nmos_rvt, SS/pmos_rvt, SS/nmos_lvt, SS/pmos_lvt, SS/nmos_slvt and SS/pmos_slvt
   :header-rows: 1

   * - card
     - VS mu_0 (cm^2/Vs)
     - BSIM-CMG u0 (cm^2/Vs)
   * - TT/nmos_rvt
     - 238
     - 252
   * - TT/pmos_rvt
     - 382
     - 209
   * - TT/pmos_lvt
     - 396
     - 227
   * - TT/pmos_slvt
     - 375
     - 237
   * - FF/pmos_lvt
     - 494
     - 237
   * - FF/pmos_slvt
     - 386
     - 247
   * - SS/nmos_rvt
     - 244
     - 242
   * - SS/pmos_rvt
     - 322
     - 199
   * - SS/nmos_lvt
     - 634
     - 273
   * - SS/pmos_lvt
     - 328
     - 217
   * - SS/nmos_slvt
     - 791
     - 293
   * - SS/pmos_slvt
     - 277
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
     - 504.04
     - 498.09
     - +1.20%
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
     - 771.53
     - 761.29
     - +1.35%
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
     - cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 104
     - 0.0132 to 0.000102
   * - channel_low
     - vt0, n0, lambda, ua, eu, ud, ucs
     - 34
     - 2400
     - 244
     - 3.49 to 0.0583
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, ptwg, vt0, n0
     - 166
     - 1500
     - 675
     - 0.135 to 0.0146
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 76
     - 0.0213 to 0.00835
   * - gidl
     - agidl, bgidl, egidl
     - 250
     - 400
     - 52
     - 3.96 to 1.15e-08
   * - gate
     - aigc, bigc, cigc, pigcd
     - 134
     - 200
     - 45
     - 0.137 to 0.02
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
     - 14
     - 0.0338 to 0.0197
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, ptwgt, tgidl, igt
     - 1581
     - 900
     - 270
     - 0.734 to 0.0533
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 8094
     - 3600
     - 1135
     - 0.107 to 0.00564
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 8094
     - 3600
     - 841
     - 0.0441 to 0.0101
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 8094
     - 3600
     - 76
     - 0.0101 to 0.0101

.. list-table:: Stages of TT/pmos_rvt, fitted at -40, 0, 25, 100 and 125 C
   :header-rows: 1

   * - stage
     - free parameters
     - points
     - budget
     - evaluations
     - cost
   * - cv_zero
     - cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 87
     - 0.00566 to 0.000106
   * - channel_low
     - vt0, n0, lambda, ua, eu, ud, ucs
     - 35
     - 2400
     - 367
     - 4.9 to 0.0267
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, ptwg, vt0, n0
     - 166
     - 1500
     - 162
     - 0.0365 to 0.00172
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 72
     - 0.00562 to 0.00202
   * - gidl
     - agidl, bgidl, egidl
     - 25
     - 400
     - 49
     - 10.7 to 6.47e-11
   * - gate
     - aigc, bigc, cigc, pigcd
     - 151
     - 200
     - 40
     - 1.21 to 0.0165
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 324
     - 300
     - 55
     - 2.23 to 0.119
   * - resistance
     - rs
     - 143
     - 200
     - 10
     - 0.00729 to 0.00272
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, ptwgt, tgidl, igt
     - 1530
     - 900
     - 157
     - 1.15 to 0.00999
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 8097
     - 3600
     - 1777
     - 0.0218 to 0.00611

.. list-table:: Stages of TT/pmos_lvt, fitted at -40, 0, 25, 100 and 125 C
   :header-rows: 1

   * - stage
     - free parameters
     - points
     - budget
     - evaluations
     - cost
   * - cv_zero
     - cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 67
     - 0.00469 to 0.000118
   * - channel_low
     - vt0, n0, lambda, ua, eu, ud, ucs
     - 34
     - 2400
     - 1119
     - 5.35 to 0.0222
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, ptwg, vt0, n0
     - 168
     - 1500
     - 120
     - 0.0353 to 0.00219
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 76
     - 0.0074 to 0.00188
   * - gidl
     - agidl, bgidl, egidl
     - 17
     - 400
     - 58
     - 14.7 to 1.01e-10
   * - gate
     - aigc, bigc, cigc, pigcd
     - 163
     - 200
     - 58
     - 1.8 to 0.0193
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 313
     - 300
     - 45
     - 2.25 to 1.76e-13
   * - resistance
     - rs
     - 146
     - 200
     - 10
     - 0.00994 to 0.00228
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, ptwgt, tgidl, igt
     - 1523
     - 900
     - 147
     - 1.05 to 0.0105
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 8134
     - 3600
     - 1224
     - 0.0214 to 0.00629

.. list-table:: Stages of TT/pmos_slvt, fitted at -40, 0, 25, 100 and 125 C
   :header-rows: 1

   * - stage
     - free parameters
     - points
     - budget
     - evaluations
     - cost
   * - cv_zero
     - cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 105
     - 0.0132 to 0.000127
   * - channel_low
     - vt0, n0, lambda, ua, eu, ud, ucs
     - 35
     - 2400
     - 1015
     - 5.47 to 0.022
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, ptwg, vt0, n0
     - 171
     - 1500
     - 162
     - 0.0417 to 0.00207
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 80
     - 0.00707 to 0.00195
   * - gidl
     - agidl, bgidl, egidl
     - 9
     - 400
     - 67
     - 18.4 to 4.76e-11
   * - gate
     - aigc, bigc, cigc, pigcd
     - 166
     - 200
     - 35
     - 2.33 to 0.0245
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 313
     - 300
     - 35
     - 2.73 to 2.52e-13
   * - resistance
     - rs
     - 160
     - 200
     - 10
     - 0.00876 to 0.00274
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, ptwgt, tgidl, igt
     - 1536
     - 900
     - 131
     - 1.21 to 0.0126
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 8172
     - 3600
     - 1099
     - 0.0243 to 0.0076

.. list-table:: Stages of FF/pmos_lvt, fitted at -40, 0, 25, 100 and 125 C
   :header-rows: 1

   * - stage
     - free parameters
     - points
     - budget
     - evaluations
     - cost
   * - cv_zero
     - cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 74
     - 0.00864 to 0.00017
   * - channel_low
     - vt0, n0, lambda, ua, eu, ud, ucs
     - 35
     - 2400
     - 594
     - 7.24 to 0.0135
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, ptwg, vt0, n0
     - 191
     - 1500
     - 180
     - 0.0373 to 0.00379
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 76
     - 0.011 to 0.00396
   * - gidl
     - agidl, bgidl, egidl
     - 19
     - 400
     - 58
     - 10.7 to 2.19e-10
   * - gate
     - aigc, bigc, cigc, pigcd
     - 186
     - 200
     - 40
     - 1.62 to 0.0403
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 344
     - 300
     - 130
     - 2.02 to 9.01e-13
   * - resistance
     - rs
     - 171
     - 200
     - 12
     - 0.0105 to 0.00459
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, ptwgt, tgidl, igt
     - 1726
     - 900
     - 166
     - 1.16 to 0.0161
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 9071
     - 3600
     - 1524
     - 0.0381 to 0.00972

.. list-table:: Stages of FF/pmos_slvt, fitted at -40, 0, 25, 100 and 125 C
   :header-rows: 1

   * - stage
     - free parameters
     - points
     - budget
     - evaluations
     - cost
   * - cv_zero
     - cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 75
     - 0.019 to 0.000183
   * - channel_low
     - vt0, n0, lambda, ua, eu, ud, ucs
     - 36
     - 2400
     - 899
     - 6.6 to 0.0135
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, ptwg, vt0, n0
     - 192
     - 1500
     - 162
     - 0.0383 to 0.00362
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 82
     - 0.0119 to 0.00425
   * - gidl
     - agidl, bgidl, egidl
     - 10
     - 400
     - 66
     - 12.6 to 1.21e-10
   * - gate
     - aigc, bigc, cigc, pigcd
     - 189
     - 200
     - 35
     - 2.08 to 0.0345
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 344
     - 300
     - 35
     - 2.53 to 1.33e-12
   * - resistance
     - rs
     - 183
     - 200
     - 12
     - 0.0139 to 0.00692
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, ptwgt, tgidl, igt
     - 1760
     - 900
     - 165
     - 1.28 to 0.0168
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 9104
     - 3600
     - 1308
     - 0.0418 to 0.0113

.. list-table:: Stages of SS/nmos_rvt, fitted at -40, 0, 25, 100 and 125 C
   :header-rows: 1

   * - stage
     - free parameters
     - points
     - budget
     - evaluations
     - cost
   * - cv_zero
     - cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 73
     - 0.0124 to 7.03e-05
   * - channel_low
     - vt0, n0, lambda, ua, eu, ud, ucs
     - 33
     - 2400
     - 280
     - 2.44 to 0.0632
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, ptwg, vt0, n0
     - 154
     - 1500
     - 161
     - 0.158 to 0.0161
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 76
     - 0.0139 to 0.00476
   * - gidl
     - agidl, bgidl, egidl
     - 246
     - 400
     - 48
     - 3.43 to 1.81e-08
   * - gate
     - aigc, bigc, cigc, pigcd
     - 122
     - 200
     - 50
     - 0.122 to 0.0188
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
     - 12
     - 0.0193 to 0.0108
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, ptwgt, tgidl, igt
     - 1527
     - 900
     - 200
     - 0.581 to 0.0296
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7558
     - 3600
     - 1346
     - 0.0585 to 0.00487
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7558
     - 3600
     - 720
     - 0.0602 to 0.0082
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7558
     - 3600
     - 114
     - 0.0082 to 0.0082

.. list-table:: Stages of SS/pmos_rvt, fitted at -40, 0, 25, 100 and 125 C
   :header-rows: 1

   * - stage
     - free parameters
     - points
     - budget
     - evaluations
     - cost
   * - cv_zero
     - cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 78
     - 0.00317 to 7.51e-05
   * - channel_low
     - vt0, n0, lambda, ua, eu, ud, ucs
     - 32
     - 2400
     - 353
     - 3.43 to 0.0343
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, ptwg, vt0, n0
     - 155
     - 1500
     - 140
     - 0.0462 to 0.0018
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 72
     - 0.00443 to 0.00163
   * - gidl
     - agidl, bgidl, egidl
     - 23
     - 400
     - 64
     - 13.9 to 3.14e-11
   * - gate
     - aigc, bigc, cigc, pigcd
     - 139
     - 200
     - 46
     - 1.28 to 0.0143
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 338
     - 300
     - 70
     - 2.41 to 0.123
   * - resistance
     - rs
     - 127
     - 200
     - 10
     - 0.00651 to 0.00165
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, ptwgt, tgidl, igt
     - 1394
     - 900
     - 177
     - 1.1 to 0.00736
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7565
     - 3600
     - 1522
     - 0.0177 to 0.00475

.. list-table:: Stages of SS/nmos_lvt, fitted at -40, 0, 25, 100 and 125 C
   :header-rows: 1

   * - stage
     - free parameters
     - points
     - budget
     - evaluations
     - cost
   * - cv_zero
     - cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 70
     - 0.00114 to 8.09e-05
   * - channel_low
     - vt0, n0, lambda, ua, eu, ud, ucs
     - 35
     - 2400
     - 286
     - 3.08 to 0.0548
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, ptwg, vt0, n0
     - 156
     - 1500
     - 120
     - 0.146 to 0.0151
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 76
     - 0.0181 to 0.00625
   * - gidl
     - agidl, bgidl, egidl
     - 211
     - 400
     - 24
     - 0.0148 to 4.75e-09
   * - gate
     - aigc, bigc, cigc, pigcd
     - 269
     - 200
     - 40
     - 0.142 to 0.0135
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 248
     - 300
     - 20
     - 0.00859 to 6.61e-14
   * - resistance
     - rs
     - 133
     - 200
     - 12
     - 0.0248 to 0.014
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, ptwgt, tgidl, igt
     - 1492
     - 900
     - 211
     - 0.569 to 0.0297
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7598
     - 3600
     - 1304
     - 0.0634 to 0.00638

.. list-table:: Stages of SS/pmos_lvt, fitted at -40, 0, 25, 100 and 125 C
   :header-rows: 1

   * - stage
     - free parameters
     - points
     - budget
     - evaluations
     - cost
   * - cv_zero
     - cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 49
     - 0.00168 to 8.35e-05
   * - channel_low
     - vt0, n0, lambda, ua, eu, ud, ucs
     - 34
     - 2400
     - 570
     - 3.84 to 0.0323
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, ptwg, vt0, n0
     - 156
     - 1500
     - 181
     - 0.045 to 0.00297
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 80
     - 0.00579 to 0.00168
   * - gidl
     - agidl, bgidl, egidl
     - 14
     - 400
     - 58
     - 16.8 to 1.59e-11
   * - gate
     - aigc, bigc, cigc, pigcd
     - 149
     - 200
     - 50
     - 1.85 to 0.0193
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 319
     - 300
     - 45
     - 2.37 to 1.35e-13
   * - resistance
     - rs
     - 133
     - 200
     - 10
     - 0.00874 to 0.00202
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, ptwgt, tgidl, igt
     - 1454
     - 900
     - 169
     - 1.11 to 0.0118
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7601
     - 3600
     - 1690
     - 0.023 to 0.0046

.. list-table:: Stages of SS/nmos_slvt, fitted at -40, 0, 25, 100 and 125 C
   :header-rows: 1

   * - stage
     - free parameters
     - points
     - budget
     - evaluations
     - cost
   * - cv_zero
     - cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 89
     - 0.00405 to 8.94e-05
   * - channel_low
     - vt0, n0, lambda, ua, eu, ud, ucs
     - 35
     - 2400
     - 263
     - 3.28 to 0.0533
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, ptwg, vt0, n0
     - 158
     - 1500
     - 130
     - 0.127 to 0.013
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 76
     - 0.0208 to 0.00744
   * - gidl
     - agidl, bgidl, egidl
     - 187
     - 400
     - 37
     - 0.293 to 5.77e-09
   * - gate
     - aigc, bigc, cigc, pigcd
     - 137
     - 200
     - 40
     - 0.122 to 0.0118
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 281
     - 300
     - 35
     - 0.124 to 6.52e-14
   * - resistance
     - rs
     - 146
     - 200
     - 12
     - 0.0261 to 0.0139
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, ptwgt, tgidl, igt
     - 1528
     - 900
     - 295
     - 0.599 to 0.0244
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7633
     - 3600
     - 1303
     - 0.0565 to 0.00749

.. list-table:: Stages of SS/pmos_slvt, fitted at -40, 0, 25, 100 and 125 C
   :header-rows: 1

   * - stage
     - free parameters
     - points
     - budget
     - evaluations
     - cost
   * - cv_zero
     - cq, vt0, n0, cgso, cgdo, cdsb
     - 26
     - 400
     - 96
     - 0.00835 to 9.09e-05
   * - channel_low
     - vt0, n0, lambda, ua, eu, ud, ucs
     - 34
     - 2400
     - 416
     - 4.01 to 0.0305
   * - channel_high
     - eta0, nd, vth, vsat0, beta1, beta2, ptwg, vt0, n0
     - 158
     - 1500
     - 150
     - 0.0486 to 0.00267
   * - partition
     - theta, thetasat, thetabt
     - 52
     - 200
     - 80
     - 0.00584 to 0.00183
   * - gidl
     - agidl, bgidl, egidl
     - 7
     - 400
     - 87
     - 21.1 to 5.01e-12
   * - gate
     - aigc, bigc, cigc, pigcd
     - 152
     - 200
     - 48
     - 2.39 to 0.0178
   * - edge
     - aigsd, bigsd, cigsd, vfbsd
     - 297
     - 300
     - 35
     - 2.95 to 1.35e-13
   * - resistance
     - rs
     - 146
     - 200
     - 10
     - 0.00948 to 0.00253
   * - temperature
     - dvtt, vtht, ute, vsatt, beta2t, ptwgt, tgidl, igt
     - 1432
     - 900
     - 140
     - 1.2 to 0.0124
   * - joint
     - cq, vt0, eta0, n0, nd, lambda, vth, vsat0, beta1, beta2, ua, eu, ud, ucs, ptwg, theta, thetasat, thetabt, dvtt, vtht, ute, vsatt, beta2t, ptwgt, rs, cgso, cgdo, cdsb, agidl, bgidl, egidl, tgidl, aigc, bigc, cigc, pigcd, igt, aigsd, bigsd, cigsd, vfbsd
     - 7637
     - 3600
     - 1352
     - 0.0231 to 0.00584

The budgets are counts, and every stage run took at most half its budget. The fit times one model evaluation (the median of five, after one untimed call) over each stage's points at the table's defaults, as ``python -m quvana.fit.benchmark`` does. It writes the time over the whole fit set and the worst case, the time a card would take if every stage spent its whole budget at the measured speed, to its run log, and this table takes them from there. A refit of two cards is allotted 30 minutes of CPU time in CI, one process a card, so each card's worst case is set against 900 s; ``python -m quvana.fit.benchmark`` exits 1 past it. An evaluation costs mostly its fixed per-call time, so every fourth point saves less than its share. The times change from run to run and machine to machine, and the budgets and evaluations used do not.

.. list-table:: Budgets and timings, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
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
     - 17.9
     - 17300
     - 3567
     - 74
     - 900
   * - TT/pmos_rvt
     - 7487
     - 16.6
     - 10100
     - 2776
     - 78
     - 900
   * - TT/pmos_lvt
     - 7561
     - 14.9
     - 10100
     - 2924
     - 76
     - 900
   * - TT/pmos_slvt
     - 7635
     - 23.7
     - 10100
     - 2739
     - 114
     - 900
   * - FF/pmos_lvt
     - 8493
     - 28.0
     - 10100
     - 2854
     - 133
     - 900
   * - FF/pmos_slvt
     - 8560
     - 27.2
     - 10100
     - 2839
     - 127
     - 900
   * - SS/nmos_rvt
     - 6949
     - 13.4
     - 17300
     - 3115
     - 72
     - 900
   * - SS/pmos_rvt
     - 6960
     - 16.6
     - 10100
     - 2532
     - 113
     - 900
   * - SS/nmos_lvt
     - 7029
     - 20.6
     - 10100
     - 2163
     - 91
     - 900
   * - SS/pmos_lvt
     - 7032
     - 14.6
     - 10100
     - 2902
     - 118
     - 900
   * - SS/nmos_slvt
     - 7102
     - 23.5
     - 10100
     - 2280
     - 130
     - 900
   * - SS/pmos_slvt
     - 7105
     - 25.0
     - 10100
     - 2414
     - 132
     - 900

.. list-table:: Timing runs, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - run log
     - command that timed it
   * - TT/nmos_rvt (``build/fit/TT/nmos_rvt.run.json``), TT/pmos_rvt (``build/fit/TT/pmos_rvt.run.json``), TT/pmos_lvt (``build/fit/TT/pmos_lvt.run.json``) and TT/pmos_slvt (``build/fit/TT/pmos_slvt.run.json``)
     - ``python -m quvana.fit --process TT --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7 -j 6``
   * - FF/pmos_lvt (``build/fit/FF/pmos_lvt.run.json``) and FF/pmos_slvt (``build/fit/FF/pmos_slvt.run.json``)
     - ``python -m quvana.fit --process FF --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7 -j 6``
   * - SS/nmos_rvt (``build/fit/SS/nmos_rvt.run.json``), SS/pmos_rvt (``build/fit/SS/pmos_rvt.run.json``), SS/nmos_lvt (``build/fit/SS/nmos_lvt.run.json``), SS/pmos_lvt (``build/fit/SS/pmos_lvt.run.json``), SS/nmos_slvt (``build/fit/SS/nmos_slvt.run.json``) and SS/pmos_slvt (``build/fit/SS/pmos_slvt.run.json``)
     - ``python -m quvana.fit --process SS --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7 -j 6``

Parameters held or tied
-----------------------

- The length terms of eqs. 3 and 4 of the reference paper (dvt0, dn0, deta, dnd) stay at zero, their long-channel values, because every kit device has L = 20 nm: V_T0, n0, eta0 and nd carry the one length.
- The band-tail term of eq. 2c is held at phitail = 0 on every card of this page, and it stays inactive from -40 to 125 C.
- The temperature laws of eq. 12 (dvtt, vtht, ute, vsatt, beta2t) and the leakage temperature terms (tgidl, igt) stay at their table defaults when a single temperature is swept; every card of this page was swept at several.
- rd follows rs, because the kit cards' series resistance is symmetric (rdsmod = 0).
- A multiplier (ua, ud, ptwg) that ends within 1% of its range from zero is fixed there, and the parameters that act only through it at their table defaults.
- Every stage before the resistance stage fits the intrinsic sweep with rs = rd = 0; the resistance stage fits rs alone on the kit card's sweep, and the joint refinement fits both sweeps with every intrinsic parameter shared.
- GISL shares agidl, bgidl and egidl with GIDL, and is fitted through GIDL only: BSIM-CMG's igisl is zero at every V_ds >= 0 point.

Every fit variable within 1% of its range from a bound, in the variable the fit varies: the natural logarithm of agidl, aigc and aigsd and mu0's exponent vtht + ute - 1 for ute. A variable on its bound is stepped 1% of its range inward and one inside it is moved halfway to the bound; the change of the joint cost says whether the bound holds the data back.

.. list-table:: Parameters near a bound, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/pmos_slvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - variable
     - value
     - bound
     - distance
     - joint cost
     - verdict
   * - TT/nmos_rvt
     - vsat0
     - 3e+05
     - upper 3e+05
     - on
     - 0.0101234 to 0.0101415
     - holds it back
   * - TT/nmos_rvt
     - theta
     - 0
     - lower 0
     - on
     - 0.0101234 to 0.0104259
     - holds it back
   * - TT/nmos_rvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.0101234 to 0.0101369
     - holds it back
   * - TT/nmos_rvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.0101234 to 0.0101316
     - holds it back
   * - TT/nmos_rvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - on
     - 0.0101234 to 0.0101251
     - holds it back
   * - TT/nmos_rvt
     - beta2t
     - -0.6
     - lower -0.6
     - on
     - 0.0101234 to 0.0101235
     - holds it back
   * - TT/nmos_rvt
     - cdsb
     - 4.472e-19
     - lower 0
     - 0.45%
     - 0.0101234 to 0.0102041
     - minimum inside
   * - TT/nmos_rvt
     - bgidl
     - 0.02993
     - lower 0
     - 0.60%
     - 0.0101234 to 0.0103761
     - minimum inside
   * - TT/nmos_rvt
     - pigcd
     - 0.01
     - lower 0.01
     - on
     - 0.0101234 to 0.0101271
     - holds it back
   * - TT/pmos_rvt
     - nd
     - 0.002467
     - lower 0
     - 0.49%
     - 0.00611213 to 0.00616015
     - minimum inside
   * - TT/pmos_rvt
     - vth
     - 1.701e+05
     - upper 1.701e+05
     - 0.01%
     - 0.00611213 to 0.0061121
     - pulls it toward the bound
   * - TT/pmos_rvt
     - vsat0
     - 3e+05
     - upper 3e+05
     - 0.01%
     - 0.00611213 to 0.00611211
     - pulls it toward the bound
   * - TT/pmos_rvt
     - theta
     - 0
     - lower 0
     - on
     - 0.00611213 to 0.00642586
     - holds it back
   * - TT/pmos_rvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.00611213 to 0.00613779
     - holds it back
   * - TT/pmos_rvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - 0.00%
     - 0.00611213 to 0.00611213
     - pulls it toward the bound
   * - TT/pmos_rvt
     - cdsb
     - 1.337e-19
     - lower 0
     - 0.13%
     - 0.00611213 to 0.00611939
     - minimum inside
   * - TT/pmos_lvt
     - nd
     - 0.003577
     - lower 0
     - 0.72%
     - 0.00628598 to 0.00639938
     - minimum inside
   * - TT/pmos_lvt
     - vth
     - 1.696e+05
     - upper 1.701e+05
     - 0.48%
     - 0.00628598 to 0.00628967
     - minimum inside
   * - TT/pmos_lvt
     - vsat0
     - 3e+05
     - upper 3e+05
     - 0.00%
     - 0.00628598 to 0.00628598
     - pulls it toward the bound
   * - TT/pmos_lvt
     - beta1
     - 10
     - upper 10
     - on
     - 0.00628598 to 0.00628598
     - holds it back
   * - TT/pmos_lvt
     - theta
     - 0
     - lower 0
     - on
     - 0.00628598 to 0.00664711
     - holds it back
   * - TT/pmos_lvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.00628598 to 0.00631384
     - holds it back
   * - TT/pmos_lvt
     - vsatt
     - 5.996e+04
     - upper 6e+04
     - 0.04%
     - 0.00628598 to 0.00628598
     - pulls it toward the bound
   * - TT/pmos_lvt
     - cdsb
     - 1.638e-19
     - lower 0
     - 0.16%
     - 0.00628598 to 0.00629662
     - minimum inside
   * - TT/pmos_slvt
     - vsat0
     - 2.996e+05
     - upper 3e+05
     - 0.13%
     - 0.00759689 to 0.00759679
     - pulls it toward the bound
   * - TT/pmos_slvt
     - beta1
     - 10
     - upper 10
     - on
     - 0.00759689 to 0.00759694
     - holds it back
   * - TT/pmos_slvt
     - theta
     - 0
     - lower 0
     - on
     - 0.00759689 to 0.00799026
     - holds it back
   * - TT/pmos_slvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.00759689 to 0.00762188
     - holds it back
   * - TT/pmos_slvt
     - vsatt
     - 5.884e+04
     - upper 6e+04
     - 0.97%
     - 0.00759689 to 0.00759686
     - pulls it toward the bound
   * - TT/pmos_slvt
     - cdsb
     - 2.08e-19
     - lower 0
     - 0.21%
     - 0.00759689 to 0.0076134
     - minimum inside
   * - FF/pmos_lvt
     - nd
     - 0.0005079
     - lower 0
     - 0.10%
     - 0.00971549 to 0.00971754
     - minimum inside
   * - FF/pmos_lvt
     - vth
     - 1.698e+05
     - upper 1.701e+05
     - 0.28%
     - 0.00971549 to 0.009715
     - pulls it toward the bound
   * - FF/pmos_lvt
     - beta1
     - 9.964
     - upper 10
     - 0.40%
     - 0.00971549 to 0.00971549
     - minimum inside
   * - FF/pmos_lvt
     - theta
     - 0
     - lower 0
     - on
     - 0.00971549 to 0.0101939
     - holds it back
   * - FF/pmos_lvt
     - thetasat
     - 0.3587
     - lower 0
     - 0.36%
     - 0.00971549 to 0.00971585
     - minimum inside
   * - FF/pmos_lvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - on
     - 0.00971549 to 0.00971557
     - holds it back
   * - FF/pmos_lvt
     - cdsb
     - 1.738e-19
     - lower 0
     - 0.17%
     - 0.00971549 to 0.00972614
     - minimum inside
   * - FF/pmos_slvt
     - nd
     - 0.002615
     - lower 0
     - 0.52%
     - 0.0112924 to 0.0113702
     - minimum inside
   * - FF/pmos_slvt
     - vth
     - 1.701e+05
     - upper 1.701e+05
     - 0.05%
     - 0.0112924 to 0.0112919
     - pulls it toward the bound
   * - FF/pmos_slvt
     - beta1
     - 10
     - upper 10
     - on
     - 0.0112924 to 0.0112925
     - holds it back
   * - FF/pmos_slvt
     - theta
     - 0
     - lower 0
     - on
     - 0.0112924 to 0.0118258
     - holds it back
   * - FF/pmos_slvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - on
     - 0.0112924 to 0.0112926
     - holds it back
   * - FF/pmos_slvt
     - cdsb
     - 1.997e-19
     - lower 0
     - 0.20%
     - 0.0112924 to 0.011306
     - minimum inside
   * - SS/nmos_rvt
     - vsat0
     - 3e+05
     - upper 3e+05
     - on
     - 0.00819616 to 0.00820927
     - holds it back
   * - SS/nmos_rvt
     - theta
     - 0
     - lower 0
     - on
     - 0.00819616 to 0.00844281
     - holds it back
   * - SS/nmos_rvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.00819616 to 0.00822046
     - holds it back
   * - SS/nmos_rvt
     - thetabt
     - 1
     - upper 1
     - on
     - 0.00819616 to 0.00820146
     - holds it back
   * - SS/nmos_rvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - on
     - 0.00819616 to 0.00819789
     - holds it back
   * - SS/nmos_rvt
     - beta2t
     - -0.6
     - lower -0.6
     - 0.00%
     - 0.00819616 to 0.00819616
     - pulls it toward the bound
   * - SS/nmos_rvt
     - cdsb
     - 3.874e-19
     - lower 0
     - 0.39%
     - 0.00819616 to 0.00826558
     - minimum inside
   * - SS/nmos_rvt
     - bgidl
     - 0.03745
     - lower 0
     - 0.75%
     - 0.00819616 to 0.00847303
     - minimum inside
   * - SS/nmos_rvt
     - pigcd
     - 0.01
     - lower 0.01
     - on
     - 0.00819616 to 0.00819978
     - holds it back
   * - SS/pmos_rvt
     - nd
     - 0.002097
     - lower 0
     - 0.42%
     - 0.00474918 to 0.00478151
     - minimum inside
   * - SS/pmos_rvt
     - vsat0
     - 2.996e+05
     - upper 3e+05
     - 0.14%
     - 0.00474918 to 0.00474891
     - pulls it toward the bound
   * - SS/pmos_rvt
     - theta
     - 0
     - lower 0
     - on
     - 0.00474918 to 0.00502432
     - holds it back
   * - SS/pmos_rvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.00474918 to 0.00478252
     - holds it back
   * - SS/pmos_rvt
     - cdsb
     - 1.183e-19
     - lower 0
     - 0.12%
     - 0.00474918 to 0.00475567
     - minimum inside
   * - SS/nmos_lvt
     - vth
     - 1.701e+05
     - upper 1.701e+05
     - on
     - 0.00638481 to 0.00647732
     - holds it back
   * - SS/nmos_lvt
     - beta1
     - 1
     - lower 1
     - on
     - 0.00638481 to 0.00864379
     - holds it back
   * - SS/nmos_lvt
     - theta
     - 0
     - lower 0
     - on
     - 0.00638481 to 0.00666939
     - holds it back
   * - SS/nmos_lvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.00638481 to 0.00640545
     - holds it back
   * - SS/nmos_lvt
     - thetabt
     - 0.9995
     - upper 1
     - 0.05%
     - 0.00638481 to 0.00638481
     - minimum inside
   * - SS/nmos_lvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - 0.00%
     - 0.00638481 to 0.00638481
     - pulls it toward the bound
   * - SS/nmos_lvt
     - cdsb
     - 5.157e-19
     - lower 0
     - 0.52%
     - 0.00638481 to 0.00650303
     - minimum inside
   * - SS/nmos_lvt
     - bgidl
     - 0.03727
     - lower 0
     - 0.75%
     - 0.00638481 to 0.00665924
     - minimum inside
   * - SS/nmos_lvt
     - pigcd
     - 0.01
     - lower 0.01
     - on
     - 0.00638481 to 0.00639039
     - holds it back
   * - SS/pmos_lvt
     - nd
     - 0.003617
     - lower 0
     - 0.72%
     - 0.00459579 to 0.00470534
     - minimum inside
   * - SS/pmos_lvt
     - vsat0
     - 3e+05
     - upper 3e+05
     - 0.00%
     - 0.00459579 to 0.00459579
     - pulls it toward the bound
   * - SS/pmos_lvt
     - beta1
     - 9.999
     - upper 10
     - 0.01%
     - 0.00459579 to 0.00459579
     - pulls it toward the bound
   * - SS/pmos_lvt
     - theta
     - 0
     - lower 0
     - on
     - 0.00459579 to 0.00491478
     - holds it back
   * - SS/pmos_lvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.00459579 to 0.00463228
     - holds it back
   * - SS/pmos_lvt
     - cdsb
     - 1.46e-19
     - lower 0
     - 0.15%
     - 0.00459579 to 0.00460536
     - minimum inside
   * - SS/nmos_slvt
     - vth
     - 1.701e+05
     - upper 1.701e+05
     - 0.00%
     - 0.00749404 to 0.00749402
     - pulls it toward the bound
   * - SS/nmos_slvt
     - beta1
     - 1
     - lower 1
     - on
     - 0.00749404 to 0.00994426
     - holds it back
   * - SS/nmos_slvt
     - theta
     - 0
     - lower 0
     - on
     - 0.00749404 to 0.00782147
     - holds it back
   * - SS/nmos_slvt
     - thetasat
     - 0.4559
     - lower 0
     - 0.46%
     - 0.00749404 to 0.00749433
     - minimum inside
   * - SS/nmos_slvt
     - vsatt
     - 6e+04
     - upper 6e+04
     - on
     - 0.00749404 to 0.00749577
     - holds it back
   * - SS/nmos_slvt
     - cdsb
     - 6.613e-19
     - lower 0
     - 0.66%
     - 0.00749404 to 0.00768074
     - minimum inside
   * - SS/nmos_slvt
     - bgidl
     - 0.03724
     - lower 0
     - 0.74%
     - 0.00749404 to 0.00780103
     - minimum inside
   * - SS/nmos_slvt
     - pigcd
     - 0.01
     - lower 0.01
     - on
     - 0.00749404 to 0.00749997
     - holds it back
   * - SS/pmos_slvt
     - vth
     - 1.691e+05
     - upper 1.701e+05
     - 0.90%
     - 0.00584298 to 0.00586406
     - minimum inside
   * - SS/pmos_slvt
     - vsat0
     - 3e+05
     - upper 3e+05
     - 0.00%
     - 0.00584298 to 0.00584298
     - pulls it toward the bound
   * - SS/pmos_slvt
     - beta1
     - 10
     - upper 10
     - on
     - 0.00584298 to 0.00584302
     - holds it back
   * - SS/pmos_slvt
     - theta
     - 0
     - lower 0
     - on
     - 0.00584298 to 0.00617884
     - holds it back
   * - SS/pmos_slvt
     - thetasat
     - 0
     - lower 0
     - on
     - 0.00584298 to 0.0058777
     - holds it back
   * - SS/pmos_slvt
     - cdsb
     - 1.734e-19
     - lower 0
     - 0.17%
     - 0.00584298 to 0.00585602
     - minimum inside
