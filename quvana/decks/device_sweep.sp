.options noacct abstol={{ abstol }} reltol={{ reltol }} vntol={{ vntol }}
.temp {{ temperature }}
.include {{ model_file }}

* Device and terminal drives
* Each terminal is a current source across {{ drive_resistance }} ohm rather than a voltage source: at these
* tolerances a voltage source's branch current can fail to settle in Newton, and ngspice's
* transient-op fallback then takes up to a minute a point. The terminal sits I*R below its
* set value, so the deck prints the node voltages it reached.
N1 d g 0 0 {{ model_name }} {{ instance }}
idrain 0 d dc 0
rdrain d 0 {{ drive_resistance }}
igate 0 g dc 0
rgate g 0 {{ drive_resistance }}

.control
pre_osdi {{ osdi_file }}
set numdgt=10

* Solve each point afresh
{% for held_value in held_values %}
alter i{{ held }} dc = {{ (polarity * held_value / drive_resistance) | number }}
foreach {{ swept }}{% for swept_value in swept_values %} {{ (polarity * swept_value / drive_resistance) | number }}{% endfor %}

  alter i{{ swept }} dc = ${{ swept }}
  op

  * Print in the device's own terms
  let vgs = {{ polarity }} * v(g)
  let vds = {{ polarity }} * v(d)
  print vgs vds
{% for quantity in quantities %}
  let {{ quantity }} = {{ polarity }} * @n1[{{ quantity }}]
{% endfor %}
  print {{ quantities | join(" ") }}
  destroy
end

{% endfor %}
.endc
.end
