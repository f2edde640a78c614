* tilref core alone over temperature
* corner.spice and supply.spice (.param vdd) are written into the run folder by the design code
.include corner.spice
.include supply.spice
.include core.spice

Vdd vdd 0 {vdd}
Xcore vdd 0 vgn vgp itot tilref_core
Vitot itot 0 0.6

* the start-up is not in this deck
.nodeset v(vgn)=0.9 v(vgp)=1.1

.control
dc temp -40 125 5
wrdata core.txt i(Vitot) v(vgn) v(vgp) v(xcore.nr1) v(xcore.ns3) i(Vdd)
.endc
.end
