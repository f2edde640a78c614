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

All figures below come from one run of ``make design`` at commit c459d1f (tt, ss and ff as
listed in each table) on the committed core netlist, whose R1 is a chain of 42 and R3 a chain of 4
res_high_po_1p41 segments of l = 25. The fits, the seed, the curvature and the headroom
sums are from the square-law model with fitted devices, and the last table is from the
schematic core alone.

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
   * - R1 (42 segments)
     - 254 kOhm
     - +489
     - 2.12
   * - R3 (4 segments)
     - 24.1 kOhm
     - +489
     - 2.12

Curvature floor
---------------

Where k_It = 0, the lower loop gives k_It (D + VTn) = VTn A - D B, and the residual of
(4.22) is the temperature derivative of the right-hand side over VTn. The curvature left is
therefore k_ItIt = residual B/(A + B), with k_ItIt = dk_It/dT. The two added terms are
large on this kit. At the least residual 2 kk_VTn is -4.00 ppm/C^2 and -(A/B) 2 kk_R1 is
-9.25 ppm/C^2, against +7.99 ppm/C^2 for the thesis's terms together, so the completed
condition keeps one sign over the whole search (sigma = 2, m = 0.55 to 2.91, where a2 stays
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
     - 0.759 V
     - -5.26
     - -1.65
     - 48 ppm/C
     - 34 ppm/C
   * - D at most that of the final sizes (0.649 V)
     - 2.91
     - 0.641 V
     - -8.57
     - -3.01
     - 88 ppm/C
     - 62 ppm/C

Both least values sit at an end of the search. The first is the lower end, where sigma m
nears 1 and the upper Widlar's k_m vanishes. There D rises to 0.759 V, about 0.11 V above
the final sizes, which branch 2 cannot carry at ss_cold. The second is the upper end, where
a2 reaches 200. With D held to the final sizes' value, the floor is k_ItIt = -3.01 ppm/C^2,
a box drift of about 88 ppm/C with the peak at 27 C and 62 ppm/C at best. With the peak
at 27 C this is above the 80 ppm/C that the drift budget gives the core residue, and it
leaves little of the stretch goal's 100 ppm/C for mismatch and the resistor corners.

.. list-table:: Design code against the final sizes
   :header-rows: 1

   * - Element
     - Design code
     - Final
     - Why it differs
   * - m
     - 0.55
     - 1.17 (core alone, simulated at tt, 27 C)
     - The seed's m is the least residual at the lower end of the search, where D is too
       large for branch 2. The final m follows from the final M2, R1 and R3.
   * - M1, M5
     - a1 = a5 = 0.5 (input)
     - 4/8
     - 2/8 failed branch-1 headroom at ss_cold
   * - M2
     - a2 = 2.80 (22.4/8)
     - 32/8
     - In moderate inversion the square law misjudges M2's overdrive. A wider M2 moved the
       simulated slope up so that the low and high resistor corners sit either side of
       zero (+102 and -122 ppm/C at ss_cold and ff_hot).
   * - R1
     - 428 kOhm
     - 254 kOhm (42 segments of res_high_po_1p41, l = 25)
     - The seed's m needs a large D. The final R1 was tuned in simulation with the final
       M2 to hold It near 5 uA, and 42 segments rather than 40 centre the trimmed drift
       between ss_cold and the fast corners.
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
     - 24.1 kOhm (4 segments of res_high_po_1p41, l = 25)
     - The seed's sigma m is near 1, so its R3 is small. The final R3 was tuned in
       simulation for the least box drift across the three corners.

.. list-table:: It slope and curvature of the final sizes (square-law model)
   :header-rows: 1

   * - Resistor corner (tt devices)
     - It at 27 C
     - Slope (ppm/C)
     - k_ItIt (ppm/C^2)
   * - nominal
     - 4.74 uA
     - -34
     - -6.03
   * - low
     - 5.79 uA
     - +76
     - -6.38
   * - high
     - 4.03 uA
     - -117
     - -5.77

.. list-table:: Headroom at ss_cold (square-law model, vdsat from the sweep)
   :header-rows: 1

   * - Branch
     - Sum
     - Limit
   * - 1: I1 R3 + VSD3,sat + VGS5 + VGS1
     - 1.431 V
     - 1.50 V
   * - 2: VSG4 + VDS2,sat + D (D = 0.685 V)
     - 1.469 V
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
     - 4.80 uA
     - 129
     - -28
     - -6.02
     - 0.630 V
     - 0.534 V
     - 0.493 V
   * - tt, low R
     - 5.83 uA
     - 182
     - +77
     - -6.45
     - 0.641 V
     - 0.503 V
     - 0.461 V
   * - tt, high R
     - 4.11 uA
     - 169
     - -106
     - -5.64
     - 0.622 V
     - 0.556 V
     - 0.517 V
   * - ss_cold
     - 5.95 uA
     - 200
     - +102
     - -6.51
     - 0.722 V
     - 0.225 V
     - 0.239 V
   * - ff_hot
     - 4.02 uA
     - 173
     - -122
     - -5.33
     - 0.540 V
     - 0.835 V
     - 0.738 V

The remaining drift is mostly curvature. Every corner bows down with k_ItIt of -5.3 to
-6.5 ppm/C^2, and the square-law model of the final sizes agrees with the simulated core
at tt within 0.1 ppm/C^2. The final sizes sit about 3 ppm/C^2 below the floor of the
completed condition. Their m, a2 and R3 were tuned in simulation for the slope across the
resistor corners, not for curvature. The core's residue at tt is 129 ppm/C against
the 80 ppm/C that the drift budget allows it.
