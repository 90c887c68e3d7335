* cycle {{ cell }} {{ related_pin }} to {{ output_pin }} at {{ slew_ps }} ps and {{ load_ff }} fF
{% set input_pin = related_pin %}
{% include "cell_bench.sp" %}
CLOAD {{ output_pin }} 0 {{ "%.9g" | format(load_ff) }}f
X1 {{ nodes | join(" ") }} {{ cell }}

* Supply charge
* The integrator rests at the leakage current times its shunt, up to a hundred times the
* charge of a small edge, so the charge is formed from the measured doubles in the control
* block and printed with 15 digits rather than the seven that meas prints.
FSUPPLY supplied 0 VDD 1
CSUPPLY supplied 0 {{ integrator.farads }}
RSUPPLY supplied 0 {{ integrator.ohms }}

.control
{% if card.osdi %}
pre_osdi {{ card.osdi }}
{% endif %}
set numdgt=15
tran {{ "%.6e" | format(step) }} {{ "%.9e" | format(stop) }} 0 {{ "%.6e" | format(step) }}
{% for half in halves %}

* Half {{ loop.index }}
meas tran begin{{ loop.index }} find v({{ output_pin }}) at={{ "%.9e" | format(half.start) }}
meas tran final{{ loop.index }} find v({{ output_pin }}) at={{ "%.9e" | format(half.end) }}
meas tran level_begin{{ loop.index }} find v(supplied) at={{ "%.9e" | format(half.start) }}
meas tran level_end{{ loop.index }} find v(supplied) at={{ "%.9e" | format(half.end) }}
let charge{{ loop.index }} = {{ integrator.farads }} * (level_end{{ loop.index }} - level_begin{{ loop.index }}) + (level_begin{{ loop.index }} + level_end{{ loop.index }}) / 2 * {{ "%.9e" | format(half.end - half.start) }} / {{ integrator.ohms }}
print charge{{ loop.index }}
{% endfor %}

.endc
.end
