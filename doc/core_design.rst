Core design
===========

The core is a cross-coupled Widlar-Widlar pair whose total current It = I1 + I2 is
compensated to second order, after Chapter 4 of "The design of reference current sources
for CMOS integrated circuits" (Mihaescu, Politehnica University of Timisoara). Branch 1 runs
from vdd through R3 and M3 into the diode stack M5 over M1 and carries I1. Branch 2 runs
through the wide diode M4 into M2, whose source sits on R1, and carries I2 = m I1. A replica
of the upper mirror (M3r with R3r, M4r) sums It at itot for the output mirrors.

The design code in design/ seeds the sizes and checks them. ``make design`` runs it.

1. It simulates the committed sweep deck (design/sweeps/devices.sp) at tt with nominal,
   low and high resistors and at ss with low resistors, from -40 to 125 C. Each core device
   sits at its design size, branch current and body bias, M2 included, with its body
   0.636 V below its source. A resistor may be one device or a series chain of equal
   segments (XR1_1 to XR1_N, for example of res_high_po_1p41). The deck simulates one
   segment at its width and branch current, and the code multiplies its drop by the
   segment count. Each segment keeps the zero-TC head that the PDK's model gives it, so a
   chain has a lower TC than one long device of the same length.
2. It fits the threshold and the gain factor of each device from readings at half and
   twice its branch current, and the first and second-order coefficients
   k_v = dv/(v dT) and k_vv = dk_v/dT at 27 C. VTn = VT1 + VT5 - VT2 is fitted as one
   curve for its own kk_VTn.
3. It solves the lower-loop relation (4.4) together with the first-order condition (4.13)
   for a2 and R1 at each m, with k_m and k_mm from (4.35) and (4.36), and evaluates the
   second-order condition (4.22) there. The thesis takes VTn and R1 without second-order
   coefficients. We put them back, which adds +2 kk_VTn and -(A/B) 2 kk_R1 to the
   condition, A and B being the upper and lower factors of (4.13). The code takes m at the
   least residual over the search, reports the curvature that this leaves, and takes R3
   from (4.26). A design with sigma m at or below 1 is refused (4.27).
4. It solves the square-law core with the fitted devices over temperature, and reports
   the It slope and curvature at the nominal, low and high resistor corners.
5. It sums both branches at ss_cold (ss, 1.62 V, -40 C, low resistors) and refuses a
   design over 1.50 V. The saturation voltages of M2 and M3 in these sums come from the
   model's vdsat at the branch current, since the square-law overdrive overstates them in
   moderate inversion.
6. It simulates the core netlist alone at five corners and prints It, its box drift,
   slope and curvature, and VSG4, VDS2 and VSD3 at -40 C.

Results
-------

All figures below come from one run of ``make design`` (tt, ss and ff as listed in each
table) on the committed core netlist, whose R1 and R3 are single res_high_po devices of
w = 1. The fits, the seed, the curvature and the headroom sums are from the square-law
model with fitted devices, and the last table is from the schematic core alone.

.. list-table:: Fits at tt, nominal resistors
   :header-rows: 1

   * - Quantity
     - Value at 27 C
     - k (ppm/C)
     - kk (ppm/C^2)
   * - VT of M1 and M5 (body on source)
     - 0.413 V
     - -1927
     - -0.75
   * - VT of M2 (VSB 0.636 V)
     - 0.478 V
     - -1607
     - -0.08
   * - VT of M4
     - 0.372 V
     - -5659
     - -25.8
   * - VT of M3 (body on source)
     - 0.333 V
     - -6469
     - -34.7
   * - beta of M1 (mobility, n)
     - 108 uA/V^2 x W/L
     - -5395
     - 13.7
   * - beta of M3 (mobility, p)
     - 340 uA/V^2 x W/L
     - -3985
     - 16.7
   * - VTn = VT1 + VT5 - VT2
     - 0.347 V
     - -2368
     - -2.00
   * - R1 (750 squares)
     - 244 kOhm
     - +507
     - 2.18
   * - R3 (70 squares)
     - 23.1 kOhm
     - +501
     - 2.16

Curvature floor
---------------

Where k_It = 0, the lower loop gives k_It (D + VTn) = VTn A - D B, and the residual of
(4.22) is the temperature derivative of the right-hand side over VTn. The curvature left is
therefore k_ItIt = residual B/(A + B), with k_ItIt = dk_It/dT. The two added terms are
large on this kit. At the least residual 2 kk_VTn is -4.00 ppm/C^2 and -(A/B) 2 kk_R1 is
-9.63 ppm/C^2, against +7.90 ppm/C^2 for the thesis's terms together, so the completed
condition keeps one sign over the whole search (sigma = 2, m = 0.55 to 2.78, where a2 stays
below 200). We read the result as a floor of the technique rather than a tuning error.

.. list-table:: Completed second-order condition, sigma = 2 (square-law model)
   :header-rows: 1

   * - Search
     - m
     - D = VTn A/B at 27 C
     - Least residual (ppm/C^2)
     - k_ItIt (ppm/C^2)
     - Box drift, k_It = 0 at 27 C
     - Box drift, peak centred
   * - every m
     - 0.55
     - 0.766 V
     - -5.73
     - -1.79
     - 52 ppm/C
     - 37 ppm/C
   * - D at most that of the final sizes (0.656 V)
     - 2.78
     - 0.645 V
     - -9.28
     - -3.25
     - 95 ppm/C
     - 67 ppm/C

Both least values sit at an end of the search. The first is the lower end, where sigma m
nears 1 and the upper Widlar's k_m vanishes. There D rises to 0.766 V, about 0.11 V above
the final sizes, which branch 2 cannot carry at ss_cold. With D held to the final sizes'
value, the floor is k_ItIt = -3.25 ppm/C^2, a box drift of about 95 ppm/C with the peak at
27 C and 67 ppm/C at best. With the peak at 27 C this is above the 80 ppm/C that the drift
budget gives the core residue, and it leaves almost nothing of the stretch goal's
100 ppm/C for mismatch and the resistor corners.

.. list-table:: Design code against the final sizes
   :header-rows: 1

   * - Element
     - Design code
     - Final
     - Why it differs
   * - m
     - 0.55
     - 1.21 (simulated at tt, 27 C)
     - The seed's m is the least residual at the lower end of the search, where D is too
       large for branch 2. The final m follows from the final M2, R1 and R3.
   * - M1, M5
     - a1 = a5 = 0.5 (input)
     - 4/8
     - 2/8 failed branch-1 headroom at ss_cold
   * - M2
     - a2 = 3.34 (26.7/8)
     - 32/8
     - In moderate inversion the square law misjudges M2's overdrive. A wider M2 moved the
       simulated slope up so that the low and high resistor corners sit either side of
       zero (+108 and -122 ppm/C at ss_cold and ff_hot).
   * - R1
     - 432 kOhm
     - 244 kOhm (750 squares of 1 um res_high_po)
     - the seed's m needs a large D. The final R1 was tuned in simulation with the final
       M2 to hold It near 5 uA.
   * - M4, M4r
     - sigma = 2 (input)
     - 200/10
     - VSG4 near threshold for branch-2 headroom, and about 2000 um^2 for replica matching
   * - M3, M3r
     - a3 = 40 (input)
     - 400/10
     - sigma = 2 with the final M4
   * - R3, R3r
     - 2.1 kOhm
     - 23.1 kOhm (70 squares)
     - The seed's sigma m is near 1, so its R3 is small. The final R3 was tuned in
       simulation for the least box drift across the three corners.

.. list-table:: It slope and curvature of the final sizes (square-law model)
   :header-rows: 1

   * - Resistor corner (tt devices)
     - It at 27 C
     - Slope (ppm/C)
     - k_ItIt (ppm/C^2)
   * - nominal
     - 4.98 uA
     - -29
     - -6.20
   * - low
     - 6.10 uA
     - +83
     - -6.57
   * - high
     - 4.24 uA
     - -113
     - -5.93

.. list-table:: Headroom at ss_cold (square-law model, vdsat from the sweep)
   :header-rows: 1

   * - Branch
     - Sum
     - Limit
   * - 1: I1 R3 + VSD3,sat + VGS5 + VGS1
     - 1.442 V
     - 1.50 V
   * - 2: VSG4 + VDS2,sat + D (D = 0.692 V)
     - 1.479 V
     - 1.50 V

.. list-table:: Core alone, schematic
   :header-rows: 1

   * - Corner
     - It at 27 C
     - Box drift (ppm/C)
     - Slope (ppm/C)
     - k_ItIt (ppm/C^2)
     - VSG4 at -40 C
     - VDS2 at -40 C
     - VSD3 at -40 C
   * - tt, nominal R
     - 5.04 uA
     - 133
     - -24
     - -6.20
     - 0.633 V
     - 0.526 V
     - 0.485 V
   * - tt, low R
     - 6.13 uA
     - 192
     - +82
     - -6.55
     - 0.644 V
     - 0.495 V
     - 0.452 V
   * - tt, high R
     - 4.31 uA
     - 171
     - -103
     - -5.84
     - 0.625 V
     - 0.549 V
     - 0.510 V
   * - ss_cold
     - 6.27 uA
     - 209
     - +108
     - -6.78
     - 0.725 V
     - 0.216 V
     - 0.230 V
   * - ff_hot
     - 4.20 uA
     - 177
     - -122
     - -5.53
     - 0.543 V
     - 0.828 V
     - 0.732 V

The remaining drift is mostly curvature. Every corner bows down with k_ItIt of -5.5 to
-6.8 ppm/C^2, and the square-law model of the final sizes agrees with the simulated core
at tt within 0.1 ppm/C^2. The final sizes sit about 3 ppm/C^2 below the floor of the
completed condition. Their m, a2 and R3 were tuned in simulation for the slope across the
resistor corners, not for curvature. The core's residue at tt is 133 ppm/C against
the 80 ppm/C that the drift budget allows it.
