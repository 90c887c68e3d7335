* leakage {{ cell }}
{% if card.path %}
.include {{ card.path }}
{% endif %}

* Cell
{{ netlist.text }}

* Bench
* Converge currents to 10 fA, as the default abstol of 1 pA does not: INVx8 read 283.94 pW
* against 283.31 pW. Tighter abstol or reltol stalls the operating point of stacked cells
* such as NOR3xp33, whose supply current carries about 0.2 pA of numerical noise.
.temp {{ temperature }}
.options abstol=1e-14 vntol=1e-9 itl1=400 itl2=200 noacct
VDD vdd 0 {{ vdd }}
VSS vss 0 0
{% for pin in inputs %}
VDRIVE_{{ pin }} {{ pin }} 0 0
{% endfor %}
X1 {{ nodes | join(" ") }} {{ cell }}

.control
{% if card.osdi %}
pre_osdi {{ card.osdi }}
{% endif %}
{% for state in states %}

* State {{ loop.index }}
{% for pin, volts in state.items() %}
alter vdrive_{{ pin }} dc={{ volts }}
{% endfor %}
op
let supply = -i(vdd)
print supply
{% endfor %}
.endc
.end
