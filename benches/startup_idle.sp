* tilref start-up: idle current once the core runs, and the core's replica ratio
.include benches/bench.inc
.include benches/enables.inc

* supply, ramped through its source resistance
Vsup vsup 0 pwl(0 0 10u {vdd})

* power-down pin, low
Vpd pdin 0 0

* tilref wired leaf by leaf, with meters on the start-up supply, the core
* supply and itot, so that the idle draw, It + It' and It' are read apart
Vmsu vdd vddstart 0
Vmcore vdd vddcore 0
Vmit itotcore itot 0
Xcore vddcore 0 vgn vgp itotcore tilref_core
Xstartup vddstart 0 vgn vgp pd tilref_startup
Xmirror vdd 0 pd vgp itot ngate ncasc tsum netin isrc isnk tilref_mirror
Xtrim vdd 0 pd ngate ncasc tsum t0 t1 t2 t3 t4 t5 tilref_trim
Xnetwork vdd 0 pd vgp netin nleg pleg dn1 dn2 dn3 dp1 dp2 dp3 tilref_network
Xbranch1 vdd 0 pd e1 nleg pleg dn1 dp1 isrc1 isnk1 tilref_branch
Xbranch2 vdd 0 pd e2 nleg pleg dn2 dp2 isrc2 isnk2 tilref_branch
Xbranch3 vdd 0 pd e3 nleg pleg dn3 dp3 isrc3 isnk3 tilref_branch
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads

* Gear integration, because trapezoidal steps ring on the stiff supply node.
.option method=gear

.save i(Vmsu) i(Vmcore) i(Vmit)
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
