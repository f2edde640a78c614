* tilref start-up: idle current once the core runs, and the core's replica ratio
.include netlist/tilref.spice

* supply, ramped through its source resistance
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 10

* start-up on its own supply node
Vmsu vdd vddstart 0

Vpd pdin 0 0
Rpd pdin pd 1k

* core on its own supply node, so It + It' is measured apart
Vmcore vdd vddcore 0
Xcore vddcore 0 vgn vgp itot tilref_core
Xstartup vddstart 0 vgn vgp pd tilref_startup

* itot held at vgp, where the mirror's input cascode keeps it
Eit nt 0 vgp 0 1
Vmit itot nt 0

* Gear integration, because trapezoidal steps ring on the stiff supply node.
.option method=gear

.control
tran 0.1u 100u
meas tran idle_a avg i(Vmsu) from=80u to=100u
meas tran itot_a avg i(Vmit) from=80u to=100u
meas tran icore_a avg i(Vmcore) from=80u to=100u
let idle_ua = idle_a*1e6
let itot_ua = itot_a*1e6
let replica_pct = (itot_a/(icore_a - itot_a) - 1)*100
print idle_ua itot_ua replica_pct
.endc
.end
