* tilref_mirror: sink against source output of the drawn mirror, in the whole circuit
.include $ROOT/netlist/tilref_core.spice
.include $ROOT/netlist/tilref_startup.spice
.include $ROOT/netlist/tilref_trim.spice
.include $ROOT/netlist/tilref_network.spice
.include $ROOT/netlist/tilref_branch.spice
.include $ROOT/benches/bench.inc
.include $ROOT/benches/enables.inc

* supply, ramped through its source resistance
Vsup vsup 0 pwl(0 0 10u {vdd})

* power-down pin, low
Vpd pdin 0 0

* tilref wired leaf by leaf
Xcore vdd 0 vgn vgp itot tilref_core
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
meas tran source_a avg i(Vmsrc) from=80u to=100u
meas tran sink_a avg i(Vmsnk) from=80u to=100u
let source_ua = source_a*1e6
let sink_ua = sink_a*1e6
let sink_source_pct = (sink_a/source_a - 1)*100
print source_ua sink_ua sink_source_pct
.endc
.end
