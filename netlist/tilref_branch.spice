* tilref_branch: switched cascodes of one bias network branch
.subckt tilref_branch vdd vss pd en nleg pleg dn dp isrc isnk

* output cascodes
XNC isnk ncas dn vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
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
XNU2 nus pleg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNU1 ncas off nus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL1 nls nleg nlm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL0 nlm nleg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL2 ncas off nls vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCAP vss ncas vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
XNK1 nkm pleg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=20 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XNK2 nk off nkm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK3 nk nleg ncas vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNXa ncas pd nxm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNXb nxm vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS cascode gate
XPL2 pls nleg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPL1 pcas on pls vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU1 pus pleg pum vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU0 pum pleg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU2 pcas on pus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCAP vdd pcas vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
XPK1 pkm nleg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPK2 pk on pkm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK3 pk nleg pcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPXa pcas pdb pxm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPXb pxm vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tilref_branch
