* rendering of quvana/decks/cycle.sp, written by python -m tests.test_decks
* cycle INVx1_ASAP7_75t_R A to Y at 10.0 ps and 2.88 fF
.include models/asap7/TT/7nm_TT.pm

* Cell
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=1
.ends

* Bench
.temp 25.0
.options reltol=1e-5 chgtol=1e-18 itl1=400 itl4=100 noacct
VDD vdd 0 0.7
VSS vss 0 0
VIN A 0 PWL(
+ 0.000000000e+00 0
+ 5.000000000e-12 0.35
+ 1.000000000e-11 0.7
+ )
VSIDE_B B 0 0.7
CLOAD Y 0 2.88f
X1 vss vdd A Y INVx1_ASAP7_75t_R

* Supply charge
* The integrator rests at the leakage current times its shunt, up to a hundred times the
* charge of a small edge, so the charge is formed from the measured doubles in the control
* block and printed with 15 digits rather than the seven that meas prints.
FSUPPLY supplied 0 VDD 1
CSUPPLY supplied 0 1.0
RSUPPLY supplied 0 0.001

.control
pre_osdi build/osdi/quvana_vs.osdi
set numdgt=15
tran 1.000000e-13 2.010000000e-10 0 1.000000e-13

* Half 1
meas tran begin1 find v(Y) at=0.000000000e+00
meas tran final1 find v(Y) at=1.000000000e-10
meas tran level_begin1 find v(supplied) at=0.000000000e+00
meas tran level_end1 find v(supplied) at=1.000000000e-10
let charge1 = 1.0 * (level_end1 - level_begin1) + (level_begin1 + level_end1) / 2 * 1.000000000e-10 / 0.001
print charge1

* Half 2
meas tran begin2 find v(Y) at=1.000000000e-10
meas tran final2 find v(Y) at=2.000000000e-10
meas tran level_begin2 find v(supplied) at=1.000000000e-10
meas tran level_end2 find v(supplied) at=2.000000000e-10
let charge2 = 1.0 * (level_end2 - level_begin2) + (level_begin2 + level_end2) / 2 * 1.000000000e-10 / 0.001
print charge2

.endc
.end
