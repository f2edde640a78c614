* tilref core device sweeps over temperature
* corner.spice (kit models and resistor corner) and sizes.spice (.param design sizes,
* currents and body biases) are written into the run folder by the design code
.include corner.spice
.include sizes.spice

* M1 and M5, body on source
Vs1 vdd1 0 0
I1a 0 g1a {i1/2}
I1b 0 g1b {2*i1}
XM1a g1a g1a 0 0 sky130_fd_pr__nfet_01v8_lvt w={w1} l={l1}
XM1b g1b g1b 0 0 sky130_fd_pr__nfet_01v8_lvt w={w1} l={l1}

* M2 with its body vsb2 below its source
Vb2 b2 0 {-vsb2}
I2a 0 g2a {i2/2}
I2b 0 g2b {2*i2}
XM2a g2a g2a 0 b2 sky130_fd_pr__nfet_01v8_lvt w={w2} l={l2}
XM2b g2b g2b 0 b2 sky130_fd_pr__nfet_01v8_lvt w={w2} l={l2}

* M2 and M3 at their own currents, for the saturation voltage
I2c 0 g2c {i2}
XM2c g2c g2c 0 b2 sky130_fd_pr__nfet_01v8_lvt w={w2} l={l2}
I3c g3c 0 {i1}
XM3c g3c g3c vp vp sky130_fd_pr__pfet_01v8_lvt w={w3} l={l3}

* M4 and M3, sources on a common rail
Vp vp 0 1.8
I4a g4a 0 {i2/2}
I4b g4b 0 {2*i2}
XM4a g4a g4a vp vp sky130_fd_pr__pfet_01v8_lvt w={w4} l={l4}
XM4b g4b g4b vp vp sky130_fd_pr__pfet_01v8_lvt w={w4} l={l4}
I3a g3a 0 {i1/2}
I3b g3b 0 {2*i1}
XM3a g3a g3a vp vp sky130_fd_pr__pfet_01v8_lvt w={w3} l={l3}
XM3b g3b g3b vp vp sky130_fd_pr__pfet_01v8_lvt w={w3} l={l3}

* one segment of R1 and of R3 at its branch current
* Every segment of a chain is equal and the model has no voltage coefficient, so the
* design code scales this drop by the segment count. Each segment keeps its own head.
Ir1 0 r1 {i2}
XR1 r1 0 0 sky130_fd_pr__res_high_po w={wr1} l={lr1/nr1}
Ir3 0 r3 {i1}
XR3 r3 0 0 sky130_fd_pr__res_high_po w={wr3} l={lr3/nr3}

.save all @m.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xm3c.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
dc temp -40 125 5
wrdata sweep.txt v(g1a) v(g1b) v(g2a) v(g2b) vp-v(g4a) vp-v(g4b) vp-v(g3a) vp-v(g3b) v(r1) v(r3) @m.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xm3c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.endc
.end
