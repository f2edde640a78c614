* tilref start-up: outputs settling from a collapsed core on a steady supply
.include netlist/tilref.spice
.include benches/bench.inc
.include benches/enables.inc

* steady supply
Vsup vsup 0 dc {vdd}

* power-down pin, low
Vpd pdin 0 0

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads

* collapsed state
* The transient's initial point holds the core dead with det high, and the
* nodes are released at t = 0. The separate operating point ignores these.
.ic v(xdut.vgn)=0 v(xdut.vgp)={vdd} v(xdut.xstartup.det)={vdd}

* Gear integration, because trapezoidal steps ring on the stiff supply node
* and show up as an alternating 3% error on the outputs.
.option method=gear

.control
* running state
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

* release and record
tran 0.1u 100u
meas tran vsnk_v find v(isnk) at=100u
let isnk_v = vsnk_v
print isnk_v
echo "event_s 0" > startup.txt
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
