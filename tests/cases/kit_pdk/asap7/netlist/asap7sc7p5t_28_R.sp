* Made-up inverter in the form of the kit's extracted netlists: parasitic
* subcircuit, continuation lines, $ annotations, M devices with W

.subckt PM_TESTINVx1_ASAP7_75t_R%A vss 5 3 4
c1 3 vss 0.01f $X=0.081 $Y=0.0245
r1 5 3 14.6 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1 $thickness=5.6e-08 $X=0.081
+ $Y=0.2025 $X2=0.081 $Y2=0.1595
r2 3 4 2.7 $w=2.1e-08 $l=8e-09 $layer=Gate_1
.ends

.subckt TESTINVx1_ASAP7_75t_R VSS VDD
+ A Y
*
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_TESTINVx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g
+ PM_TESTINVx1_ASAP7_75t_R%A
.ends

.subckt TESTOPENx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=1
x_PM_TESTOPENx1_ASAP7_75t_R%A vss A PM_TESTOPENx1_ASAP7_75t_R%A
.ends
