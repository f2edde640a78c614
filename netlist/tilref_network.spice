* tilref_network: bias network masters and branch mirror devices
.subckt tilref_network vdd vss pd vgp netin nleg pleg dn1 dn2 dn3 dp1 dp2 dp3 act1 act2 act3 idle conn1 conn2 conn3 connb1 connb2 connb3 fast1 fast2 fast3 fastb1 fastb2 fastb3

* NMOS unit 10/16 at 2.5 uA, about 0.2 V overdrive

* NMOS master, two units at 5 uA from netin
XMNM mnmd netin vss vss sky130_fd_pr__nfet_01v8 w=20 l=16 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* density of the branch copy switches, always on, so master and copies see the same VDS
XMNK mnmk vdd mnmd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* density of the branch cascodes
XMNCM netin nleg mnmk vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NMOS copy into the PMOS master, one unit
XMNP mnpd netin vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNQ mnpk vdd mnpd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCP pline nleg mnpk vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS master, one unit 17/8.5 at 2.5 uA
* W/L 2 keeps the overdrive near 0.25 V, so the copies saturate inside their 0.26 V.
* Masters are never stacked: a series pair read 4 to 8% off its unit, differently at each corner.
XMPM mpmd pline vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=8.5 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
* type and density of the branch copy switches, always on, so master and copies see the same VSD
XMPK mpmk vss mpmd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* regular VT and density of the branch cascodes
XMPCM pline pleg mpmk vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* branch copies, four units each, on gates of their own
XMN1 dn1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN2 dn2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN3 dn3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1 dp1 gp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=8.5 nf=4 ad=19.72 as=19.72 pd=136.58 ps=136.58
XMP2 dp2 gp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=8.5 nf=4 ad=19.72 as=19.72 pd=136.58 ps=136.58
XMP3 dp3 gp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=8.5 nf=4 ad=19.72 as=19.72 pd=136.58 ps=136.58

* gate holds
* A branch that turns on or off moves a third of its copies' channel charge onto
* netin and pline. While any branch is active, every other enabled branch holds its
* copy gates on their own capacitance, so only the active one follows the lines.
* Each hold is a minimum pair on conn and connb, so it conducts at its line whatever
* the corner's thresholds, and a fourth device, on while the branch itself is active,
* keeps its own gates on the lines while it switches.
XHM1 gn1 connb1 netin vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHF1 gn1 fast1 netin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHQ1 gp1 conn1 pline vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHG1 gp1 fastb1 pline vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHN1 gn1 conn1 netin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHR1 gp1 connb1 pline vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHM2 gn2 connb2 netin vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHF2 gn2 fast2 netin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHQ2 gp2 conn2 pline vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHG2 gp2 fastb2 pline vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHN2 gn2 conn2 netin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHR2 gp2 connb2 pline vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHM3 gn3 connb3 netin vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHF3 gn3 fast3 netin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHQ3 gp3 conn3 pline vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHG3 gp3 fastb3 pline vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHN3 gn3 conn3 netin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHR3 gp3 connb3 pline vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* idle while no branch is active
XQP1 qm1 act1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP2 qm2 act2 qm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP3 idle act3 qm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN1 idle act1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN2 idle act2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN3 idle act3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode lines, about 0.4 uA each from vgp
* Twice the current of the first network, so the lines settle within the holds
* after the charge that a switched branch's cascodes move.
XBL1 nleg vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58
* sets the NMOS copies' VDS near 0.21 V through the 80/1 branch cascodes
XBL2 nleg nleg vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS cascode line, the same density as the cascodes on it
XBL7 pleg nleg vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL8 pleg pleg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=12 ad=0.2436 as=0.2436 pd=2.84 ps=2.84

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
