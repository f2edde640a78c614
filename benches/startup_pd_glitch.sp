* tilref power-down: output glitch when pd rises on a running circuit
.include netlist/tilref.spice
.include benches/bench.inc

* steady supply, pd rising to the supply at 10 us with a 1 ns edge
Vsup vsup 0 dc {vdd}
Vpd pdin 0 pwl(0 0 10u 0 10.001u {vdd})

* branch enables, static
* The branch named by disabled (0 for none) is held off for the whole record.
.param disabled=0
Ven1 ein1 0 dc {vdd*(disabled!=1)}
Ven2 ein2 0 dc {vdd*(disabled!=2)}
Ven3 ein3 0 dc {vdd*(disabled!=3)}
.csparam disabled_branch={disabled}

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads

.option method=gear

.save i(Vmsnk) i(Vmsrc) i(Vmsnk1) i(Vmsrc1) i(Vmsnk2) i(Vmsrc2) i(Vmsnk3) i(Vmsrc3)
.control
tran 2n 20u

* peak after pd rises against the running value, every output
foreach meter vmsnk vmsrc vmsnk1 vmsrc1 vmsnk2 vmsrc2 vmsnk3 vmsrc3
  meas tran run_$meter avg i($meter) from=8u to=10u
  meas tran peak_$meter max i($meter) from=10u to=20u
  meas tran off_$meter find i($meter) at=20u
end
let run_sink_ua = run_vmsnk*1e6
let run_source_ua = run_vmsrc*1e6
let sink_peak_ratio = peak_vmsnk/run_vmsnk
let source_peak_ratio = peak_vmsrc/run_vmsrc

* branch peak over the enabled branches, since a disabled one runs at its leakage
let branch_peak_ratio = 0
foreach branch 1 2 3
  if disabled_branch ne $branch
    compose ratios values peak_vmsnk$branch/run_vmsnk$branch peak_vmsrc$branch/run_vmsrc$branch
    if vecmax(ratios) gt branch_peak_ratio
      let branch_peak_ratio = vecmax(ratios)
    end
  end
end

* off current, every output
compose off_currents values abs(off_vmsnk) abs(off_vmsrc) abs(off_vmsnk1) abs(off_vmsrc1) abs(off_vmsnk2) abs(off_vmsrc2) abs(off_vmsnk3) abs(off_vmsrc3)
let off_na = vecmax(off_currents)*1e9
print run_sink_ua run_source_ua sink_peak_ratio source_peak_ratio branch_peak_ratio off_na
.endc
.end
