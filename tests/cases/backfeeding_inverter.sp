* Switch inverter that pushes 1 uA back into VDD, more than any of its leakage paths draws
.subckt BACKFEED VSS VDD A Y
SUP VDD Y VDD A pullup
SDOWN Y VSS A VSS pulldown
CINT Y VSS 2f
CIN A VSS 1f
RLEAK VDD VSS 1e9
IBACK VSS VDD 1u

.model pullup sw vt=0.35 vh=0 ron=2k roff=1e15
.model pulldown sw vt=0.35 vh=0 ron=1k roff=1e15
.ends
