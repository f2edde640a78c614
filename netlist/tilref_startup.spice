* tilref_startup: latched injector on vgn, released by an lvt copy of M4
.subckt tilref_startup vdd vss vgn vgp pd

* power-down inverter
XMpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detector
* half of M4 at the same L, so the copy ratio holds at every corner
XMcopy det vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
* 100 um of channel, trips at 35% of I2 at ss_cold and 63% at ff_hot
XMdown1 det detb down1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdown2 down1 detb down2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdown3 down2 detb down3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdown4 down3 detb down4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdown5 down4 detb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch feedback
* The pull-down is switched off once det is high, so the idle draw is leakage.
* PMOS stronger than NMOS so detb follows vdd during a supply ramp
XMlatchp detb det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long to limit the crowbar current while det crosses
XMlatchn detb det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* About 200 fF against the copy's 30 fF drain capacitance to vdd. Without it
* det follows vdd up a fast ramp and sets the latch before the core runs.
XCdet det vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* clears the latch while powered down, minimum size
XMreset det pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injector
* series switch holds the injector off while det is reset low
XMenable inject pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 to 60 uA lifts I2 past the trip at ff, 1.98 V, -40 C
XMinject vgn det inject vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
* sinks the M3 and injector leakage
XMclampn vgn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the large vgp capacitance at vdd
XMclampp vgp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
Cdet det vss 5f
Cdetb detb vss 3f
Cpdb pdb vss 3f
Cinject inject vss 2f
.ends tilref_startup
