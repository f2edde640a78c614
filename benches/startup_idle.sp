* tilref start-up: idle current once the core runs
.include netlist/tilref.spice

* supply, ramped through its source resistance
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 10

* start-up on its own supply node
Vmsu vdd vddstart 0

Vpd pdin 0 0
Rpd pdin pd 1k

Xcore vdd 0 vgn vgp itot tilref_core
Xstartup vddstart 0 vgn vgp pd tilref_startup

* itot into an NMOS diode, as at the mirror's input
Vmit itot nt 0
XLt nt nt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gear integration, because trapezoidal steps ring on the stiff supply node.
.option method=gear

.control
tran 0.1u 100u
meas tran idle_a avg i(Vmsu) from=80u to=100u
meas tran itot_a avg i(Vmit) from=80u to=100u
let idle_ua = idle_a*1e6
let itot_ua = itot_a*1e6
print idle_ua itot_ua
.endc
.end
