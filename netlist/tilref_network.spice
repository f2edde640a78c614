* tilref_network: bias network masters and branch mirror devices
.subckt tilref_network vdd vss pd vgp netin nleg pleg dn1 dn2 dn3 dp1 dp2 dp3

* NMOS unit 10/16 at 2.5 uA, about 0.2 V overdrive
* Every copy conducts whenever pd is low. A branch steers its current above its
* cascodes, so no copy moves its channel charge onto netin or pline.

* NMOS master, two units at 5 uA from netin
XMNM mnmd netin vss vss sky130_fd_pr__nfet_01v8 w=20 l=16 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* density of the branch cascodes
XMNCM netin nleg mnmd vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NMOS copy into the PMOS master, one unit
XMNP mnpd netin vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNCP pline nleg mnpd vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS master, one unit 17/8.5 at 2.5 uA
* W/L 2 keeps the overdrive near 0.25 V, so the copies saturate inside their 0.26 V.
* Masters are never stacked: a series pair read 4 to 8% off its unit, differently at each corner.
XMPM mpmd pline vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=8.5 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
* regular VT and density of the branch cascodes, so master and copies see the same VSD
XMPCM pline pleg mpmd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* branch copies, four units each
XMN1 dn1 netin vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN2 dn2 netin vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN3 dn3 netin vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1 dp1 pline vdd vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=8.5 nf=4 ad=19.72 as=19.72 pd=136.58 ps=136.58
XMP2 dp2 pline vdd vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=8.5 nf=4 ad=19.72 as=19.72 pd=136.58 ps=136.58
XMP3 dp3 pline vdd vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=8.5 nf=4 ad=19.72 as=19.72 pd=136.58 ps=136.58

* cascode lines, about 0.2 uA each from vgp
* half of XMB1 in the mirror
XBL1 nleg vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=10 ad=4.35 as=4.35 pd=30.58 ps=30.58
* sets the NMOS copies' VDS near 0.21 V through the 80/1 branch cascodes
XBL2 nleg nleg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS cascode line, the same density as the cascodes on it
XBL7 pleg nleg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL8 pleg pleg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nleg decoupling, 0.85 pF
* Each branch filters its own cascode gates, so the lines carry little decoupling
* and follow vgp quickly at start-up.
XBL5 vss nleg vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down, delayed about 2 us
* The line clamps wait until every branch has steered its current into its dump,
* since a mirror gate that moves under a running output pushes charge into it.
* Note that nfet_01v8 at w=0.42 l=20 makes the operating point fail at ss_cold, so
* the long NMOS here are 0.5 wide.
XPDP pdslow pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN pdslow pd pdm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDM pdm vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDC vss pdslow vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPDQ pdlate pdslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDR pdlate pdslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* line clamps, weak so the lines fall over microseconds
XOFF1 netin pdlate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOFF2 nleg pdlate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOFF3 pline pdslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF4 pleg pdslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tilref_network
