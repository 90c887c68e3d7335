* {{ title }}: C-V at {{ temperature }} C
.options noacct abstol={{ abstol }} reltol={{ reltol }} vntol={{ vntol }}
.temp {{ temperature }}
.include {{ model_file }}

* Device, terminal drives and signal sources
* Each terminal is biased by a current source across {{ drive_resistance }} ohm, as in idvg.sp, and takes
* its 1 V signal from a zero-volt source in series, whose current is the terminal's.
N1 dd gg 0 0 {{ model_name }} {{ instance }}
idrain 0 d dc 0
rdrain d 0 {{ drive_resistance }}
vdrain dd d dc 0 ac 0
igate 0 g dc 0
rgate g 0 {{ drive_resistance }}
vgate gg g dc 0 ac 0

.control
pre_osdi {{ osdi_file }}
set numdgt=10
let omega = 2 * pi * {{ frequency }}

{% for drain in drain_values %}
alter idrain dc = {{ (polarity * drain / drive_resistance) | number }}
foreach gate{% for gate in gate_values %} {{ (polarity * gate / drive_resistance) | number }}{% endfor %}

  * Print the bias in the device's own terms
  alter igate dc = $gate
  op
  let vgs = {{ polarity }} * v(gg)
  let vds = {{ polarity }} * v(dd)
  print vgs vds
  destroy

  * Drive the gate
  alter vgate acmag = 1
  alter vdrain acmag = 0
  ac lin 1 {{ frequency }} {{ frequency }}
  let cgg = -imag(i(vgate)) / omega
  let cdg = imag(i(vdrain)) / omega
  print cgg cdg
  destroy

  * Drive the drain
  alter vgate acmag = 0
  alter vdrain acmag = 1
  ac lin 1 {{ frequency }} {{ frequency }}
  let cdd = -imag(i(vdrain)) / omega
  let cgd = imag(i(vgate)) / omega
  print cdd cgd
  destroy
end

{% endfor %}
.endc
.end
