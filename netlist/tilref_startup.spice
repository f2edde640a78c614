* tilref_startup: injector on vgp, released when the branch ratio shows a running core
.subckt tilref_startup vdd vss vgn vgp pd

* power-down inverter
XMpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detector
* The detector compares copies of both branches rather than one current with a
* fixed sink. I2/I1 falls from 1.2 when running to 0.5 at low current, so the
* trip tracks the core at every corner, and the idle draw is the NMOS copy alone.
* M4 over 43 at the same L: 69 nA at tt
XMcopyp det vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=10 ad=1.363 as=1.363 pd=9.98 ps=9.98
* M5 and M1 stack over 53, each as three 0.45/16 in series because the lvt
* models stop at L = 20: 30 nA at tt
* The three M5 copies share one body on copyx, so they need one deep n-well
* pocket rather than three. That costs 5% of NMOS copy current.
XMcopy5a det vgn c5a copyx sky130_fd_pr__nfet_01v8_lvt w=0.45 l=16 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMcopy5b c5a vgn c5b copyx sky130_fd_pr__nfet_01v8_lvt w=0.45 l=16 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMcopy5c c5b vgn copyx copyx sky130_fd_pr__nfet_01v8_lvt w=0.45 l=16 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMcopy1a copyx copyx c1a vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=16 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMcopy1b c1a copyx c1b vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=16 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMcopy1c c1b copyx vss vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=16 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* holds det low through a fast supply ramp until the copies conduct
XCdet det vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* clears det while powered down, minimum size
XMreset det pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dead-core pull-down
* With both copies off det would keep its charge, so det is pulled low while
* vgn sits near vss. dead is an inverter on vgn fed from vgp: its PMOS sees
* vgp - vgn, the full supply in the collapsed core and at most 0.65 V when
* running (ff_hot), so the pull-down is off at every running point.
* hvt at l=4 so its draw from vgp stays at 0.4 nA at ff_hot
XMdeadp dead vgn vgp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdeadn dead vgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=1 keeps its leakage at 125 C to 16 pA against the copies' 30 nA
XMpull det dead vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injector
* detb is high only while det is low and pd is low
XMnorp1 norm det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnorp2 detb pd norm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnorn1 detb det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnorn2 detb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The injector pulls vgp rather than feeding vgn. Its current then flows in M4
* and raises the PMOS copy, so injection releases itself. Fed into vgn it
* would raise the NMOS copy instead and hold det low.
* regular VT and l=4, so its off leakage from vgp at 125 C stays far below I2
XMinject vgp detb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
* Every device on vgp or vgn has l of at least 1 um. At l=0.15 the vgp clamp
* leaked 24 nA at ff, 125 C, about 1% of I2, and 30 ppm/C of drift.
* sinks the M3 and injector leakage
XMclampn vgn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the large vgp capacitance at vdd
XMclampp vgp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tilref_startup
