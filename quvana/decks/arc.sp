* arc {{ cell }} {{ related_pin }} to {{ output_pin }} at {{ slew_ps }} ps and {{ load_ff }} fF
{% set input_pin = related_pin %}
{% include "cell_bench.sp" %}
CLOAD {{ output_pin }} 0 {{ "%.9g" | format(load_ff) }}f
X1 {{ nodes | join(" ") }} {{ cell }}

* Supply charge
* Integrate the supply current in the simulator. meas integ mixes the trapezoid rule with
* the backward-Euler steps taken at breakpoints and missed the charge of a 1 fF pin by 0.1%.
* The shunt gives the node a DC path. It holds the leakage as a small offset, small enough
* for the seven digits that meas prints, and its time constant is far beyond any window.
FSUPPLY supplied 0 VDD 1
CSUPPLY supplied 0 {{ integrator.farads }}
RSUPPLY supplied 0 {{ integrator.ohms }}

.control
{% if card.osdi %}
pre_osdi {{ card.osdi }}
{% endif %}
tran {{ "%.6e" | format(step) }} {{ "%.9e" | format(stop) }} 0 {{ "%.6e" | format(step) }}

* Edges
{% for half in halves %}
meas tran input{{ loop.index }} when v({{ related_pin }})={{ "%.9g" | format(half.input_volts) }} td={{ "%.9e" | format(half.start) }} {{ half.input_edge }}=1
meas tran output{{ loop.index }} when v({{ output_pin }})={{ "%.9g" | format(half.output_volts) }} td={{ "%.9e" | format(half.start) }} {{ half.output_edge }}=1
meas tran lower{{ loop.index }} when v({{ output_pin }})={{ "%.9g" | format(half.lower_volts) }} td={{ "%.9e" | format(half.start) }} {{ half.output_edge }}=1
meas tran upper{{ loop.index }} when v({{ output_pin }})={{ "%.9g" | format(half.upper_volts) }} td={{ "%.9e" | format(half.start) }} {{ half.output_edge }}=1
meas tran charge_begin{{ loop.index }} find v(supplied) at={{ "%.9e" | format(half.start) }}
meas tran charge_end{{ loop.index }} find v(supplied) at={{ "%.9e" | format(half.end) }}
meas tran begin{{ loop.index }} find v({{ output_pin }}) at={{ "%.9e" | format(half.start) }}
meas tran final{{ loop.index }} find v({{ output_pin }}) at={{ "%.9e" | format(half.end) }}
{% endfor %}

.endc
.end
