* tilref enable: one branch switched on and off while the other outputs run
.include netlist/tilref.spice
.include benches/bench.inc

* steady supply, pd low
Vsup vsup 0 dc {vdd}
Vpd pdin 0 0

* The switched branch starts off, turns on at 10 us and off again at 30 us, with
* 1 ns edges. The branch named by disabled (0 for none) stays off throughout, and
* the others stay on.
.param switched=2
.param disabled=0
Ven1 ein1 0 pwl(0 {vdd*(switched!=1)*(disabled!=1)} 10u {vdd*(switched!=1)*(disabled!=1)} 10.001u {vdd*(disabled!=1)} 30u {vdd*(disabled!=1)} 30.001u {vdd*(switched!=1)*(disabled!=1)})
Ven2 ein2 0 pwl(0 {vdd*(switched!=2)*(disabled!=2)} 10u {vdd*(switched!=2)*(disabled!=2)} 10.001u {vdd*(disabled!=2)} 30u {vdd*(disabled!=2)} 30.001u {vdd*(switched!=2)*(disabled!=2)})
Ven3 ein3 0 pwl(0 {vdd*(switched!=3)*(disabled!=3)} 10u {vdd*(switched!=3)*(disabled!=3)} 10.001u {vdd*(disabled!=3)} 30u {vdd*(disabled!=3)} 30.001u {vdd*(switched!=3)*(disabled!=3)})
.csparam switched_branch={switched}
.csparam disabled_branch={disabled}

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads

* Gear integration, because trapezoidal steps ring on the stiff supply node.
.option method=gear

.save i(Vmsnk) i(Vmsrc) i(Vmsnk1) i(Vmsrc1) i(Vmsnk2) i(Vmsrc2) i(Vmsnk3) i(Vmsrc3) i(Vsup)
.control
* The transient starts from the operating point with the switched branch off.
tran 20n 50u
echo "branch $&switched_branch" > enable.txt
echo "disabled $&disabled_branch" >> enable.txt
echo "on_s 10e-06" >> enable.txt
echo "off_s 30e-06" >> enable.txt
wrdata enable_wave.txt i(Vmsnk) i(Vmsrc) i(Vmsnk1) i(Vmsrc1) i(Vmsnk2) i(Vmsrc2) i(Vmsnk3) i(Vmsrc3) i(Vsup)
.endc
.end
