* tilref line: output currents against the supply, 1.62 to 1.98 V
.include netlist/tilref.spice

* supply through its source resistance, swept below
Vsup vsup 0 {vdd}
Rsup vsup vdd 10

* pins through 1 kOhm, trim at mid-scale
Vpd pdin 0 0
Rpd pdin pd 1k
Vtrim tin 0 0
Rt0 tin t0 1k
Rt1 tin t1 1k
Rt2 tin t2 1k
Rt3 tin t3 1k
Rt4 tin t4 1k
Rt5 tin t5 1k

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 isrc isnk tilref

* loads: NMOS diode on isrc, pfet_01v8_lvt diode feeding isnk from the same supply
Vmsrc isrc nsrc 0
XLn nsrc nsrc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmsnk nsnk isnk 0
XLp nsnk nsnk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
.endc
.end
