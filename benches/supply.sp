* tilref supply: supply current less every delivered output, trim 000000
.include netlist/tilref.spice
.include benches/bench.inc

* every branch enabled (1) or every branch disabled (0)
.param enabled=1
Ven1 ein1 0 dc {vdd*enabled}
Ven2 ein2 0 dc {vdd*enabled}
Ven3 ein3 0 dc {vdd*enabled}

* supply, ramped through its source resistance
Vsup vsup 0 pwl(0 0 10u {vdd})

* power-down pin, low
Vpd pdin 0 0

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads

* Gear integration, because the trapezoidal rule leaves a point-to-point
* ringing of about 2% in the meter currents after the ramp.
.option method=gear

.save i(Vsup) i(Vmsrc) i(Vmsnk) i(Vmsrc1) i(Vmsnk1) i(Vmsrc2) i(Vmsnk2) i(Vmsrc3) i(Vmsnk3) v(isnk)
.control
tran 0.2u 150u
meas tran isup_a avg i(Vsup) from=130u to=150u
meas tran vsnk_v find v(isnk) at=150u
foreach meter vmsrc vmsnk vmsrc1 vmsnk1 vmsrc2 vmsnk2 vmsrc3 vmsnk3
  meas tran out_$meter avg i($meter) from=130u to=150u
end

* The sink loads draw their current from vdd, so every output is taken off.
let delivered = out_vmsrc + out_vmsnk + out_vmsrc1 + out_vmsnk1 + out_vmsrc2 + out_vmsnk2 + out_vmsrc3 + out_vmsnk3
let idd_ua = (-isup_a - delivered)*1e6
let delivered_ua = delivered*1e6
let isnk_v = vsnk_v
print idd_ua delivered_ua isnk_v
.endc
.end
