* tilref compliance: sink current as isnk is forced from 0.4 to 1.4 V
.include netlist/tilref.spice

* supply through its source resistance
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

* NMOS diode on isrc, isnk forced by Vforce
Vmsrc isrc nsrc 0
XLn nsrc nsrc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vforce force 0 0.9
Vmsnk force isnk 0

.control
dc Vforce 0.4 1.4 0.02
meas dc snk_max max i(Vmsnk)
meas dc snk_min min i(Vmsnk)
meas dc snk_mid find i(Vmsnk) at=0.9
meas dc vsnk_lo find v(isnk) at=0.4
let sink_change_pct = (snk_max - snk_min)/snk_mid*100
let isnk_v = vsnk_lo
print sink_change_pct isnk_v
.endc
.end
