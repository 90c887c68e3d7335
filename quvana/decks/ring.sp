{% macro instance(name, input, output) %}
{% set nodes = {"VSS": "vss", "VDD": "vdd", input_pin: input, output_pin: output} %}
{{ name }}{% for port in netlist.ports %} {{ nodes[port] }}{% endfor %} {{ cell }}
{% endmacro %}
* ring of {{ stages }} {{ cell }} at fanout {{ fanout }}, {{ kind }} cards at {{ corner }}
{% if card.path %}
.include {{ card.path }}
{% endif %}

* Cell
{{ netlist.text }}

* Bench
* Keep the default reltol of 1e-3. At 1e-5 the BSIM-CMG ring at tt ran 7 times longer and
* its period moved by 0.02%.
.temp {{ temperature }}
.options itl1=400 itl4=100 noacct autostop
VDD vdd 0 {{ vdd }}
VSS vss 0 0

* Ring
{% for stage in range(stages) %}
{{ instance("XSTAGE%d" % stage, "ring%d" % stage, "ring%d" % ((stage + 1) % stages)) }}
{%- endfor %}

* Fanout
* Hang the extra inputs on every ring node and leave their outputs open
{% for stage in range(stages) %}
{% for load in range(1, fanout) %}
{{ instance("XLOAD%d_%d" % (stage, load), "ring%d" % stage, "open%d_%d" % (stage, load)) }}
{%- endfor %}
{% endfor %}

* Start
* Hold the first node low in the operating point. The odd ring has no stable state, so
* without the hold every node would rest near VDD/2 and the start would depend on noise.
.ic v(ring0)=0

* Period
* Measure as dot statements, since autostop ends the transient once they are all found.
* ngspice evaluates them again on quitting, so each value prints twice.
{% for name, rise in rises %}
.measure tran {{ name }} when v(ring0)={{ "%.9g" | format(vdd / 2) }} rise={{ rise }}
{% endfor %}

.control
{% if card.osdi %}
pre_osdi {{ card.osdi }}
{% endif %}
tran {{ "%.6e" | format(step) }} {{ "%.9e" | format(stop) }} 0 {{ "%.6e" | format(step) }}
.endc
.end
