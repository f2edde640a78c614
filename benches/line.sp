* tilref line: output currents against the supply, 1.62 to 1.98 V, branches on
.include netlist/tilref.spice
.include benches/bench.inc

* supply through its source resistance, swept below
Vsup vsup 0 {vdd}

* power-down pin, low
Vpd pdin 0 0

* enables from the swept supply, as the host's logic would drive them
Ven1 ein1 vsup 0
Ven2 ein2 vsup 0
Ven3 ein3 vsup 0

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

* the worst of the six branch outputs, from the sweep's points at 1.62, 1.8 and 1.98 V
let lo = 0
let mid = 9
let hi = 18
let line1 = abs(i(vmsrc1)[hi] - i(vmsrc1)[lo])/i(vmsrc1)[mid]/0.36*100
let line2 = abs(i(vmsnk1)[hi] - i(vmsnk1)[lo])/i(vmsnk1)[mid]/0.36*100
let line3 = abs(i(vmsrc2)[hi] - i(vmsrc2)[lo])/i(vmsrc2)[mid]/0.36*100
let line4 = abs(i(vmsnk2)[hi] - i(vmsnk2)[lo])/i(vmsnk2)[mid]/0.36*100
let line5 = abs(i(vmsrc3)[hi] - i(vmsrc3)[lo])/i(vmsrc3)[mid]/0.36*100
let line6 = abs(i(vmsnk3)[hi] - i(vmsnk3)[lo])/i(vmsnk3)[mid]/0.36*100
compose branch_lines values line1 line2 line3 line4 line5 line6
let branch_pct_per_v = vecmax(branch_lines)

* isnk headroom at the lowest supply
let isnk_v = vsnk_lo
print sink_pct_per_v source_pct_per_v branch_pct_per_v isnk_v

* sweep for the datasheet plot
wrdata line_sweep.txt i(Vmsnk) i(Vmsrc)
.endc
.end
