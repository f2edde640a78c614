* tilref line: output currents against the supply, 1.62 to 1.98 V
.include netlist/tilref.spice
.include benches/bench.inc

* supply through its source resistance, swept below
Vsup vsup 0 {vdd}

* power-down pin, low
Vpd pdin 0 0

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads

.control
dc Vsup 1.62 1.98 0.02
meas dc src_lo find i(Vmsrc) at=1.62
meas dc src_mid find i(Vmsrc) at=1.8
meas dc src_hi find i(Vmsrc) at=1.98
meas dc snk_lo find i(Vmsnk) at=1.62
meas dc snk_mid find i(Vmsnk) at=1.8
meas dc snk_hi find i(Vmsnk) at=1.98
meas dc vsnk_lo find v(isnk) at=1.62

* end-point change over 0.36 V, as a magnitude
let source_pct_per_v = abs(src_hi - src_lo)/src_mid/0.36*100
let sink_pct_per_v = abs(snk_hi - snk_lo)/snk_mid/0.36*100

* isnk headroom at the lowest supply
let isnk_v = vsnk_lo
print sink_pct_per_v source_pct_per_v isnk_v

* sweep for the datasheet plot
wrdata line_sweep.txt i(Vmsnk) i(Vmsrc)
.endc
.end
