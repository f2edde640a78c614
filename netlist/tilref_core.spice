* tilref_core: Widlar-Widlar core with its upper-mirror replica
* first-cut sizes, to be replaced by the design code's seed and the tuning runs
.subckt tilref_core vdd vss vgn vgp itot

* lower loop
XM1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 vgn vgn n1 n1 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 vgp vgn nr1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 nr1 vss vss sky130_fd_pr__res_high_po w=1 l=700

* upper mirror
XM4 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM3 vgn vgp ns3 ns3 sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XR3 vdd ns3 vss sky130_fd_pr__res_high_po w=1 l=80

* replica of the upper mirror
XM4r itot vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM3r itot vgp ns3r ns3r sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XR3r vdd ns3r vss sky130_fd_pr__res_high_po w=1 l=80

* estimated wire loads
Cw1 vgn vss 5f
Cw2 vgp vss 5f
Cw3 n1 vss 2f
Cw4 nr1 vss 5f
.ends tilref_core
