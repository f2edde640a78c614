* tilref_core: It' of the drawn core into the real mirror after a supply ramp
.include $ROOT/netlist/tilref_startup.spice
.include $ROOT/netlist/tilref_mirror.spice
.include $ROOT/netlist/tilref_trim.spice
.include $ROOT/netlist/tilref_network.spice
.include $ROOT/netlist/tilref_branch.spice
.include $ROOT/benches/bench.inc
.include $ROOT/benches/enables.inc

* supply, ramped through its source resistance
Vsup vsup 0 pwl(0 0 10u {vdd})

* power-down pin, low
Vpd pdin 0 0

* tilref wired leaf by leaf, with a meter on itot
Vmit itotcore itot 0
Xcore vdd 0 vgn vgp itotcore tilref_core
Xstart vdd 0 vgn vgp pd tilref_startup
Xmirror vdd 0 pd vgp itot ngate ncasc tsum netin isrc isnk tilref_mirror
Xtrim vdd 0 pd ngate ncasc tsum t0 t1 t2 t3 t4 t5 tilref_trim
Xnetwork vdd 0 pd vgp netin nleg pleg dn1 dn2 dn3 dp1 dp2 dp3 tilref_network
Xbranch1 vdd 0 pd e1 nleg pleg dn1 dp1 isrc1 isnk1 tilref_branch
Xbranch2 vdd 0 pd e2 nleg pleg dn2 dp2 isrc2 isnk2 tilref_branch
Xbranch3 vdd 0 pd e3 nleg pleg dn3 dp3 isrc3 isnk3 tilref_branch
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads

.option method=gear

.control
tran 0.2u 100u
meas tran it_a avg i(Vmit) from=80u to=100u
meas tran vgp_v find v(vgp) at=100u
meas tran vr1_v find v(xcore.nr1) at=100u
let it_ua = it_a*1e6
let vds2 = vgp_v - vr1_v
print it_ua vds2
.endc
.end
