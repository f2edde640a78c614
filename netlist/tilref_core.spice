* tilref_core: Widlar-Widlar core, I1 in branch 1, I2 = m*I1 in branch 2, replica sums It at itot
.subckt tilref_core vdd vss vgn vgp itot

* lower loop
* M1, M5: narrow and long so vgn carries two VGS with a large VT share
XM1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* own p-well in deep n-well, body on its source, so no body effect adds to D
XM5 vgn vgn n1 n1 sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a2/a1 = 8, body on vss so its body effect lowers D at equal vgn
XM2 vgp vgn nr1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 244 kOhm, D = I2*R1 from the first-order condition
XR1 nr1 vss vss sky130_fd_pr__res_high_po w=1 l=750

* upper mirror
* 2000 um2 lvt diode: VSG4 near threshold for branch-2 headroom, and 0.5% replica matching
XM4 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58
* sigma = a3/a4 = 2, own n-well tied to its source
XM3 vgn vgp ns3 ns3 sky130_fd_pr__pfet_01v8_lvt w=400 l=10 ad=116 as=116 pd=800.58 ps=800.58
* 22.8 kOhm sets k_m < 0 through sqrt(sigma*m) - 1
XR3 vdd ns3 vss sky130_fd_pr__res_high_po w=1 l=70

* replica of the upper mirror, drains summed at itot
XM4r itot vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58
XM3r itot vgp ns3r ns3r sky130_fd_pr__pfet_01v8_lvt w=400 l=10 ad=116 as=116 pd=800.58 ps=800.58
XR3r vdd ns3r vss sky130_fd_pr__res_high_po w=1 l=70

* estimated wire loads
Cvgn vgn vss 10f
Cvgp vgp vss 40f
Cn1 n1 vss 3f
Cnr1 nr1 vss 8f
Cns3 ns3 vss 5f
Cns3r ns3r vss 5f
.ends tilref_core
