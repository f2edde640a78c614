* tilref_core: Widlar-Widlar core, I1 in branch 1, I2 = m*I1 in branch 2, replica sums It at itot
.subckt tilref_core vdd vss vgn vgp itot

* lower loop
* M1, M5: narrow and long so vgn carries two VGS with a large VT share
XM1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* own p-well in deep n-well, body on its source, so no body effect adds to D
XM5 vgn vgn n1 n1 sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a2/a1 = 8, body on vss so its body effect lowers D at equal vgn
XM2 vgp vgn nr1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 253.9 kOhm, D = I2*R1 from the first-order condition: 42 unit segments of
* res_high_po_1p41 l=25 (6.045 kOhm each, 221 Ohm of it the zero-TC head), as drawn.
* 42 rather than 40 centres the trimmed drift between ss_cold and the fast corners.
XR1_1 nr1 nr1_1 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_2 nr1_1 nr1_2 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_3 nr1_2 nr1_3 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_4 nr1_3 nr1_4 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_5 nr1_4 nr1_5 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_6 nr1_5 nr1_6 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_7 nr1_6 nr1_7 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_8 nr1_7 nr1_8 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_9 nr1_8 nr1_9 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_10 nr1_9 nr1_10 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_11 nr1_10 nr1_11 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_12 nr1_11 nr1_12 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_13 nr1_12 nr1_13 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_14 nr1_13 nr1_14 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_15 nr1_14 nr1_15 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_16 nr1_15 nr1_16 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_17 nr1_16 nr1_17 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_18 nr1_17 nr1_18 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_19 nr1_18 nr1_19 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_20 nr1_19 nr1_20 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_21 nr1_20 nr1_21 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_22 nr1_21 nr1_22 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_23 nr1_22 nr1_23 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_24 nr1_23 nr1_24 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_25 nr1_24 nr1_25 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_26 nr1_25 nr1_26 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_27 nr1_26 nr1_27 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_28 nr1_27 nr1_28 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_29 nr1_28 nr1_29 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_30 nr1_29 nr1_30 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_31 nr1_30 nr1_31 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_32 nr1_31 nr1_32 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_33 nr1_32 nr1_33 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_34 nr1_33 nr1_34 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_35 nr1_34 nr1_35 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_36 nr1_35 nr1_36 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_37 nr1_36 nr1_37 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_38 nr1_37 nr1_38 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_39 nr1_38 nr1_39 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_40 nr1_39 nr1_40 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_41 nr1_40 nr1_41 vss sky130_fd_pr__res_high_po_1p41 l=25
XR1_42 nr1_41 vss vss sky130_fd_pr__res_high_po_1p41 l=25

* upper mirror
* 2000 um2 lvt diode: VSG4 near threshold for branch-2 headroom, and 0.5% replica matching
XM4 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58
* sigma = a3/a4 = 2, own n-well tied to its source
XM3 vgn vgp ns3 ns3 sky130_fd_pr__pfet_01v8_lvt w=400 l=10 ad=116 as=116 pd=800.58 ps=800.58
* 24.2 kOhm (4 unit segments, as R1's) sets k_m < 0 through sqrt(sigma*m) - 1
XR3_1 vdd nr3_1 vss sky130_fd_pr__res_high_po_1p41 l=25
XR3_2 nr3_1 nr3_2 vss sky130_fd_pr__res_high_po_1p41 l=25
XR3_3 nr3_2 nr3_3 vss sky130_fd_pr__res_high_po_1p41 l=25
XR3_4 nr3_3 ns3 vss sky130_fd_pr__res_high_po_1p41 l=25

* replica of the upper mirror, drains summed at itot
XM4r itot vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58
XM3r itot vgp ns3r ns3r sky130_fd_pr__pfet_01v8_lvt w=400 l=10 ad=116 as=116 pd=800.58 ps=800.58
* 24.2 kOhm, 4 unit segments matched with R3's
XR3r_1 vdd nr3r_1 vss sky130_fd_pr__res_high_po_1p41 l=25
XR3r_2 nr3r_1 nr3r_2 vss sky130_fd_pr__res_high_po_1p41 l=25
XR3r_3 nr3r_2 nr3r_3 vss sky130_fd_pr__res_high_po_1p41 l=25
XR3r_4 nr3r_3 ns3r vss sky130_fd_pr__res_high_po_1p41 l=25

.ends tilref_core
