* rendering of quvana/decks/arc.sp, written by python -m tests.test_decks
* arc INVx1_ASAP7_75t_R A to Y at 10.0 ps and 2.88 fF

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
CLOAD Y 0 2.88f
X1 vss vdd A Y INVx1_ASAP7_75t_R

* Supply charge
* Integrate the supply current in the simulator. meas integ mixes the trapezoid rule with
* the backward-Euler steps taken at breakpoints and missed the charge of a 1 fF pin by 0.1%.
* The shunt gives the node a DC path. It holds the leakage as a small offset, small enough
* for the seven digits that meas prints, and its time constant is far beyond any window.
FSUPPLY supplied 0 VDD 1
CSUPPLY supplied 0 1.0
RSUPPLY supplied 0 0.001

.control
tran 1.000000e-13 2.010000000e-10 0 1.000000e-13

* Edges
meas tran input1 when v(A)=0.35 td=0.000000000e+00 rise=1
meas tran output1 when v(Y)=0.35 td=0.000000000e+00 fall=1
meas tran lower1 when v(Y)=0.07 td=0.000000000e+00 fall=1
meas tran upper1 when v(Y)=0.63 td=0.000000000e+00 fall=1
meas tran charge_begin1 find v(supplied) at=0.000000000e+00
meas tran charge_end1 find v(supplied) at=1.000000000e-10
meas tran begin1 find v(Y) at=0.000000000e+00
meas tran final1 find v(Y) at=1.000000000e-10
meas tran input2 when v(A)=0.35 td=1.000000000e-10 fall=1
meas tran output2 when v(Y)=0.35 td=1.000000000e-10 rise=1
meas tran lower2 when v(Y)=0.07 td=1.000000000e-10 rise=1
meas tran upper2 when v(Y)=0.63 td=1.000000000e-10 rise=1
meas tran charge_begin2 find v(supplied) at=1.000000000e-10
meas tran charge_end2 find v(supplied) at=2.000000000e-10
meas tran begin2 find v(Y) at=1.000000000e-10
meas tran final2 find v(Y) at=2.000000000e-10

.endc
.end
