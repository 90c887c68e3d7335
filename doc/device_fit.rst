.. Generated file: written by python -m quvana.report.device_fit (make fit). Do not edit.

Device fit
==========

This page gives the errors of the fitted VS cards on bias points that the fit did not see, against the kit's BSIM-CMG cards. You regenerate it, with its figures in ``device_fit/``, by the command of this page under What was run, after the fit and the ring oscillator runs. The same command writes the tables by temperature, region, stage and parameter, with the measured evaluation times, to ``build/reports/device_fit/``, which is not committed.

What was run
------------

This page covers every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/nmos_slvt, TT/pmos_slvt, FF/nmos_rvt, FF/pmos_rvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C. Each card was swept with BSIM-CMG as the kit gives it and as an intrinsic copy with ``rdsw``, ``rdswmin`` and ``lrdsw`` at zero, at the temperatures its fit records, by ``quvana.fit.sweeps`` (abstol 1e-18, reltol 1e-08, vntol 1e-12, instance L=2e-08 nfin=1), with the supply of its process's corner.

.. list-table:: Runs, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/nmos_slvt, TT/pmos_slvt, FF/nmos_rvt, FF/pmos_rvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - run
     - command
   * - fit of TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/nmos_slvt and TT/pmos_slvt
     - ``python -m quvana.fit --process TT --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7``
   * - fit of FF/nmos_rvt, FF/pmos_rvt, FF/pmos_lvt and FF/pmos_slvt
     - ``python -m quvana.fit --process FF --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7``
   * - fit of SS/nmos_rvt, SS/pmos_rvt, SS/nmos_lvt, SS/pmos_lvt, SS/nmos_slvt and SS/pmos_slvt
     - ``python -m quvana.fit --process SS --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7``
   * - this page
     - ``python -m quvana.report.device_fit --models models/asap7 --out doc/device_fit.rst``

Each fit prints its date, the cores it used and its timings as it runs and writes them to ``build/fit/PROCESS/CARD.run.json``. This page reads each card's log to check that it comes from the fit that wrote the card, and leaves those figures out, so that it changes only when a result does.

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
     - not met: safe operation, 1 of 8828 compared intervals differs in sign from BSIM-CMG (g_m from V_gs = 1.14 to 1.15 V at -40 C and V_ds = 0.77 V, -1.29 uS in BSIM-CMG, +32.5 uS in the model), where BSIM-CMG's current falls with V_gs; unseen medians 0.68% to 1.76%
   * - FF/nmos_lvt
     - ``quvana:card:FF/nmos_lvt``
     - not met: safe operation, 4 of 10055 compared intervals differ in sign from BSIM-CMG, from V_gs = 1.13 V at -40 C and V_ds = 0.63 V, where BSIM-CMG's current falls with V_gs and the model's still rises by under 1 uS a step; unseen medians 0.98% to 3.34%
   * - FF/nmos_slvt
     - ``quvana:card:FF/nmos_slvt``
     - not met: safe operation, 4 of 10226 compared intervals differ in sign from BSIM-CMG, from V_gs = 1.09 V at -40 C and V_ds = 0.63 V, where BSIM-CMG's current falls with V_gs and the model's still rises by under 1 uS a step; unseen medians 1.61% to 4.06%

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

Results by card
---------------

Each row gives a card's worst figures. The median is that of the channel-current error (VS - BSIM-CMG)/\|BSIM-CMG\| in strong inversion on the worst of the four unseen sets of the device gate, ``python -m quvana.fit.gate``, which fails a card above 5%. I_on is the channel current at V_gs = V_ds = VDD and I_off the channel and GIDL current at V_gs = 0 and V_ds = VDD, each at the swept temperature where its error is largest. V_T at V_ds = 0 and DIBL come from the gate voltage at which each Id-Vg curve reaches 100 nA·W/L, on BSIM-CMG's curves and the VS card's alike, at the temperature where the two differ most. The C-V column gives the largest median error of C_gg, C_gd, C_dg and C_dd over the C-V drain biases. The fit starts rs at the kit card's own resistance a side and bounds it from 0 to 20000 ohm. The free parameters are those of the final joint refinement, the fixed ones the table's other fitted parameters, and rd, which follows rs, is in neither. A standard error wider than 1% of its range does not fail a card.

.. list-table:: Results by card, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/nmos_slvt, TT/pmos_slvt, FF/nmos_rvt, FF/pmos_rvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - worst unseen median (set)
     - its 95th percentile
     - I_on error
     - I_off error
     - V_T at V_ds = 0, VS / BSIM-CMG (V)
     - DIBL, VS / BSIM-CMG (mV/V)
     - worst C-V median
     - rs, fitted / kit card (ohm)
     - free / fixed parameters
     - widest standard error (share of range)
   * - TT/nmos_rvt
     - 1.45% (reversed)
     - 5.06%
     - -1.98% at -40 C
     - +2.19% at 75 C
     - 0.2653 / 0.2637 at 125 C
     - 41.4 / 39.1 at 125 C
     - C_dg 2.71% at V_ds = 0.7 V
     - 1136 / 1479
     - 37 / 3
     - ud 5.89%
   * - TT/pmos_rvt
     - 2.89% (curves)
     - 4.50%
     - -2.77% at -40 C
     - -5.85% at 125 C
     - 0.2470 / 0.2456 at 125 C
     - 58.0 / 56.9 at 125 C
     - C_dg 1.92% at V_ds = 0.35 V
     - 1551 / 1777
     - 37 / 3
     - beta1 33.1%
   * - TT/pmos_lvt
     - 3.21% (curves)
     - 5.68%
     - -2.11% at -40 C
     - -7.04% at 125 C
     - 0.1855 / 0.1838 at 125 C
     - 58.0 / 56.6 at 125 C
     - C_dg 2.65% at V_ds = 0.35 V
     - 1538 / 1777
     - 37 / 3
     - beta1 45.4%
   * - TT/nmos_slvt
     - 1.73% (reversed)
     - 6.71%
     - -1.71% at -40 C
     - +4.14% at 25 C
     - 0.1331 / 0.1317 at 125 C
     - 42.1 / 39.4 at 125 C
     - C_dg 6.87% at V_ds = 0.7 V
     - 1095 / 1479
     - 38 / 2
     - ud 7.02%
   * - TT/pmos_slvt
     - 3.09% (curves)
     - 5.17%
     - -1.39% at -40 C
     - -6.02% at -40 C
     - 0.1229 / 0.1216 at 125 C
     - 57.9 / 56.5 at 125 C
     - C_dg 3.63% at V_ds = 0.35 V
     - 1537 / 1777
     - 37 / 3
     - beta1 77.7%
   * - FF/nmos_rvt
     - 3.26% (reversed)
     - 6.61%
     - -3.29% at -40 C
     - +1.77% at 75 C
     - 0.2515 / 0.2490 at 125 C
     - 43.6 / 39.3 at 125 C
     - C_dg 2.91% at V_ds = 0.77 V
     - 994 / 1327
     - 38 / 2
     - ud 8.17%
   * - FF/pmos_rvt
     - 4.25% (curves)
     - 8.10%
     - -3.28% at -40 C
     - -7.16% at 125 C
     - 0.2363 / 0.2336 at 125 C
     - 58.4 / 57.3 at 125 C
     - C_dg 1.41% at V_ds = 0.385 V
     - 1438 / 1624
     - 36 / 4
     - beta1 42.9%
   * - FF/pmos_lvt
     - 3.77% (curves)
     - 8.01%
     - -2.64% at -40 C
     - -9.46% at 125 C
     - 0.1757 / 0.1724 at 125 C
     - 59.3 / 57.5 at 125 C
     - C_dg 2.32% at V_ds = 0.385 V
     - 1424 / 1624
     - 36 / 4
     - beta1 51.1%
   * - FF/pmos_slvt
     - 3.25% (curves)
     - 6.61%
     - -1.94% at -40 C
     - -8.76% at -40 C
     - 0.1132 / 0.1106 at 125 C
     - 59.2 / 57.7 at 125 C
     - C_dg 3.08% at V_ds = 0.385 V
     - 1422 / 1624
     - 37 / 3
     - beta1 70%
   * - SS/nmos_rvt
     - 1.22% (reversed)
     - 4.81%
     - -2.21% at -40 C
     - +3.28% at 25 C
     - 0.2837 / 0.2821 at 125 C
     - 41.2 / 39.3 at 125 C
     - C_dg 2.38% at V_ds = 0.63 V
     - 1247 / 1652
     - 37 / 3
     - pigcd 5.94%
   * - SS/pmos_rvt
     - 2.23% (curves)
     - 3.36%
     - -2.43% at -40 C
     - +5.87% at 25 C
     - 0.2612 / 0.2600 at 125 C
     - 59.8 / 58.0 at 125 C
     - C_dg 2.82% at V_ds = 0.63 V
     - 1684 / 1954
     - 37 / 3
     - beta1 45%
   * - SS/nmos_lvt
     - 1.48% (reversed)
     - 5.46%
     - -2.09% at -40 C
     - +4.90% at 25 C
     - 0.2139 / 0.2124 at 125 C
     - 41.0 / 39.2 at 125 C
     - C_dg 3.98% at V_ds = 0.63 V
     - 1235 / 1652
     - 37 / 3
     - pigcd 5.96%
   * - SS/pmos_lvt
     - 2.62% (curves)
     - 4.04%
     - -1.77% at -40 C
     - -5.49% at 125 C
     - 0.1988 / 0.1975 at 125 C
     - 59.0 / 57.2 at 125 C
     - C_dg 3.26% at V_ds = 0.63 V
     - 1675 / 1954
     - 37 / 3
     - beta1 99.8%
   * - SS/nmos_slvt
     - 1.62% (reversed)
     - 5.94%
     - -1.86% at -40 C
     - +5.39% at 25 C
     - 0.1504 / 0.1493 at 125 C
     - 40.8 / 39.2 at 125 C
     - C_dg 6.05% at V_ds = 0.63 V
     - 1230 / 1652
     - 37 / 3
     - pigcd 5.89%
   * - SS/pmos_slvt
     - 2.70% (curves)
     - 4.44%
     - -0.96% at -40 C
     - -4.32% at -40 C
     - 0.1879 / 0.1891 at 25 C
     - 58.6 / 56.8 at 125 C
     - C_dg 3.65% at V_ds = 0.63 V
     - 1677 / 1954
     - 37 / 3
     - beta1 70%

Channel current by region
-------------------------

The histograms give the channel-current error (VS - BSIM-CMG)/\|BSIM-CMG\| of each card on the four unseen sets of the device gate, one panel a region and one line a set. The regions follow V_gs - V_T from the kit card's V_T lines: below threshold up to 0, moderate inversion up to 0.1 V and strong inversion above it. A set holds the unseen points inside the full-weight reach whose BSIM-CMG channel current is at least 1e-14 A. An error past a panel's axis counts in its end bin, and the legend gives how many did. Each figure names the fit that made the card and the command of this page under its panels.

.. image:: device_fit/TT_nmos_rvt.png
   :alt: channel-current error histograms of TT/nmos_rvt

.. image:: device_fit/TT_pmos_rvt.png
   :alt: channel-current error histograms of TT/pmos_rvt

.. image:: device_fit/TT_pmos_lvt.png
   :alt: channel-current error histograms of TT/pmos_lvt

.. image:: device_fit/TT_nmos_slvt.png
   :alt: channel-current error histograms of TT/nmos_slvt

.. image:: device_fit/TT_pmos_slvt.png
   :alt: channel-current error histograms of TT/pmos_slvt

.. image:: device_fit/FF_nmos_rvt.png
   :alt: channel-current error histograms of FF/nmos_rvt

.. image:: device_fit/FF_pmos_rvt.png
   :alt: channel-current error histograms of FF/pmos_rvt

.. image:: device_fit/FF_pmos_lvt.png
   :alt: channel-current error histograms of FF/pmos_lvt

.. image:: device_fit/FF_pmos_slvt.png
   :alt: channel-current error histograms of FF/pmos_slvt

.. image:: device_fit/SS_nmos_rvt.png
   :alt: channel-current error histograms of SS/nmos_rvt

.. image:: device_fit/SS_pmos_rvt.png
   :alt: channel-current error histograms of SS/pmos_rvt

.. image:: device_fit/SS_nmos_lvt.png
   :alt: channel-current error histograms of SS/nmos_lvt

.. image:: device_fit/SS_pmos_lvt.png
   :alt: channel-current error histograms of SS/pmos_lvt

.. image:: device_fit/SS_nmos_slvt.png
   :alt: channel-current error histograms of SS/nmos_slvt

.. image:: device_fit/SS_pmos_slvt.png
   :alt: channel-current error histograms of SS/pmos_slvt

What-if response
----------------

A fitted parameter must mean what its name says, because you change it to ask what a cell does. Each column changes the VS card and BSIM-CMG's card alike, as its heading gives for each, and each cell gives the relative change of I_on (V_gs = V_ds = VDD, 25 C), VS first. The VS thermal velocity also sets the low-field mobility through eq. 12c, so its counterpart is BSIM-CMG's ``u0`` and ``vsat`` together. These are figures, not a gate.

.. list-table:: I_on changes at 25 C, VS / BSIM-CMG, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/nmos_slvt, TT/pmos_slvt, FF/nmos_rvt, FF/pmos_rvt, FF/pmos_lvt, FF/pmos_slvt, SS/nmos_rvt, SS/pmos_rvt, SS/nmos_lvt, SS/pmos_lvt, SS/nmos_slvt and SS/pmos_slvt
   :header-rows: 1

   * - card
     - thermal velocity 10% lower: vth x 0.9 / u0 x 0.9 and vsat x 0.9
     - saturation velocity 10% lower: vsat0 x 0.9 / vsat x 0.9
     - threshold 30 mV higher: vt0 + 30 mV / phig moved 30 mV
     - series resistance removed: rs = rd = 0 / rdsw = rdswmin = lrdsw = 0
   * - TT/nmos_rvt
     - -4.10% / -6.76%
     - -2.94% / -3.67%
     - -9.00% / -8.89%
     - +52.91% / +48.22%
   * - TT/pmos_rvt
     - -6.18% / -6.51%
     - -0.55% / -0.35%
     - -9.80% / -9.46%
     - +56.35% / +56.19%
   * - TT/pmos_lvt
     - -5.71% / -6.12%
     - -0.64% / -0.42%
     - -7.80% / -7.27%
     - +67.06% / +67.29%
   * - TT/nmos_slvt
     - -3.36% / -6.49%
     - -3.25% / -3.81%
     - -5.59% / -5.45%
     - +63.78% / +58.91%
   * - TT/pmos_slvt
     - -5.38% / -5.88%
     - -0.69% / -0.45%
     - -6.22% / -5.54%
     - +75.68% / +77.10%
   * - FF/nmos_rvt
     - -3.51% / -6.18%
     - -2.73% / -3.44%
     - -6.59% / -6.70%
     - +73.86% / +65.57%
   * - FF/pmos_rvt
     - -5.11% / -5.57%
     - -0.67% / -0.34%
     - -7.79% / -7.12%
     - +85.20% / +87.59%
   * - FF/pmos_lvt
     - -4.61% / -5.27%
     - -0.79% / -0.39%
     - -6.29% / -5.47%
     - +99.81% / +102.56%
   * - FF/pmos_slvt
     - -4.29% / -5.11%
     - -0.84% / -0.41%
     - -5.09% / -4.16%
     - +110.91% / +115.35%
   * - SS/nmos_rvt
     - -4.67% / -7.31%
     - -2.84% / -3.60%
     - -12.12% / -12.17%
     - +42.62% / +35.46%
   * - SS/pmos_rvt
     - -7.09% / -7.34%
     - -0.44% / -0.30%
     - -12.77% / -12.68%
     - +37.95% / +36.98%
   * - SS/nmos_lvt
     - -4.17% / -7.05%
     - -3.07% / -3.93%
     - -9.23% / -9.18%
     - +48.28% / +41.18%
   * - SS/pmos_lvt
     - -6.61% / -6.90%
     - -0.53% / -0.41%
     - -10.07% / -9.75%
     - +46.59% / +45.44%
   * - SS/nmos_slvt
     - -3.85% / -6.89%
     - -3.23% / -4.02%
     - -7.39% / -7.24%
     - +52.15% / +45.78%
   * - SS/pmos_slvt
     - -6.25% / -6.59%
     - -0.58% / -0.47%
     - -7.92% / -7.44%
     - +53.98% / +53.17%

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
     - 495.37
     - 498.09
     - -0.54%
     - 5.00%
     - pass
   * - ff
     - INVx1_ASAP7_75t_R
     - FF nmos_rvt, pmos_rvt in ``build/models/asap7/7nm_FF_vs.pm``
     - 17
     - 3
     - 0.77
     - 0
     - 358.16
     - 356.65
     - +0.42%
     - 5.00%
     - pass
   * - ss
     - INVx1_ASAP7_75t_R
     - SS nmos_rvt, pmos_rvt in ``build/models/asap7/7nm_SS_vs.pm``
     - 17
     - 3
     - 0.63
     - 100
     - 759.87
     - 761.29
     - -0.19%
     - 5.00%
     - pass

.. list-table:: Ring oscillator runs at tt, ff and ss
   :header-rows: 1

   * - corner
     - command
   * - tt
     - ``python -m quvana.char.ring --kit asap7 --corner tt``
   * - ff
     - ``python -m quvana.char.ring --kit asap7 --corner ff``
   * - ss
     - ``python -m quvana.char.ring --kit asap7 --corner ss``

Parameters fixed or near a bound
--------------------------------

A multiplier or lone term (nd, ua, ud, ptwg, theta, thetasat, thetabt, cdsb) that ends within 1% of its range from zero is fixed there, and the parameters that act only through it stay at their table defaults. ua is fixed only when it ends on zero, because its term reaches 13% of the current of the n cards at 0.6% of its range. A fit variable within 1% of its range from a bound is stepped inward, and the change of the joint cost says whether the bound holds the fit back. A side alone means that the variable lies on that bound. The details page gives each step's cost and the parameters that every fit holds or ties.

.. list-table:: Parameters fixed or near a bound, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/nmos_slvt, TT/pmos_slvt, FF/nmos_rvt, FF/pmos_rvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - fixed
     - held back by a bound
     - near a bound, not held back
   * - TT/nmos_rvt
     - theta, thetasat and cdsb at 0
     - vth (upper), vsat0 (upper), vsatt (upper), pigcd (lower)
     - beta1 (0.323% inside lower), thetabt (0.179% inside upper), bgidl (0.599% inside lower)
   * - TT/pmos_rvt
     - theta, thetasat and cdsb at 0
     - vth (upper), vsat0 (upper), ud (5.39e-05% inside upper), vsatt (upper)
     - none
   * - TT/pmos_lvt
     - theta, thetasat and cdsb at 0
     - vth (4.68e-06% inside upper), vsat0 (upper), vsatt (upper)
     - none
   * - TT/nmos_slvt
     - theta and cdsb at 0
     - vth (8.81e-06% inside upper), beta1 (lower), vsatt (upper), pigcd (lower)
     - lambda (0.0259% inside upper), ua (0.14% inside lower), ucs (0.389% inside lower), thetabt (0.515% inside upper), bgidl (0.595% inside lower)
   * - TT/pmos_slvt
     - theta, thetasat and cdsb at 0
     - vth (2.14e-07% inside upper), vsat0 (upper), beta1 (upper), vsatt (upper)
     - none
   * - FF/nmos_rvt
     - theta and cdsb at 0
     - vsat0 (upper), beta1 (0.0023% inside lower), ud (upper), ucs (lower), thetabt (upper), vsatt (upper), pigcd (lower)
     - lambda (0.808% inside upper), ua (0.0607% inside lower), bgidl (0.421% inside lower)
   * - FF/pmos_rvt
     - nd, theta, thetasat and cdsb at 0
     - vth (upper), vsat0 (upper), vsatt (upper)
     - none
   * - FF/pmos_lvt
     - nd, theta, thetasat and cdsb at 0
     - vth (upper), vsat0 (upper), vsatt (upper)
     - none
   * - FF/pmos_slvt
     - theta, thetasat and cdsb at 0
     - vth (3.9e-06% inside upper), vsat0 (3.5e-07% inside upper), beta1 (0.00117% inside upper), vsatt (upper)
     - none
   * - SS/nmos_rvt
     - theta, thetasat and cdsb at 0
     - vsat0 (upper), vsatt (upper), pigcd (lower)
     - beta1 (0.659% inside lower), bgidl (0.749% inside lower)
   * - SS/pmos_rvt
     - theta, thetasat and cdsb at 0
     - vsat0 (upper)
     - none
   * - SS/nmos_lvt
     - theta, thetasat and cdsb at 0
     - vth (7.63e-06% inside upper), vsat0 (upper), beta1 (lower), vsatt (upper), pigcd (lower)
     - bgidl (0.745% inside lower)
   * - SS/pmos_lvt
     - theta, thetasat and cdsb at 0
     - vth (0.00219% inside upper), vsat0 (upper), beta1 (0.0031% inside upper)
     - none
   * - SS/nmos_slvt
     - theta, thetasat and cdsb at 0
     - vth (upper), beta1 (lower), vsatt (upper), pigcd (lower)
     - bgidl (0.745% inside lower)
   * - SS/pmos_slvt
     - theta, thetasat and cdsb at 0
     - vth (6.56e-05% inside upper), vsat0 (upper), beta1 (upper), vsatt (0.373% inside upper)
     - none
