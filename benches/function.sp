* tilref function: every output into its load after a supply ramp, trim 000000, branches on
.include netlist/tilref.spice
.include benches/bench.inc
.include benches/enables.inc

* supply, ramped through its source resistance
Vsup vsup 0 pwl(0 0 10u {vdd})

* power-down pin, low
Vpd pdin 0 0

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads

* Gear integration, because the trapezoidal rule leaves a point-to-point
* ringing of about 2% in the meter currents after the ramp.
.option method=gear

.control
tran 0.2u 150u
meas tran isrc_a avg i(Vmsrc) from=130u to=150u
meas tran isnk_a avg i(Vmsnk) from=130u to=150u
meas tran isrc1_a avg i(Vmsrc1) from=130u to=150u
meas tran isnk1_a avg i(Vmsnk1) from=130u to=150u
meas tran isrc2_a avg i(Vmsrc2) from=130u to=150u
meas tran isnk2_a avg i(Vmsnk2) from=130u to=150u
meas tran isrc3_a avg i(Vmsrc3) from=130u to=150u
meas tran isnk3_a avg i(Vmsnk3) from=130u to=150u
meas tran vgp_v find v(xdut.vgp) at=150u
meas tran vr1_v find v(xdut.xcore.nr1) at=150u
meas tran vsnk_v find v(isnk) at=150u
meas tran vsnk1_v find v(isnk1) at=150u
meas tran vsnk2_v find v(isnk2) at=150u
meas tran vsnk3_v find v(isnk3) at=150u
let source_ua = isrc_a*1e6
let sink_ua = isnk_a*1e6
let source1_ua = isrc1_a*1e6
let sink1_ua = isnk1_a*1e6
let source2_ua = isrc2_a*1e6
let sink2_ua = isnk2_a*1e6
let source3_ua = isrc3_a*1e6
let sink3_ua = isnk3_a*1e6
let vds2 = vgp_v - vr1_v

* lowest sink node of the four
compose sink_nodes values vsnk_v vsnk1_v vsnk2_v vsnk3_v
let isnk_v = vecmin(sink_nodes)
print source_ua sink_ua vds2 isnk_v
print source1_ua sink1_ua source2_ua sink2_ua source3_ua sink3_ua
.endc
.end
