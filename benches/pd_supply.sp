* tilref power-down: supply and output currents with pd high, steady supply
.include netlist/tilref.spice
.include benches/bench.inc
.include benches/enables.inc

Vsup vsup 0 dc {vdd}

* power-down pin, high
Vpd pdin 0 dc {vdd}

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads

.control
op
let pd_supply_na = -i(Vsup)*1e9
let pd_sink_na = i(Vmsnk)*1e9
let pd_source_na = i(Vmsrc)*1e9
compose branch_outputs values abs(i(Vmsnk1)) abs(i(Vmsrc1)) abs(i(Vmsnk2)) abs(i(Vmsrc2)) abs(i(Vmsnk3)) abs(i(Vmsrc3))
let pd_branch_na = vecmax(branch_outputs)*1e9
print pd_supply_na pd_sink_na pd_source_na pd_branch_na
.endc
.end
