* tilref benches: supply resistance, pins, output meters and next-stage loads
* A deck gives Vsup (vsup), Vpd (pdin), the enables (ein1 to ein3, benches/enables.inc
* holds them static and on) and the DUT, and places the sink loads.

* supply source resistance
Rsup vsup vdd 10

* pins through 1 kOhm, trim at 000000 (mid-scale) unless altered
Rpd pdin pd 1k
Vt0 tin0 0 dc 0
Rt0 tin0 t0 1k
Vt1 tin1 0 dc 0
Rt1 tin1 t1 1k
Vt2 tin2 0 dc 0
Rt2 tin2 t2 1k
Vt3 tin3 0 dc 0
Rt3 tin3 t3 1k
Vt4 tin4 0 dc 0
Rt4 tin4 t4 1k
Vt5 tin5 0 dc 0
Rt5 tin5 t5 1k

* branch enables through 1 kOhm
Ren1 ein1 e1 1k
Ren2 ein2 e2 1k
Ren3 ein3 e3 1k

* output meters
Vmsrc isrc nsrc 0
Vmsnk nsnk isnk 0
Vmsrc1 isrc1 nsrc1 0
Vmsnk1 nsnk1 isnk1 0
Vmsrc2 isrc2 nsrc2 0
Vmsnk2 nsnk2 isnk2 0
Vmsrc3 isrc3 nsrc3 0
Vmsnk3 nsnk3 isnk3 0

* next stage on each source output: NMOS diode
XLn nsrc nsrc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLn1 nsrc1 nsrc1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLn2 nsrc2 nsrc2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLn3 nsrc3 nsrc3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* next stage on isnk: pfet_01v8_lvt diode from its supply
* An lvt diode keeps isnk above 0.4 V at ss_cold, where a pfet_01v8 drops 1.36 V.
.subckt bench_sink_load node supply
XLp node node supply supply sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_sink_load

* next stage on every sink output
.subckt bench_sink_loads main sink1 sink2 sink3 supply
Xmain main supply bench_sink_load
Xsink1 sink1 supply bench_sink_load
Xsink2 sink2 supply bench_sink_load
Xsink3 sink3 supply bench_sink_load
.ends bench_sink_loads
