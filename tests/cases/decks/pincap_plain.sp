* rendering of quvana/decks/pincap.sp, written by python -m tests.test_decks
* pincap INVx1_ASAP7_75t_R A at 10.0 ps, outputs unloaded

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
X1 vss vdd A Y INVx1_ASAP7_75t_R

* Pin charge
* Integrate the pin current in the simulator, as the arc deck integrates the supply current
FPIN charge 0 VIN 1
CPIN charge 0 1.0
RPIN charge 0 0.001

.control
tran 1.000000e-13 2.010000000e-10 0 1.000000e-13

* Charge into the pin
meas tran charge_begin1 find v(charge) at=0.000000000e+00
meas tran charge_end1 find v(charge) at=1.000000000e-10
meas tran final1_Y find v(Y) at=1.000000000e-10
meas tran charge_begin2 find v(charge) at=1.000000000e-10
meas tran charge_end2 find v(charge) at=2.000000000e-10
meas tran final2_Y find v(Y) at=2.000000000e-10

.endc
.end
