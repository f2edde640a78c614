* tilref compliance: sink current as isnk is forced from 0.4 to 1.4 V
.include netlist/tilref.spice
.include benches/bench.inc

* supply through its source resistance
Vsup vsup 0 {vdd}

* power-down pin, low
Vpd pdin 0 0

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref

* isnk forced in place of the next stage
Vforce nsnk 0 0.9

.control
dc Vforce 0.4 1.4 0.02
meas dc snk_max max i(Vmsnk)
meas dc snk_min min i(Vmsnk)
meas dc snk_mid find i(Vmsnk) at=0.9
meas dc vsnk_lo find v(isnk) at=0.4
let sink_change_pct = (snk_max - snk_min)/snk_mid*100
let isnk_v = vsnk_lo
print sink_change_pct isnk_v

* sweep for the datasheet plot
wrdata compliance_sweep.txt i(Vmsnk)
.endc
.end
