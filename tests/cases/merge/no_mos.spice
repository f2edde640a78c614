* resistors only
.subckt cell a vss
X0 a vss vss sky130_fd_pr__res_high_po_0p69 l=10
.ends cell
