* tilref untrimmed: outputs at trim 000000 after a supply ramp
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

.save i(Vmsrc) i(Vmsnk) v(isnk)
.control
tran 0.2u 150u
meas tran isrc_a avg i(Vmsrc) from=130u to=150u
meas tran isnk_a avg i(Vmsnk) from=130u to=150u
meas tran vsnk_v find v(isnk) at=150u
let source_ua = isrc_a*1e6
let sink_ua = isnk_a*1e6
let isnk_v = vsnk_v
print sink_ua source_ua isnk_v
.endc
.end
