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
Vforce nsrc 0 0.9
Vforce1 nsrc1 nsrc 0
Vforce2 nsrc2 nsrc 0
Vforce3 nsrc3 nsrc 0

.csparam vtop={vdd}
.csparam window={vdd - 0.4}
.csparam middle={(vdd - 0.4)/2}

.control
dc Vforce 0 $&vtop 0.02

* change over the 0 to vdd - 0.4 V window
meas dc src_max max i(Vmsrc) from=0 to=$&window
meas dc src_min min i(Vmsrc) from=0 to=$&window
meas dc src_mid find i(Vmsrc) at=$&middle
let source_change_pct = (src_max - src_min)/src_mid*100

* the worst of the three branch sources
foreach branch 1 2 3
  meas dc out_max max i(vmsrc$branch) from=0 to=$&window
  meas dc out_min min i(vmsrc$branch) from=0 to=$&window
  meas dc out_mid find i(vmsrc$branch) at=$&middle
  let change$branch = (out_max - out_min)/out_mid*100
end
compose branch_changes values change1 change2 change3
let branch_source_change_pct = vecmax(branch_changes)
print source_change_pct branch_source_change_pct

* sweep to the rail for the datasheet plot and the model's knee
wrdata compliance_source_sweep.txt i(Vmsrc) i(Vmsrc1) i(Vmsrc2) i(Vmsrc3)
.endc
.end
