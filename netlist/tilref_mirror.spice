* tilref_mirror: wide-swing cascoded output mirrors
.subckt tilref_mirror vdd vss pd vgp itot ngate ncasc tsum netin isrc isnk

* itot into the NMOS master MN0 (in tilref_trim)
* body on its source, five times wider than its bias diode XMB5's density
* This holds itot about 60 mV below vgp, growing with temperature, so the
* replica's drain-voltage error splits between M4r and M3r (whose core twin
* M3 sits at vgn) and its drift share falls from 25-42 to 9-22 ppm/C.
XMPC ngate itotcasc itot itot sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=50 ad=116 as=116 pd=800.58 ps=800.58
* MN0, the NMOS master on ngate, and its cascode are in tilref_trim, in one array
* with the trim segments

* PMOS master MP0, diode at tsum
* Every PMOS copy on tsum is a series pair of 112/14, together 112/28. W/L 4 keeps VSG
* above VSD(MP0) plus the cascode's saturation at ff_hot, and the pair reaches past the
* model's longest L of 20 um for the area (3136 um2) that holds source against sink
* to about 0.2% sigma.
XMP0a mp0m tsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=14 nf=4 ad=32.48 as=32.48 pd=224.58 ps=224.58
XMP0b mp0d tsum mp0m vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=14 nf=4 ad=32.48 as=32.48 pd=224.58 ps=224.58
* l=4 holds the lvt cascode's DIBL error to 0.1% over the supply range
XMPC0 tsum pcasc mp0d vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* source output, twice MP0
XMPOa mpom tsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=14 nf=8 ad=64.96 as=64.96 pd=448.58 ps=448.58
XMPOb mpod tsum mpom vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=14 nf=8 ad=64.96 as=64.96 pd=448.58 ps=448.58
* the cascodes add under 0.02% to the source-to-sink spread, so they stay small
XMPCO isrc pcasc mpod vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58

* MP0 copy into the sink master MN1
XMP1a mp1m tsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=14 nf=4 ad=32.48 as=32.48 pd=224.58 ps=224.58
XMP1b mp1d tsum mp1m vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=14 nf=4 ad=32.48 as=32.48 pd=224.58 ps=224.58
XMPC1 n1gate pcasc mp1d vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
* 2/2 units as in MN0
XMNC1 n1gate ncasc mn1d vss sky130_fd_pr__nfet_01v8 w=144 l=2 nf=72 ad=41.76 as=41.76 pd=288.58 ps=288.58
* 72 units of 4/20, at the model's longest L: in weak inversion only area helps the match
XMN1 mn1d n1gate vss vss sky130_fd_pr__nfet_01v8 w=288 l=20 nf=72 ad=83.52 as=83.52 pd=576.58 ps=576.58

* bias network feed, a copy of MP1 at 5 uA
* In the PMOS copy group beside MP0, MP1 and MPO. At half size the feed alone
* spread 0.27% against MP1, at full size 0.23%.
XMPNa mpnm tsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=14 nf=4 ad=32.48 as=32.48 pd=224.58 ps=224.58
XMPNb mpnd tsum mpnm vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=14 nf=4 ad=32.48 as=32.48 pd=224.58 ps=224.58
XMPCN netin pcasc mpnd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* sink output, twice MN1
XMNO mnod n1gate vss vss sky130_fd_pr__nfet_01v8 w=576 l=20 nf=144 ad=167.04 as=167.04 pd=1152.58 ps=1152.58
XMNCO isnk ncasc mnod vss sky130_fd_pr__nfet_01v8 w=288 l=2 nf=144 ad=83.52 as=83.52 pd=576.58 ps=576.58

* cascode bias legs
* The legs draw from an lvt copy on vgp, not from MN0. A leg fed from MN0
* has its own zero-current state, with the itot cascode off and MN0 dead.
* uncascoded, M4 density at 0.15 of I2, about 0.4 uA at tt
XMB1 ncasc vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 60 times the NMOS cascode density, sets VDS of the NMOS mirrors near 0.17 V
XMB2 ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* itot cascode gate, two diodes below vdd
* copy of XMB2
XMB3 itotcasc ncasc vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* M4 density, so itotbias follows vgp
XMB4 itotbias itotbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58
* body on its source as in XMPC, at five times its density
XMB5 itotcasc itotcasc itotbias itotbias sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS cascode gate
* copy of XMB2
XMB6 pcasc ncasc vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 26 times the PMOS cascode density, which leaves the PMOS copies 0.35 to 0.47 V of VSD.
* At 13 times (1/10) the copies left saturation first at the top of the source
* window, and source_compliance read 0.99% at ff_hot_lowr.
XMB7 pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* pd takes the output cascodes off first, which isolates the mirror gates, and
* only then are the gates pulled to their rails. Pulled down at once, the 150 pF
* on n1gate sent part of MNO's channel charge out of isnk (2.6 times the sink).
XPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slow turn-off edges
* Each stage is weak on the turn-off side and strong on release. A fast edge on a
* PMOS gate draws its gate charge from vdd, and one on XOFFNC kicks ncasc. Either
* shows up on the outputs as a spike.
XSLOWNP pdslow pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSLOWNN pdslow pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLOWPP pdbslow pdslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSLOWPN pdbslow pdslow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode lines off first
* Weak, so ncasc and pcasc take about 0.5 us to reach their rails. A faster fall
* couples through the cascodes' gate-drain capacitance into isnk and isrc.
XOFFNC ncasc pdslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFPC pcasc pdbslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror gates, slowly
* Small gates, so the channel charge each one takes at turn-on barely moves its
* mirror gate, and l of at least 1 keeps their off leakage negligible at 125 C.
* The n1gate and ngate pulls stay at l=4 because at l=1 n1gate falls before
* XOFFNC has cut MNCO off, and the sink peaks at 1.07 times again.
XOFFN0 ngate pdslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFN1 n1gate pdslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* shortens the lvt source's leakage tail at 125 C while tsum rises
XOFFP0 tsum pdbslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tilref_mirror
