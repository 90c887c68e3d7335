* leakage {{ cell }}
{% if card.path %}
.include {{ card.path }}
{% endif %}

* Cell
{{ netlist.text }}

* Bench
* Converge supply currents far below 0.1 pW / VDD; the default abstol of 1 pA would not.
.temp {{ temperature }}
.options reltol=1e-8 abstol=1e-18 vntol=1e-12 itl1=400 itl2=200 noacct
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
