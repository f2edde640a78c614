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
* The force is ramped in a transient after 150 us at 0 V, as in the source compliance
* bench. A DC sweep solved every point by gmin stepping, and at ss_cold one point fell
* back to a transient op that left the branch sinks off. At 0.18 V/ms or less the output
* capacitance carries under 1 nA.
.param settle=150u ramp=10m
Vforce nsnk 0 pwl(0 0 {settle} 0 {settle + ramp} {vdd})
Vforce1 nsnk1 nsnk 0
Vforce2 nsnk2 nsnk 0
Vforce3 nsnk3 nsnk 0

.option method=gear
.csparam tstop={settle + ramp}
.csparam tstart={settle}
* times at which the force passes 0.1, 0.2, 0.4, 0.9 and 1.4 V
.csparam t100m={settle + ramp*0.1/vdd}
.csparam t200m={settle + ramp*0.2/vdd}
.csparam tlow={settle + ramp*0.4/vdd}
.csparam tmid={settle + ramp*0.9/vdd}
.csparam thigh={settle + ramp*1.4/vdd}

.control
* the record starts once the part has settled at 0 V
tran 10u $&tstop $&tstart 20u

* change over the 0.4 to 1.4 V window
meas tran snk_max max i(Vmsnk) from=$&tlow to=$&thigh
meas tran snk_min min i(Vmsnk) from=$&tlow to=$&thigh
meas tran snk_mid find i(Vmsnk) at=$&tmid
let sink_change_pct = (snk_max - snk_min)/snk_mid*100

* the worst of the three branch sinks
foreach branch 1 2 3
  meas tran out_max max i(vmsnk$branch) from=$&tlow to=$&thigh
  meas tran out_min min i(vmsnk$branch) from=$&tlow to=$&thigh
  meas tran out_mid find i(vmsnk$branch) at=$&tmid
  let change$branch = (out_max - out_min)/out_mid*100
end
compose branch_changes values change1 change2 change3
let branch_sink_change_pct = vecmax(branch_changes)

* current below the window, as a share of the mid-window value
meas tran snk_100m find i(Vmsnk) at=$&t100m
meas tran snk_200m find i(Vmsnk) at=$&t200m
let sink_100mv_pct = snk_100m/snk_mid*100
let sink_200mv_pct = snk_200m/snk_mid*100
print sink_change_pct branch_sink_change_pct sink_100mv_pct sink_200mv_pct

* ramp to the rail for the datasheet plot, against the forced voltage
let force = v(nsnk)
setscale force
wrdata compliance_sweep.txt i(Vmsnk) i(Vmsnk1) i(Vmsnk2) i(Vmsnk3)
.endc
.end
