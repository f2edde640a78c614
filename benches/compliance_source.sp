* tilref source compliance: source currents as every isrc is forced from 0 V to the supply
.include netlist/tilref.spice
.include benches/bench.inc
.include benches/enables.inc

* supply through its source resistance
Vsup vsup 0 {vdd}

* power-down pin, low
Vpd pdin 0 0

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads

* every source forced in place of its next stage, each through its own meter
* The force is ramped in a transient after 150 us at 0 V. A DC sweep solved every
* point of the whole circuit by gmin stepping from scratch, and at ss_cold one
* point landed with the network's copies off. At 0.18 V/ms or less the output capacitance
* carries under 1 nA.
.param settle=150u ramp=10m
Vforce nsrc 0 pwl(0 0 {settle} 0 {settle + ramp} {vdd})
Vforce1 nsrc1 nsrc 0
Vforce2 nsrc2 nsrc 0
Vforce3 nsrc3 nsrc 0

.option method=gear
.csparam tstop={settle + ramp}
.csparam tstart={settle}
.csparam twindow={settle + ramp*(vdd - 0.4)/vdd}
.csparam tmiddle={settle + ramp*(vdd - 0.4)/vdd/2}

.control
tran 10u $&tstop 0 20u

* change over the 0 to vdd - 0.4 V window
meas tran src_max max i(Vmsrc) from=$&tstart to=$&twindow
meas tran src_min min i(Vmsrc) from=$&tstart to=$&twindow
meas tran src_mid find i(Vmsrc) at=$&tmiddle
let source_change_pct = (src_max - src_min)/src_mid*100

* the worst of the three branch sources
foreach branch 1 2 3
  meas tran out_max max i(vmsrc$branch) from=$&tstart to=$&twindow
  meas tran out_min min i(vmsrc$branch) from=$&tstart to=$&twindow
  meas tran out_mid find i(vmsrc$branch) at=$&tmiddle
  let change$branch = (out_max - out_min)/out_mid*100
end
compose branch_changes values change1 change2 change3
let branch_source_change_pct = vecmax(branch_changes)
print source_change_pct branch_source_change_pct

* ramp to the rail for the record, against time
wrdata compliance_source_sweep.txt v(nsrc) i(Vmsrc) i(Vmsrc1) i(Vmsrc2) i(Vmsrc3)
.endc
.end
