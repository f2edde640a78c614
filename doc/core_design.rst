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
   0.636 V below its source.
2. It fits the threshold and the gain factor of each device from readings at half and
   twice its branch current, and the first and second-order coefficients
   k_v = dv/(v dT) and k_vv = dk_v/dT at 27 C.
3. It solves the lower-loop relation (4.4) together with the first-order condition (4.13)
   for a2 and R1 at each m, picks m from the second-order condition (4.22), with k_m and
   k_mm from (4.35) and (4.36), and takes R3 from (4.26). A design with sigma m at or
   below 1 is refused (4.27).
4. It solves the square-law core with the fitted devices over temperature, and reports
   the It slope at the nominal, low and high resistor corners.
5. It sums both branches at ss_cold (ss, 1.62 V, -40 C, low resistors) and refuses a
   design over 1.50 V. The saturation voltages of M2 and M3 in these sums come from the
   model's vdsat at the branch current, since the square-law overdrive overstates them in
   moderate inversion.
6. It simulates the core netlist alone at five corners and prints It, its box drift and
   slope, and VSG4, VDS2 and VSD3 at -40 C.

Results
-------

All figures below come from one run of ``make design`` on the committed core netlist. The
fits, the seed and the headroom sums are from the square-law model with fitted devices, and
the last table is from the schematic core alone.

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
   * - R1 (750 squares)
     - 244 kOhm
     - +507
     - 2.18
   * - R3 (70 squares)
     - 23.1 kOhm
     - +501
     - 2.16

The combined VTn = VT1 + VT5 - VT2 is 0.347 V with k_VTn = -2368 ppm/C. The second-order
condition has no exact root with these coefficients. Its residual keeps one sign and has a
minimum, so the code takes m at that minimum and says so.

.. list-table:: Design code against the final sizes
   :header-rows: 1

   * - Element
     - Design code
     - Final
     - Why it differs
   * - m
     - 0.96
     - 1.21 (simulated at tt, 27 C)
     - follows from the final M2, R1 and R3
   * - M1, M5
     - a1 = a5 = 0.5 (input)
     - 4/8
     - 2/8 failed branch-1 headroom at ss_cold
   * - M2
     - a2 = 1.23 (9.9/8)
     - 32/8
     - In moderate inversion the square law misjudges M2's overdrive. A wider M2 moved the
       simulated slope up so that the low and high resistor corners sit either side of
       zero (+108 and -122 ppm/C at ss_cold and ff_hot).
   * - R1
     - 264 kOhm
     - 244 kOhm (750 squares of 1 um res_high_po)
     - tuned in simulation with the final M2 to hold It near 5 uA
   * - M4, M4r
     - sigma = 2 (input)
     - 200/10
     - VSG4 near threshold for branch-2 headroom, and about 2000 um^2 for replica matching
   * - M3, M3r
     - a3 = 40 (input)
     - 400/10
     - sigma = 2 with the final M4
   * - R3, R3r
     - 18.4 kOhm
     - 22.8 kOhm (70 squares)
     - tuned in simulation for the least box drift across the three corners

.. list-table:: It slope of the final sizes (square-law model)
   :header-rows: 1

   * - Resistor corner (tt devices)
     - It at 27 C
     - Slope (ppm/C)
   * - nominal
     - 4.98 uA
     - -29
   * - low
     - 6.10 uA
     - +83
   * - high
     - 4.24 uA
     - -113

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
     - VSG4 at -40 C
     - VDS2 at -40 C
     - VSD3 at -40 C
   * - tt, nominal R
     - 5.04 uA
     - 133
     - -24
     - 0.633 V
     - 0.526 V
     - 0.485 V
   * - tt, low R
     - 6.13 uA
     - 192
     - +82
     - 0.644 V
     - 0.495 V
     - 0.452 V
   * - tt, high R
     - 4.31 uA
     - 171
     - -103
     - 0.625 V
     - 0.549 V
     - 0.510 V
   * - ss_cold
     - 6.27 uA
     - 209
     - +108
     - 0.725 V
     - 0.216 V
     - 0.230 V
   * - ff_hot
     - 4.20 uA
     - 177
     - -122
     - 0.543 V
     - 0.828 V
     - 0.732 V

The remaining drift is mostly curvature. Every corner bows down by about 3 ppm/C^2, so the
core's residue at tt is 133 ppm/C against the 80 ppm/C that the drift budget allows it.
