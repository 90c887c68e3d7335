* rendering of quvana/decks/idvg.sp, written by python -m tests.test_decks
* nokit/nmos_rvt idvg_high: Id-Vg at 25.0 C
.options noacct abstol=1e-18 reltol=1e-08 vntol=1e-12
.temp 25.0
.include models/asap7/TT/7nm_TT.pm

* Device and terminal drives
* Each terminal is a current source across 1e-06 ohm rather than a voltage source: at these
* tolerances a voltage source's branch current can fail to settle in Newton, and ngspice's
* transient-op fallback then takes up to a minute a point. The terminal sits I*R below its
* set value, so the deck prints the node voltages it reached.
N1 d g 0 0 nmos_rvt L=2e-08 nfin=1
idrain 0 d dc 0
rdrain d 0 1e-06
igate 0 g dc 0
rgate g 0 1e-06

.control
pre_osdi build/osdi/bsimcmg.osdi
set numdgt=10

* Solve each point afresh
alter idrain dc = 630000
foreach gate 0 50000 100000
  alter igate dc = $gate
  op

  * Print in the device's own terms
  let vgs = 1 * v(g)
  let vds = 1 * v(d)
  print vgs vds
  let ids = 1 * @n1[ids]
  let igidl = 1 * @n1[igidl]
  let ideff = 1 * @n1[ideff]
  print ids igidl ideff
  destroy
end

alter idrain dc = 700000
foreach gate 0 50000 100000
  alter igate dc = $gate
  op

  * Print in the device's own terms
  let vgs = 1 * v(g)
  let vds = 1 * v(d)
  print vgs vds
  let ids = 1 * @n1[ids]
  let igidl = 1 * @n1[igidl]
  let ideff = 1 * @n1[ideff]
  print ids igidl ideff
  destroy
end

.endc
.end
