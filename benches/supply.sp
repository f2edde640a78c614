* tilref supply: supply current less the sourced output, trim 000000
.include netlist/tilref.spice

* supply, ramped through its source resistance
Vsup vsup 0 pwl(0 0 10u {vdd})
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

* loads
* The isnk diode runs from its own supply, so its 10 uA stays out of Vsup.
Vmsrc isrc nsrc 0
XLn nsrc nsrc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vload vload 0 pwl(0 0 10u {vdd})
Vmsnk nsnk isnk 0
XLp nsnk nsnk vload vload sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Gear integration, because the trapezoidal rule leaves a point-to-point
* ringing of about 2% in the meter currents after the ramp.
.option method=gear

.save i(Vsup) i(Vmsrc) i(Vmsnk) v(isnk)
.control
tran 0.2u 150u
meas tran isup_a avg i(Vsup) from=130u to=150u
meas tran isrc_a avg i(Vmsrc) from=130u to=150u
meas tran vsnk_v find v(isnk) at=150u
let idd_ua = (-isup_a - isrc_a)*1e6
let isnk_v = vsnk_v
print idd_ua isnk_v
.endc
.end
