* Inverter of a steep switch and a known RC
* The switch flips between the rails as the input crosses VDD/2, so the output crosses VDD/2
* R * C * ln 2 = 34.657 ps later, and a ring of N of them runs at 2 * N * 34.657 ps.
.subckt RCINV VSS VDD A Y
BSWITCH D VSS V = V(VDD,VSS) / 2 * (1 - tanh(1000 * (V(A,VSS) - V(VDD,VSS) / 2)))
RDRIVE D Y 5k
CLOAD Y VSS 10f
.ends
