* Switch inverter with known resistances and capacitances
.subckt SWINV VSS VDD A Y

* Output stage
* The pull-up conducts while VDD - A exceeds VDD/2 at tt, the pull-down while A does.
SUP VDD Y VDD A pullup
SDOWN Y VSS A VSS pulldown
CINT Y VSS 2f

* Input load
CIN A VSS 1f

* Leakage paths
RLEAK VDD VSS 1e9
RSTATE VDD STATE 1e9
SSTATE STATE VSS A VSS pulldown

.model pullup sw vt=0.35 vh=0 ron=2k roff=1e15
.model pulldown sw vt=0.35 vh=0 ron=1k roff=1e15
.ends
