* pincap {{ cell }} {{ pin }} at {{ slew_ps }} ps, outputs unloaded
{% set input_pin = pin %}
{% include "cell_bench.sp" %}
X1 {{ nodes | join(" ") }} {{ cell }}

* Pin charge
* Integrate the pin current in the simulator, as the arc deck integrates the supply current
FPIN charge 0 VIN 1
CPIN charge 0 {{ integrator.farads }}
RPIN charge 0 {{ integrator.ohms }}

.control
{% if card.osdi %}
pre_osdi {{ card.osdi }}
{% endif %}
tran {{ "%.6e" | format(step) }} {{ "%.9e" | format(stop) }} 0 {{ "%.6e" | format(step) }}

* Charge into the pin
{% for half in halves %}
meas tran charge_begin{{ loop.index }} find v(charge) at={{ "%.9e" | format(half.start) }}
meas tran charge_end{{ loop.index }} find v(charge) at={{ "%.9e" | format(half.end) }}
{% set index = loop.index %}
{% for output in outputs %}
meas tran final{{ index }}_{{ output }} find v({{ output }}) at={{ "%.9e" | format(half.end) }}
{% endfor %}
{% endfor %}

.endc
.end
