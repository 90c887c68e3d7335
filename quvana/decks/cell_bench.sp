{% if card.path %}
.include {{ card.path }}
{% endif %}

* Cell
{{ netlist.text }}

* Bench
.temp {{ temperature }}
.options reltol=1e-5 chgtol=1e-18 itl1=400 itl4=100 noacct
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VIN {{ input_pin }} 0 PWL(
{% for time, volts in pwl %}
+ {{ "%.9e" | format(time) }} {{ "%.9g" | format(volts) }}
{% endfor %}
+ )
{% for side_pin, volts in side %}
VSIDE_{{ side_pin }} {{ side_pin }} 0 {{ volts }}
{% endfor %}
