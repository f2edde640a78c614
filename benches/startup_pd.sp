* tilref start-up: outputs settling after power-down release
.include netlist/tilref.spice
.include benches/bench.inc

* supply, ramped through its source resistance
* The dc value gives the operating point the started supply.
Vsup vsup 0 dc {vdd} pwl(0 0 10u {vdd})

* Power-down is held for 30 us after the ramp so every clamped node,
* cascode bias included, settles at its rail before the release at 40 us.
Vpd pdin 0 dc 0 pwl(0 {vdd} 40u {vdd} 40.001u 0)

* branch enables, static
* The branch named by disabled (0 for none) is held off for the whole record.
.param disabled=0
Ven1 ein1 0 dc {vdd*(disabled!=1)}
Ven2 ein2 0 dc {vdd*(disabled!=2)}
Ven3 ein3 0 dc {vdd*(disabled!=3)}
.csparam disabled_branch={disabled}

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads

* Gear integration, because trapezoidal steps ring on the stiff supply node
* and show up as an alternating 3% error on the outputs.
.option method=gear

.csparam pd_high={vdd}

.control
* started state, from the dc values of the sources
op
let op_sink = i(Vmsnk)
let op_source = i(Vmsrc)
let op_r3 = v(vdd) - v(xdut.xcore.ns3)
set op_sink_a = "$&op_sink"
set op_source_a = "$&op_source"
set op_r3_v = "$&op_r3"
foreach branch 1 2 3
  let op_sink$branch = i(vmsnk$branch)
  let op_source$branch = i(vmsrc$branch)
end
set op_sink1_a = "$&op_sink1"
set op_source1_a = "$&op_source1"
set op_sink2_a = "$&op_sink2"
set op_source2_a = "$&op_source2"
set op_sink3_a = "$&op_sink3"
set op_source3_a = "$&op_source3"
let op_sink_ua = op_sink*1e6
let op_source_ua = op_source*1e6
print op_sink_ua op_source_ua

* event and record
* The dc values would also seed the transient's initial point, so they are set
* to the power-up state and the circuit starts discharged with pd high.
alter vsup dc=0
alter vpd dc=$&pd_high
tran 0.1u 145u
meas tran vsnk_v find v(isnk) at=145u
let isnk_v = vsnk_v
print isnk_v
echo "event_s 40e-06" > startup.txt
echo "disabled $&disabled_branch" >> startup.txt
echo "op_sink_a $op_sink_a" >> startup.txt
echo "op_source_a $op_source_a" >> startup.txt
echo "op_r3_v $op_r3_v" >> startup.txt
echo "op_sink1_a $op_sink1_a" >> startup.txt
echo "op_source1_a $op_source1_a" >> startup.txt
echo "op_sink2_a $op_sink2_a" >> startup.txt
echo "op_source2_a $op_source2_a" >> startup.txt
echo "op_sink3_a $op_sink3_a" >> startup.txt
echo "op_source3_a $op_source3_a" >> startup.txt
wrdata startup_wave.txt i(Vmsnk) i(Vmsrc) i(Vmsnk1) i(Vmsrc1) i(Vmsnk2) i(Vmsrc2) i(Vmsnk3) i(Vmsrc3)
wrdata release_wave.txt v(xdut.xstartup.detb) v(vdd)-v(xdut.xcore.ns3) v(vdd)
.endc
.end
