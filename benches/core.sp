* tilref_core alone: It at itot held at 0.6 V after a supply ramp, start-up attached
.include $ROOT/netlist/tilref_startup.spice

Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 10
Vpd pd 0 0
Vitot itot 0 0.6

Xcore vdd 0 vgn vgp itot tilref_core
Xstart vdd 0 vgn vgp pd tilref_startup

.option method=gear

.control
tran 0.2u 100u
meas tran it_a avg i(Vitot) from=80u to=100u
meas tran vgp_v find v(vgp) at=100u
meas tran vr1_v find v(xcore.nr1) at=100u
let it_ua = it_a*1e6
let vds2 = vgp_v - vr1_v
print it_ua vds2
.endc
.end
