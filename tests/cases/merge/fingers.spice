* alternating fingers, a dummy, a longer finger, a resistor and capacitors
.subckt cell a b g g2 vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=5 w=4 l=16
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=5 as=0.5 ps=1.5 w=4 l=16
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=4 l=16
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=4 l=16
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=4 l=8
X5 vss g2 a vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=2 l=2
X6 a g2 vss vss sky130_fd_pr__nfet_01v8 ad=3k pd=1m as=0 ps=0 w=2 l=2
X7 a b vss sky130_fd_pr__res_high_po_0p69 l=10
X8 vss vss vss sky130_fd_pr__res_high_po_0p69 l=10
C0 a vss 1.5e-15
C1 a
+ b 2.5e-15
.ends cell
