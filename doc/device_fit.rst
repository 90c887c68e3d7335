.. Generated file: written by python -m quvana.report.device_fit (make fit). Do not edit.

Device fit
==========

This page gives the errors of the fitted VS cards on bias points that the fit did not see, against the kit's BSIM-CMG cards. You regenerate it, with its figures in ``device_fit/``, by the command of this page under What was run, after the fit and the ring oscillator runs. The same command writes the tables by temperature, region, stage and parameter, with the measured evaluation times, to ``build/reports/device_fit/``, which is not committed.

What was run
------------

This page covers every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/nmos_slvt, TT/pmos_slvt, FF/nmos_rvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C. Each card was swept with BSIM-CMG as the kit gives it and as an intrinsic copy with ``rdsw``, ``rdswmin`` and ``lrdsw`` at zero, at the temperatures its fit records, by ``quvana.fit.sweeps`` (abstol 1e-18, reltol 1e-08, vntol 1e-12, instance L=2e-08 nfin=1), with the supply of its process's corner.

.. list-table:: Runs, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/nmos_slvt, TT/pmos_slvt, FF/nmos_rvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - run
     - command
   * - fit of TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/nmos_slvt and TT/pmos_slvt
     - ``python -m quvana.fit --process TT --card nmos_rvt --card pmos_rvt --card nmos_lvt --card pmos_lvt --card nmos_slvt --card pmos_slvt --out models/asap7``
   * - fit of FF/nmos_rvt, FF/pmos_lvt and FF/pmos_slvt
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
     - not met: safe operation, 1 of 8828 compared intervals differs in sign from BSIM-CMG (g_m from V_gs = 1.14 to 1.15 V at -40 C and V_ds = 0.77 V, -1.29 uS in BSIM-CMG, +35.7 uS in the model), where BSIM-CMG's current falls with V_gs; unseen medians 1.94% to 2.82%
   * - FF/pmos_rvt
     - ``quvana:card:FF/pmos_rvt``
     - not met: half-supply curves unseen median 5.17% of the device gate's 5%, 95th percentile 8.43%; vth and vsat0 end on their upper bounds; the other unseen medians are 2.14% to 2.70%
   * - FF/nmos_lvt
     - ``quvana:card:FF/nmos_lvt``
     - not met: safe operation, 3 of 10055 compared intervals differ in sign from BSIM-CMG, from V_gs = 1.13 V at -40 C and V_ds = 0.63 V, where BSIM-CMG's current falls with V_gs and the model's still rises by under 1 uS a step; unseen medians 2.41% to 3.67%
   * - FF/nmos_slvt
     - ``quvana:card:FF/nmos_slvt``
     - not met: safe operation, 4 of 10226 compared intervals differ in sign from BSIM-CMG, from V_gs = 1.09 V at -40 C and V_ds = 0.63 V, where BSIM-CMG's current falls with V_gs and the model's still rises by under 1 uS a step; unseen medians 3.16% to 4.47%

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

.. list-table:: Results by card, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/nmos_slvt, TT/pmos_slvt, FF/nmos_rvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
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
     - 2.75% (between)
     - 4.92%
     - -4.91% at -40 C
     - +1.65% at 75 C
     - 0.2653 / 0.2637 at 125 C
     - 40.9 / 39.1 at 125 C
     - C_dg 2.79% at V_ds = 0.7 V
     - 1168 / 1479
     - 37 / 3
     - pigcd 5.16%
   * - TT/pmos_rvt
     - 2.15% (curves)
     - 4.75%
     - -5.27% at -40 C
     - -5.27% at 125 C
     - 0.2469 / 0.2456 at 125 C
     - 59.4 / 56.9 at 125 C
     - C_dg 1.90% at V_ds = 0.35 V
     - 1574 / 1777
     - 36 / 4
     - beta1 49.4%
   * - TT/pmos_lvt
     - 2.62% (curves)
     - 5.00%
     - -5.03% at -40 C
     - -5.94% at 125 C
     - 0.1854 / 0.1838 at 125 C
     - 59.4 / 56.6 at 125 C
     - C_dg 2.38% at V_ds = 0.35 V
     - 1556 / 1777
     - 36 / 4
     - beta1 101%
   * - TT/nmos_slvt
     - 3.40% (curves)
     - 5.07%
     - -4.92% at -40 C
     - -3.37% at -40 C
     - 0.1330 / 0.1317 at 125 C
     - 41.3 / 39.4 at 125 C
     - C_dg 7.06% at V_ds = 0.7 V
     - 1131 / 1479
     - 38 / 2
     - pigcd 6.47%
   * - TT/pmos_slvt
     - 1.62% (between)
     - 4.95%
     - -4.64% at -40 C
     - -5.36% at -40 C
     - 0.1782 / 0.1795 at 25 C
     - 59.1 / 56.5 at 125 C
     - C_dg 3.35% at V_ds = 0.35 V
     - 1556 / 1777
     - 37 / 3
     - beta1 82%
   * - FF/nmos_rvt
     - 3.56% (between)
     - 6.36%
     - -6.26% at -40 C
     - +1.74% at 75 C
     - 0.2510 / 0.2490 at 125 C
     - 42.6 / 39.3 at 125 C
     - C_dg 2.68% at V_ds = 0.77 V
     - 1044 / 1327
     - 38 / 2
     - ud 8.36%
   * - FF/pmos_lvt
     - 3.99% (curves)
     - 7.13%
     - -6.92% at -40 C
     - -7.85% at 125 C
     - 0.1748 / 0.1724 at 125 C
     - 59.9 / 57.5 at 125 C
     - C_dg 2.39% at V_ds = 0.385 V
     - 1431 / 1624
     - 36 / 4
     - beta1 62%
   * - FF/pmos_slvt
     - 2.31% (between)
     - 7.54%
     - -6.29% at -40 C
     - -7.06% at -40 C
     - 0.1124 / 0.1106 at 125 C
     - 60.5 / 57.7 at 125 C
     - C_dg 3.06% at V_ds = 0.385 V
     - 1423 / 1624
     - 37 / 3
     - beta1 75.2%
   * - SS/nmos_rvt
     - 2.66% (between)
     - 4.72%
     - -4.72% at -40 C
     - +2.94% at 25 C
     - 0.2838 / 0.2821 at 125 C
     - 41.0 / 39.3 at 125 C
     - C_dg 2.11% at V_ds = 0.63 V
     - 1291 / 1652
     - 37 / 3
     - pigcd 5.48%
   * - SS/pmos_rvt
     - 1.38% (temperature)
     - 3.26%
     - -4.32% at -40 C
     - +5.67% at 25 C
     - 0.2612 / 0.2600 at 125 C
     - 60.7 / 58.0 at 125 C
     - C_dg 2.65% at V_ds = 0.63 V
     - 1722 / 1954
     - 36 / 4
     - beta1 108%
   * - SS/nmos_lvt
     - 2.87% (between)
     - 5.13%
     - -4.86% at -40 C
     - +4.31% at 25 C
     - 0.2141 / 0.2124 at 125 C
     - 40.7 / 39.2 at 125 C
     - C_dg 3.67% at V_ds = 0.63 V
     - 1268 / 1652
     - 37 / 3
     - pigcd 5.76%
   * - SS/pmos_lvt
     - 1.55% (temperature)
     - 3.35%
     - -4.14% at -40 C
     - -4.71% at 125 C
     - 0.1989 / 0.1975 at 125 C
     - 60.1 / 57.2 at 125 C
     - C_dg 3.13% at V_ds = 0.63 V
     - 1710 / 1954
     - 36 / 4
     - beta1 121%
   * - SS/nmos_slvt
     - 3.05% (between)
     - 5.69%
     - -4.86% at -40 C
     - +4.85% at 25 C
     - 0.1505 / 0.1493 at 125 C
     - 40.4 / 39.2 at 125 C
     - C_dg 5.68% at V_ds = 0.63 V
     - 1263 / 1652
     - 37 / 3
     - pigcd 5.73%
   * - SS/pmos_slvt
     - 1.47% (temperature)
     - 3.54%
     - -3.73% at -40 C
     - -4.27% at -40 C
     - 0.1878 / 0.1891 at 25 C
     - 59.5 / 56.8 at 125 C
     - C_dg 3.38% at V_ds = 0.63 V
     - 1712 / 1954
     - 37 / 3
     - beta1 79.2%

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

.. list-table:: I_on changes at 25 C, VS / BSIM-CMG, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/nmos_slvt, TT/pmos_slvt, FF/nmos_rvt, FF/pmos_lvt, FF/pmos_slvt, SS/nmos_rvt, SS/pmos_rvt, SS/nmos_lvt, SS/pmos_lvt, SS/nmos_slvt and SS/pmos_slvt
   :header-rows: 1

   * - card
     - thermal velocity 10% lower: vth x 0.9 / u0 x 0.9 and vsat x 0.9
     - saturation velocity 10% lower: vsat0 x 0.9 / vsat x 0.9
     - threshold 30 mV higher: vt0 + 30 mV / phig moved 30 mV
     - series resistance removed: rs = rd = 0 / rdsw = rdswmin = lrdsw = 0
   * - TT/nmos_rvt
     - -3.91% / -6.76%
     - -3.01% / -3.67%
     - -9.11% / -8.89%
     - +55.80% / +48.22%
   * - TT/pmos_rvt
     - -6.02% / -6.51%
     - -0.62% / -0.35%
     - -9.61% / -9.46%
     - +59.06% / +56.19%
   * - TT/pmos_lvt
     - -5.53% / -6.12%
     - -0.70% / -0.42%
     - -7.67% / -7.27%
     - +70.51% / +67.29%
   * - TT/nmos_slvt
     - -3.13% / -6.49%
     - -3.37% / -3.81%
     - -5.70% / -5.45%
     - +66.98% / +58.91%
   * - TT/pmos_slvt
     - -5.19% / -5.88%
     - -0.74% / -0.45%
     - -6.11% / -5.54%
     - +79.88% / +77.10%
   * - FF/nmos_rvt
     - -3.33% / -6.18%
     - -2.80% / -3.44%
     - -6.52% / -6.70%
     - +77.14% / +65.57%
   * - FF/pmos_lvt
     - -4.37% / -5.27%
     - -0.87% / -0.39%
     - -6.07% / -5.47%
     - +106.30% / +102.56%
   * - FF/pmos_slvt
     - -4.07% / -5.11%
     - -0.91% / -0.41%
     - -4.96% / -4.16%
     - +117.78% / +115.35%
   * - SS/nmos_rvt
     - -4.49% / -7.31%
     - -2.94% / -3.60%
     - -12.26% / -12.17%
     - +44.12% / +35.46%
   * - SS/pmos_rvt
     - -6.98% / -7.34%
     - -0.49% / -0.30%
     - -12.69% / -12.68%
     - +39.40% / +36.98%
   * - SS/nmos_lvt
     - -3.94% / -7.05%
     - -3.22% / -3.93%
     - -9.36% / -9.18%
     - +50.33% / +41.18%
   * - SS/pmos_lvt
     - -6.47% / -6.90%
     - -0.58% / -0.41%
     - -10.00% / -9.75%
     - +48.64% / +45.44%
   * - SS/nmos_slvt
     - -3.54% / -6.89%
     - -3.45% / -4.02%
     - -7.54% / -7.24%
     - +54.50% / +45.78%
   * - SS/pmos_slvt
     - -6.10% / -6.59%
     - -0.62% / -0.47%
     - -7.87% / -7.44%
     - +56.66% / +53.17%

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
     - 504.24
     - 498.09
     - +1.24%
     - 5.00%
     - pass
   * - ff
     - INVx1_ASAP7_75t_R
     - not run: FF/pmos_rvt not fitted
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
     - 769.14
     - 761.29
     - +1.03%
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

Parameters fixed or near a bound
--------------------------------

A multiplier or lone term (nd, ua, ud, ptwg, theta, thetasat, thetabt, cdsb) that ends within 1% of its range from zero is fixed there, and the parameters that act only through it stay at their table defaults. ua is fixed only when it ends on zero, because its term reaches 13% of the current of the n cards at 0.6% of its range. A fit variable within 1% of its range from a bound is stepped inward, and the change of the joint cost says whether the bound holds the fit back. A side alone means that the variable lies on that bound. The details page gives each step's cost and the parameters that every fit holds or ties.

.. list-table:: Parameters fixed or near a bound, every card of SS, TT/nmos_rvt, TT/pmos_rvt, TT/pmos_lvt, TT/nmos_slvt, TT/pmos_slvt, FF/nmos_rvt, FF/pmos_lvt and FF/pmos_slvt at -40, 0, 25, 75, 100 and 125 C
   :header-rows: 1

   * - card
     - fixed
     - held back by a bound
     - near a bound, not held back
   * - TT/nmos_rvt
     - theta, thetasat and cdsb at 0
     - vth (upper), vsat0 (upper), beta1 (lower), thetabt (upper), vsatt (upper), pigcd (lower)
     - ua (0.581% inside lower), bgidl (0.599% inside lower)
   * - TT/pmos_rvt
     - nd, theta, thetasat and cdsb at 0
     - vth (1.17e-06% inside upper), vsat0 (upper), vsatt (upper)
     - none
   * - TT/pmos_lvt
     - nd, theta, thetasat and cdsb at 0
     - vth (1.02e-07% inside upper), vsat0 (upper), vsatt (upper)
     - none
   * - TT/nmos_slvt
     - theta and cdsb at 0
     - vth (1.52e-05% inside upper), beta1 (lower), ucs (lower), thetabt (upper), vsatt (upper), pigcd (lower)
     - ua (0.0563% inside lower), bgidl (0.595% inside lower)
   * - TT/pmos_slvt
     - theta, thetasat and cdsb at 0
     - vth (upper), vsat0 (upper), beta1 (upper), vsatt (upper)
     - none
   * - FF/nmos_rvt
     - theta and cdsb at 0
     - vsat0 (upper), beta1 (lower), ucs (lower), thetabt (upper), vsatt (upper), pigcd (lower)
     - ua (0.0638% inside lower), ud (0.278% inside upper), bgidl (0.421% inside lower)
   * - FF/pmos_lvt
     - nd, theta, thetasat and cdsb at 0
     - vth (upper), vsat0 (4.94e-07% inside upper), vsatt (upper)
     - none
   * - FF/pmos_slvt
     - nd, theta and cdsb at 0
     - vth (upper), vsat0 (upper), beta1 (upper), vsatt (upper)
     - none
   * - SS/nmos_rvt
     - theta, thetasat and cdsb at 0
     - vth (upper), vsat0 (upper), thetabt (upper), vsatt (upper), pigcd (lower)
     - beta1 (0.135% inside lower), ua (0.896% inside lower), bgidl (0.749% inside lower)
   * - SS/pmos_rvt
     - nd, theta, thetasat and cdsb at 0
     - vth (0.000988% inside upper), vsat0 (upper)
     - none
   * - SS/nmos_lvt
     - theta, thetasat and cdsb at 0
     - vth (upper), beta1 (lower), thetabt (upper), vsatt (upper), pigcd (lower)
     - bgidl (0.745% inside lower)
   * - SS/pmos_lvt
     - nd, theta, thetasat and cdsb at 0
     - vth (0.000328% inside upper), vsat0 (upper), beta1 (3.14e-06% inside upper)
     - none
   * - SS/nmos_slvt
     - theta, thetasat and cdsb at 0
     - vth (upper), beta1 (lower), thetabt (upper), vsatt (upper), pigcd (lower)
     - ua (0.856% inside lower), bgidl (0.745% inside lower)
   * - SS/pmos_slvt
     - theta, thetasat and cdsb at 0
     - vth (4.32e-05% inside upper), vsat0 (upper), beta1 (upper)
     - none
