* tilref_branch: switched cascodes of one bias network branch
.subckt tilref_branch vdd vss pd en nleg pleg dn dp isrc isnk

* output cascodes
* weak inversion at 10 uA, so isnk holds down to 0.4 V
XNC isnk ncas dn vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
* Regular VT because an lvt cascode at VSG = 0 leaks 390 nA (80/1) to 13 nA (40/8) at
* ff_hot. The 160/1 keeps VSG low enough for isrc to reach vdd - 0.4 V at ss_cold.
XPC isrc pcas dp vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58

* enable decode, on = en and not pd
* Every gate is weak and long, so an enable edge draws no supply spike that the
* running outputs would see through their loads.
XPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP nor enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRQ on pd nor vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN on enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRM on pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOP off on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON off on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS cascode gate
* The copy of pleg charges ncas and the diode sets its final value. Switches sit on
* the drain side, so a switching leg copy stays inverted and barely kicks pleg.
XNU2 nus pleg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNU1 ncas off nus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of XBL2
XND ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half a leg to discharge, since the diode adds its own current at turn-off
XNL1 nls nleg nlm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL0 nlm nleg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL2 ncas off nls vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp capacitor, 5 pF
* It sets the several microseconds over which the copy leaves triode. Depleted below
* the cascode's threshold, it lets ncas cross the dead zone faster.
XNCAP vss ncas vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* dead-zone kick, 1 uA while ncas is below nleg less an lvt threshold
XNK1 nkm pleg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=20 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XNK2 nk off nkm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK3 nk nleg ncas vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pd clamp, about 1.5 us
* A small switch in series with a long resistor device, so the pd edge does not couple
* onto ncas and a fast turn-off does not push the cascode's charge into isnk.
XNXa ncas pd nxm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNXb nxm vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS cascode gate, the mirror image of ncas
XPL2 pls nleg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPL1 pcas on pls vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* regular VT like XPC, sets the PMOS copies' VSD near 0.26 V
XPD pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU1 pus pleg pum vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU0 pum pleg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU2 pcas on pus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 pF, regular VT so it turns on with XPC
XPCAP vdd pcas vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* dead-zone kick, 0.6 uA, weak lvt follower so it stops near the threshold of XPC at ff_hot
XPK1 pkm nleg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPK2 pk on pkm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK3 pk nleg pcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pd clamp, about 1.5 us
XPXa pcas pdb pxm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPXb pxm vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tilref_branch
