* {{ title }}: external source and drain resistors at {{ temperature }} C
.options noacct abstol={{ abstol }} reltol={{ reltol }} vntol={{ vntol }}
.temp {{ temperature }}
.include {{ model_file }}

* Device, resistors and terminal drives
* The body sits on the inner source node, as it does inside BSIM-CMG's own series resistance.
N1 di g si si {{ model_name }} {{ instance }}
rsource si 0 {{ resistance }}
rdrainside d di {{ resistance }}
idrain 0 d dc 0
rdrain d 0 {{ drive_resistance }}
igate 0 g dc 0
rgate g 0 {{ drive_resistance }}

.control
pre_osdi {{ osdi_file }}
set numdgt=10

{% for gate, drain in points %}
alter igate dc = {{ gate / drive_resistance }}
alter idrain dc = {{ drain / drive_resistance }}
op
let vgs = v(g)
let vds = v(d)
let ids = @n1[ids]
print vgs vds ids
destroy

{% endfor %}
.endc
.end
