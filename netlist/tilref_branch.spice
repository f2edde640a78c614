* tilref_branch: steered cascodes of one bias network branch
.subckt tilref_branch vdd vss pd en nleg pleg dn dp isrc isnk act idle conn connb fast fastb

* cascode gates, filtered copies of the shared lines
* Each gate is fed through two long devices into its own capacitor, about 1 us,
* so the gate-drain charge of a switching branch stays on its own gates. The nleg
* pair is lvt, since at ss_cold a regular pair barely conducts from a 1.62 V gate.
XNR1 ncash vdd ncasm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR2 ncasm vdd nleg vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR3 vss ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR1 pcash vdd pcasm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR2 pcasm vdd pleg vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR3 vdd pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode gate holds, open while another branch is active
* The copies sit near the edge of saturation, so a cascode gate that follows a
* kick on nleg or pleg moves the output. At the gate end, so the charge inside the
* filter cannot move on after the hold opens, and a pair, so each conducts at every
* corner.
XNH ncas connb ncash vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH pcas conn pcash vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNJ ncas conn ncash vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPJ pcas connb pcash vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output cascodes, never switched
* weak inversion at 10 uA, so isnk holds down to 0.4 V
XNC nsd ncas ncs vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
* regular VT, as the PMOS master's cascode on the same line
XPC psd pcas pcs vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58

* copy switches, under the cascodes
* Open while the branch is disabled, so its copies carry nothing. Each drops a few
* millivolts at 10 uA, and the cascode above still sets the output. The PMOS one is
* a wide lvt, since a regular 8/0.5 took the source's compliance to 1.04% at
* ff_hot_lowr, where the copies have the least drain voltage to spare.
XNK ncs nrun dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPK pcs prun dp vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
* cascode sources tied to the dump while open, so no node of the stack floats
XNT ncs prun dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT pcs nrun dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* a fraction of a microampere drawn through XCN, so the dump of a disabled branch,
* whose copies carry nothing, sits at a defined level. The gates are on nlegb: on
* ncas, which the holds leave on its own capacitance, a supply ramp took ngspice
* minutes where it takes seconds.
XCD1 cdm nlegb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCD2 dump nlegb cdm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS switch level plegb, a copy of pleg at half its leg current
* The local levels follow ncas rather than nleg, so they keep still while the
* branch holds its cascode gates.
XGP1 ib ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGP2 plegb ncas ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGP3 plegb plegb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP4 vdd plegb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS switch level nlegb, nleg plus about 0.2 V
* A follower takes VGS off nleg at low density and a diode puts one back at high
* density, so the step is n kT/q ln(160), near 0.2 V at every process corner.
* The lvt switches alone would leave XNC in triode at ss_cold.
XGN1 nlegb plegb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN2 nlegb nlegb shift vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGN3 vdd ncas shift vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN4 shift ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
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

* on inverted
XOP onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* on, delayed about 0.4 us, closes the copy switches
* The slow stages run from vdd, since their long edges draw too little to matter
* there and would pull vddl down. In each, a short device switches and long ones
* that never switch set the rate, so the edge moves little channel charge through
* vdd and no node between them floats.
XEPS late1 on ep0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XERP1 ep0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENS late1 on en0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XERN1 en0 vdd en1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XERN2 en1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MIM, since a MOS capacitor here slowed the supply ramp with pd high 20 times
XEC1 late1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XEP2 late late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN2 late late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steer on, about 2.5 us after on, once the copies have settled into the dump
XPPS pre1 on pp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRP1 pp0 vss pp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRP2 pp1 vss pp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRP3 pp2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPNS pre1 on pn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRN1 pn0 vdd pn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRN2 pn1 vdd pn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRN3 pn2 vdd pn3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRN4 pn3 vdd pn4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRN5 pn4 vdd pn5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRN6 pn5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPC1 pre1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* long, so the slow ramp draws little through it
XPI1 pre pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2 pre pre1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* son = on and pre, so the outputs leave as soon as on falls
XSP1 sonb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2 sonb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1 sonb on sonm vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2 sonm pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSI1 son sonb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSI2 son sonb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* son, delayed about 0.4 us
XDPS ond1 son dp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDRP1 dp0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNS ond1 son dn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDRN1 dn0 vdd dn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDRN2 dn1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDC1 ond1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XDP2 ond ond1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2 ond ond1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* make before break: out while son or ond, dump while not both
XAP1 anyb1 son vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP2 anyb ond anyb1 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN1 anyb son vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN2 anyb ond vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAI1 any anyb vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAI2 any anyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP1 bothb son vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP2 bothb ond vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN1 bothb son bothm vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN2 bothm ond vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI1 both bothb vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI2 both bothb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* copy switches closed while late or ond, so they open after the outputs
XRNP1 runm late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNP2 runb ond runm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNN1 runb late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNN2 runb ond vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRI1 run runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRI2 run runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy switch gates ramped over about a microsecond, so the copies' channel charge
* reaches netin and pline slowly and their kick stays small next to the wiring that
* runs beside the main outputs
XUPS nrun runb up0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XURP1 up0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUNS nrun runb un0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XURN1 un0 vdd un1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XURN2 un1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC nrun vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XVPS prun run vp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVRP1 vp0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVNS prun run vn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVRN1 vn0 vdd vn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVRN2 vn1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVC prun vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* edge pulse, about 0.4 us after each edge of on
XLI1 lateb late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLI2 lateb late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* edgeb = not (on and not late, or not on and late)
XXP1 xpm on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXP2 xpm lateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXP3 edgeb onb xpm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXP4 edgeb late xpm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN1 edgeb on xnm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN2 xnm1 lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN3 edgeb onb xnm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN4 xnm2 late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXI1 edge edgeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXI2 edge edgeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* act, high from each edge of on until about 15 us after it
* Each edge fills the timer, and about 10 nA drains it. The lines take that long
* to recover from the charge that a branch's copies and cascodes move. The timer
* rests empty, so an operating point finds act low, and pd empties it.
* The fill is the charge of a capacitor that the edge pulse lifts, never a path
* from vdd, so no step of gmin or source stepping can fill it: with a switch from
* vdd an operating point at ss_cold failed at about one temperature in six. The
* switch is lvt, so its body on vdd costs it little below the lifted level, and the
* capacitor is let go only while the switch is open.
XTK tsrc edge sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XTQ tsrc edgeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTR timer edgeb tsrc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTZ timer pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTC timer vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* drain current from plegb, mirrored by a local diode, so the drain's swing stays
* off the shared lines
XTS1 tsm1 pleg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS2 tsm2 pleg tsm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS3 tsm3 pleg tsm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS4 tsm4 pleg tsm3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS5 tsm5 pleg tsm4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS6 tdn pleg tsm5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTD1 tdn tdn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two in series, half the diode's current, since the lifted level is below vdd
XTD2 timer tdn tdm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTD3 tdm tdn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* long, so the slow ramp draws little through it
XTP1 actb timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN1 actb timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP2 act actb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN2 act actb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* conn, follow the lines while active, while no branch is active, or while off
* The holds open within about 0.1 us and close over a few microseconds, through a
* long device into the switch gates, so each hold switch takes its channel back
* mostly from the line side.
XCP1 cpm1 act vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP2 cpm2 idle cpm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP3 cdb onb cpm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN1 cdb act vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN2 cdb idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN3 cdb onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP4 cd cdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN4 cd cdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF conn cdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCS conn vss cd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC1 conn vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCG connb cd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT connb vdd cdb vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCC2 connb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* fast, the strong half of the copy gate switches, on while this branch is active
XFP1 fastb act vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN1 fastb act vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP2 fast fastb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN2 fast fastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
