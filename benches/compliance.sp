* tilref compliance: sink currents as every isnk is forced from 0 V to the supply
.include netlist/tilref.spice
.include benches/bench.inc
.include benches/enables.inc

* supply through its source resistance
Vsup vsup 0 {vdd}

* power-down pin, low
Vpd pdin 0 0

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref

* every sink forced in place of its next stage, each through its own meter
Vforce nsnk 0 0.9
Vforce1 nsnk1 nsnk 0
Vforce2 nsnk2 nsnk 0
Vforce3 nsnk3 nsnk 0

.csparam vtop={vdd}

.control
dc Vforce 0 $&vtop 0.02

* change over the 0.4 to 1.4 V window
meas dc snk_max max i(Vmsnk) from=0.4 to=1.4
meas dc snk_min min i(Vmsnk) from=0.4 to=1.4
meas dc snk_mid find i(Vmsnk) at=0.9
let sink_change_pct = (snk_max - snk_min)/snk_mid*100

* the worst of the three branch sinks
foreach branch 1 2 3
  meas dc out_max max i(vmsnk$branch) from=0.4 to=1.4
  meas dc out_min min i(vmsnk$branch) from=0.4 to=1.4
  meas dc out_mid find i(vmsnk$branch) at=0.9
  let change$branch = (out_max - out_min)/out_mid*100
end
compose branch_changes values change1 change2 change3
let branch_sink_change_pct = vecmax(branch_changes)

* current below the window, as a share of the mid-window value
meas dc snk_100m find i(Vmsnk) at=0.1
meas dc snk_200m find i(Vmsnk) at=0.2
let sink_100mv_pct = snk_100m/snk_mid*100
let sink_200mv_pct = snk_200m/snk_mid*100
print sink_change_pct branch_sink_change_pct sink_100mv_pct sink_200mv_pct

* sweep to the rail for the datasheet plot and the model's knee
wrdata compliance_sweep.txt i(Vmsnk) i(Vmsnk1) i(Vmsnk2) i(Vmsnk3)
.endc
.end
