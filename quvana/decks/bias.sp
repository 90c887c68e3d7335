* {{ title }}: operating points at {{ temperature }} C
.options noacct abstol={{ abstol }} reltol={{ reltol }} vntol={{ vntol }}
.temp {{ temperature }}
.include {{ model_file }}

* Device and terminal drives
* Each terminal is a current source across {{ drive_resistance }} ohm, as in idvg.sp, so the deck prints
* the node voltages it reached.
N1 d g 0 0 {{ model_name }} {{ instance }}
idrain 0 d dc 0
rdrain d 0 {{ drive_resistance }}
igate 0 g dc 0
rgate g 0 {{ drive_resistance }}

.control
pre_osdi {{ osdi_file }}
set numdgt=10

* Solve each point afresh
{% for gate, drain in points %}
alter igate dc = {{ (polarity * gate / drive_resistance) | number }}
alter idrain dc = {{ (polarity * drain / drive_resistance) | number }}
op

* Print in the device's own terms
let vgs = {{ polarity }} * v(g)
let vds = {{ polarity }} * v(d)
let ids = {{ polarity }} * @n1[ids]
print vgs vds ids
destroy

{% endfor %}
* Print the card's values as the device holds them
* BSIM-CMG fills its defaults in at the first operating point, so these lines follow one.
{% for name in parameters %}
print @{{ model_name }}[{{ name }}]
{% endfor %}
.endc
.end
