* tilref_branch: steered cascodes of one bias network branch
.subckt tilref_branch vdd vss pd en nleg pleg dn dp isrc isnk

* cascode gates, filtered copies of the shared lines
* Each gate is fed through two long devices into its own capacitor, about 1 us,
* so the gate-drain charge of a switching branch stays on its own gates. The nleg
* pair is lvt, since at ss_cold a regular pair barely conducts from a 1.62 V gate.
XNR1 ncas vdd ncasm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR2 ncasm vdd nleg vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR3 vss ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR1 pcas vdd pcasm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR2 pcasm vdd pleg vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR3 vdd pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output cascodes, never switched
* weak inversion at 10 uA, so isnk holds down to 0.4 V
XNC nsd ncas dn vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
* regular VT, as the PMOS master's cascode on the same line
XPC psd pcas dp vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58

* steering switches
* Driven to nlegb and plegb rather than the rails, so each switch is a second
* cascode: nsd and psd stay within about 30 mV whichever way the current goes,
* and two switches on at once share the current instead of joining the output
* to the dump.
XSNO isnk gnout nsd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSND dump gndump nsd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSPO isrc gpout psd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* l=1, since at l=0.5 it leaked 0.23 uA from isrc at the rail at 125 C with VSG = 0
XSPD dump gpdump psd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* dump clamp
* Followers on the switch levels. XCN matches the NMOS switches, so it can source
* a whole branch current at start-up, when the sink copy runs before the source,
* and still hold nsd where the switch would. Balanced, both are off.
XCN vdd nlegb dump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* carries the mismatch only, small so its threshold sits above the dump
XCP vss plegb dump vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.7 pF, holds the dump while the switches hand over
XCC vss dump vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS switch level plegb, a copy of pleg at half its leg current
XGP1 ib nleg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGP2 plegb nleg ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGP3 plegb plegb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP4 vdd plegb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS switch level nlegb, nleg plus about 0.2 V
* A follower takes VGS off nleg at low density and a diode puts one back at high
* density, so the step is n kT/q ln(160), near 0.2 V at every process corner.
* The lvt switches alone would leave XNC in triode at ss_cold.
XGN1 nlegb plegb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN2 nlegb nlegb shift vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGN3 vdd nleg shift vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN4 shift nleg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGN5 vss nlegb vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* logic supply, filtered
XLR vddl vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC vss vddl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* enable decode, on = en and not pd
XIP enb en vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP nor enb vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRQ on pd nor vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN on enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRM on pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* on, delayed about 0.2 us
* The slow stage runs from vdd, since its long edges draw too little to matter
* there and would pull vddl down.
XDP1 ond1 on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1 ond1 on dnm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN3 dnm on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MIM, since a MOS capacitor here slowed the supply ramp with pd high 20 times
XDC1 ond1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XDP2 ond ond1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2 ond ond1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* make before break: out while on or ond, dump while not both
XAP1 anyb1 on vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP2 anyb ond anyb1 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN1 anyb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN2 anyb ond vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAI1 any anyb vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAI2 any anyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP1 bothb on vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP2 bothb ond vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN1 bothb on bothm vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN2 bothm ond vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI1 both bothb vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI2 both bothb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch drivers, NMOS gates from vss to nlegb and PMOS gates from vdd to plegb
* Stiff, so a switch gate is not dragged along by its own source
XGNO1 gnout anyb nlegb nlegb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNO2 gnout anyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGND1 gndump both nlegb nlegb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGND2 gndump both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPO1 gpout any vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPO2 gpout any plegb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPD1 gpdump bothb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPD2 gpdump bothb plegb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tilref_branch
