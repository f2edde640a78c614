* tilref_network: bias network masters and branch mirror devices
.subckt tilref_network vdd vss pd vgp netin nleg pleg dn1 dn2 dn3 dp1 dp2 dp3

* NMOS master, 5 uA from netin
XMNM mnmd netin vss vss sky130_fd_pr__nfet_01v8 w=20 l=16 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNCM netin nleg mnmd vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS copy into the PMOS master, 2.5 uA
XMNP mnpd netin vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNCP pline nleg mnpd vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS master, diode at pline
XMPM mpmd pline vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPCM pline pleg mpmd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* branch copies
XMN1 dn1 netin vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN2 dn2 netin vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN3 dn3 netin vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1 dp1 pline vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=12 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMP2 dp2 pline vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=12 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMP3 dp3 pline vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=12 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* leg lines from vgp
XBL1 nleg vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=10 ad=4.35 as=4.35 pd=30.58 ps=30.58
XBL2 nleg nleg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL3 pleg nleg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL4 pleg pleg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down
XPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOFF1 netin pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF2 nleg pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF3 pline pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF4 pleg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tilref_network
