* tilref start-up: output glitch when pd rises on a running circuit
.include netlist/tilref.spice
.include benches/bench.inc

* steady supply, pd rising at 10 us with a 1 ns edge
Vsup vsup 0 dc {vdd}
Vpd pdin 0 pwl(0 0 10u 0 10.001u 1.8)

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads

.option method=gear

.control
tran 2n 20u
meas tran run_sink avg i(Vmsnk) from=8u to=10u
meas tran run_source avg i(Vmsrc) from=8u to=10u
meas tran peak_sink max i(Vmsnk) from=10u to=20u
meas tran peak_source max i(Vmsrc) from=10u to=20u
meas tran off_sink find i(Vmsnk) at=20u
meas tran off_source find i(Vmsrc) at=20u
let run_sink_ua = run_sink*1e6
let run_source_ua = run_source*1e6
let peak_sink_ua = peak_sink*1e6
let peak_source_ua = peak_source*1e6
let off_sink_na = off_sink*1e9
let off_source_na = off_source*1e9
print run_sink_ua run_source_ua peak_sink_ua peak_source_ua off_sink_na off_source_na
.endc
.end
