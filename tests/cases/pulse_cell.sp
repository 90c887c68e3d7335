* Cell whose output is a fixed pulse train, whatever its input
* Rising crossings of 0.35 V fall at 12.5 ps + n * 400 ps and falling ones at 139.5 ps + n * 400 ps.
.subckt PULSECELL VSS VDD A Y
VPULSE Y VSS PULSE(0 0.7 10p 5p 9p 120p 400p)
RIN A VSS 1meg
.ends
