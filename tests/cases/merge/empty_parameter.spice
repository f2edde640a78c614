* a parameter without a value
.subckt cell a vss
X0 a a vss vss sky130_fd_pr__nfet_01v8 ad= pd=3 as=1 ps=3 w=4 l=16
.ends cell
