* Follower whose output is the input through a known RC
.subckt RCBUF VSS VDD A Y
EDRIVE DRIVE VSS A VSS 1
RDRIVE DRIVE Y 1k
CINT Y VSS 2f
.ends
