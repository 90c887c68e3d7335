* truth {{ cell }}
{% if card.path %}
.include {{ card.path }}
{% endif %}

* Cell
{{ netlist.text }}

* Bench
.temp {{ temperature }}
.options itl1=400 itl2=200 noacct
VDD vdd 0 {{ vdd }}
VSS vss 0 0
{% for pin in driven %}
{% if resistance %}
VDRIVE_{{ pin }} drive_{{ pin }} 0 0
RDRIVE_{{ pin }} drive_{{ pin }} {{ pin }} {{ resistance }}
{% else %}
VDRIVE_{{ pin }} {{ pin }} 0 0
{% endif %}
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
{% for name, expression in prints %}
let {{ name }} = {{ expression }}
print {{ name }}
{% endfor %}
{% endfor %}
.endc
.end
