* Cell with a device line that names no model
.subckt GARBLED VSS VDD A Y
SUP VDD Y VDD A
CIN A VSS 1f
.ends
