* stand-in header: two-terminal loads in place of the kit's devices
.temp -40
.param vdd=1.62
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 d s 20k
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 s d 10k
.ends
