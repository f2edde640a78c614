* tilref start-up: detector copy currents at the running point, det held at mid-supply
.include netlist/tilref.spice
.include benches/bench.inc
.include benches/enables.inc

* steady supply, pd low
Vsup vsup 0 dc {vdd}
Vpd pdin 0 0

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads

* det held at mid-supply
* A source on the inner net stands in for the NOR input, so each copy is read
* at the same drain voltage at every corner.
Vdet xdut.xstartup.det 0 {vdd/2}

.control
op
let copy_p = @m.xdut.xstartup.xmcopyp.msky130_fd_pr__pfet_01v8_lvt[id]
let copy_n = @m.xdut.xstartup.xmcopy5a.msky130_fd_pr__nfet_01v8_lvt[id]
let pull = @m.xdut.xstartup.xmpull.msky130_fd_pr__nfet_01v8[id]
let dead_draw = @m.xdut.xstartup.xmdeadp.msky130_fd_pr__pfet_01v8_hvt[id]
let copy_p_na = abs(copy_p)*1e9
let copy_n_na = abs(copy_n)*1e9
let pull_na = abs(pull)*1e9
let copy_ratio = abs(copy_p)/(abs(copy_n) + abs(pull))
let dead_draw_na = abs(dead_draw)*1e9
let vgp_vgn_v = v(xdut.vgp) - v(xdut.vgn)
let sink_ua = i(Vmsnk)*1e6
print copy_p_na copy_n_na pull_na copy_ratio dead_draw_na vgp_vgn_v sink_ua
.endc
.end
