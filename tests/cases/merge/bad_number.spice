* a size that is no number
.subckt cell a vss
X0 a a vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=4x l=16
.ends cell
