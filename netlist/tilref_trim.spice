* tilref_trim: the NMOS master MN0 and its 6-bit binary-weighted copy into tsum
.subckt tilref_trim vdd vss pd ngate ncasc tsum trim0 trim1 trim2 trim3 trim4 trim5

* NMOS master MN0, diode on ngate through its cascode
* It sits here, in the segments' array, because devices in two leaves cannot
* share an array: MN0 and the segments share one 4/16 unit.
* B = 72 units of 4/16, one unit per finger like every trim segment
XMN0 mn0d ngate vss vss sky130_fd_pr__nfet_01v8 w=288 l=16 nf=72 ad=83.52 as=83.52 pd=576.58 ps=576.58
* 72 units of 2/2, same unit as the trim cascodes
XMNC0 ngate ncasc mn0d vss sky130_fd_pr__nfet_01v8 w=144 l=2 nf=72 ad=41.76 as=41.76 pd=288.58 ps=288.58

* fixed segment, A = 40 units
* Every segment is one device with one 4/16 unit per finger, as MN0 is. Plain
* widths of 4 to 160 um would differ by up to 12% through the narrow-width effect.
XNA fixd ngate vss vss sky130_fd_pr__nfet_01v8 w=160 l=16 nf=40 ad=46.4 as=46.4 pd=320.58 ps=320.58
XCA tsum ncasc fixd vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=40 ad=23.2 as=23.2 pd=160.58 ps=160.58

* switched segments, 1 to 32 units
* cascodes of 2/2 per unit, switched at the gate so no switch carries segment current
XN0 seg0 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC0 tsum cas0 seg0 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 seg1 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC1 tsum cas1 seg1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 seg2 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC2 tsum cas2 seg2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN3 seg3 ngate vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XC3 tsum cas3 seg3 vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN4 seg4 ngate vss vss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XC4 tsum cas4 seg4 vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN5 seg5 ngate vss vss sky130_fd_pr__nfet_01v8 w=128 l=16 nf=32 ad=37.12 as=37.12 pd=256.58 ps=256.58
XC5 tsum cas5 seg5 vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58

* bit decode, on = e(k) and not pd
* l=0.5 in all logic to cut leakage at 125 C, PMOS twice the NMOS width
XIP0 bar0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 bar0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1 bar1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 bar1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 bar2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 bar2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP3 bar3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 bar3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP4 bar4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4 bar4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR of the inverted bit and pd, series PMOS at double width
* trim5 enters the NOR uninverted, so e = trim xor 100000 and 000000 is mid-scale
XRP0 nor0 bar0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRQ0 on0 pd nor0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN0 on0 bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM0 on0 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP1 nor1 bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRQ1 on1 pd nor1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN1 on1 bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM1 on1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP2 nor2 bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRQ2 on2 pd nor2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2 on2 bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM2 on2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP3 nor3 bar3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRQ3 on3 pd nor3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN3 on3 bar3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM3 on3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP4 nor4 bar4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRQ4 on4 pd nor4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN4 on4 bar4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM4 on4 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP5 nor5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRQ5 on5 pd nor5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN5 on5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM5 on5 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch drivers, off = not on
XFP0 off0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN0 off0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP1 off1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN1 off1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP2 off2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN2 off2 on2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP3 off3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN3 off3 on3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP4 off4 on4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN4 off4 on4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP5 off5 on5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN5 off5 on5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode gate switches
* pass gate so ncasc passes at ss_cold, 1.62 V, pull-down to vss
XSN0 cas0 on0 ncasc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP0 cas0 off0 ncasc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD0 cas0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN1 cas1 on1 ncasc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP1 cas1 off1 ncasc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD1 cas1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN2 cas2 on2 ncasc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP2 cas2 off2 ncasc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD2 cas2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN3 cas3 on3 ncasc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP3 cas3 off3 ncasc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD3 cas3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN4 cas4 on4 ncasc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP4 cas4 off4 ncasc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD4 cas4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN5 cas5 on5 ncasc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP5 cas5 off5 ncasc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD5 cas5 off5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends tilref_trim
