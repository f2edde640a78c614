* core with each resistor as one w = 1 res_high_po, for the netlist reader
.subckt tilref_core vdd vss vgn vgp itot
XM1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 vgn vgn n1 n1 sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 vgp vgn nr1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XR1 nr1 vss vss sky130_fd_pr__res_high_po w=1 l=750
XM4 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58
XM3 vgn vgp ns3 ns3 sky130_fd_pr__pfet_01v8_lvt w=400 l=10 ad=116 as=116 pd=800.58 ps=800.58
XR3 vdd ns3 vss sky130_fd_pr__res_high_po w=1 l=70
XM4r itot vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58
XM3r itot vgp ns3r ns3r sky130_fd_pr__pfet_01v8_lvt w=400 l=10 ad=116 as=116 pd=800.58 ps=800.58
XR3r vdd ns3r vss sky130_fd_pr__res_high_po w=1 l=70
.ends tilref_core
