Core layout
===========

The core is drawn by layout/tilref_core.tcl, which places the device generators of
Magic's sky130A technology and wires them by hand. ``make layout`` runs it in build/layout
and writes tilref_core.mag, its device cells and tilref_core.gds. Every direction has one
layer: m1 stays inside the devices, m2 carries short vertical stubs from the device
terminals, m3 the horizontal tracks of each net, and m4 the few vertical links between the
track channels.

Floorplan
---------

Two PMOS rows sit on top, with the resistor array, the M1/M2 row and the M5 pocket side by
side below them. Each group has a guard ring from its generator, and the ports (vdd, vss,
vgn, vgp, itot) are labelled on the m3 tracks of the top cell.

.. list-table:: Arrangement of the device groups
   :header-rows: 1

   * - Group
     - Arrangement
   * - M4, M4r
     - Fingers of 25/10 in one vdd n-well per row, two fingers sharing a drain to a
       unit, units A B B A in each row (A is M4), a dummy finger at each end
   * - M3, M3r
     - Four fingers of 25/10 in each n-well island, the island tied to its own source,
       placed M3, M3r, (M4 group), M3r, M3 in both rows, so each device has four islands
       arranged symmetrically about the M4 group
   * - M1, M2
     - One row of 4/8 units, each with its own diffusion: dummy, four M2 units, M1, four
       M2 units, dummy
   * - M5
     - Dummy, M5, dummy in a p-well inside a deep n-well, the p-well tied to n1 and the
       n-well ring to vdd
   * - R1, R3, R3r
     - One row of 52 res_high_po_1p41 segments of l = 25, a dummy at each end, then R1 1-10,
       R3 11-12, R3r 13-14, R1 15-36, R3r 37-38, R3 39-40, R1 41-50

The PMOS fingers are 25 um wide because the latch-up rule LU.3 keeps every p-diffusion
within 15 um of a well tap, and the generator's taps are in the ring only. A single row of
25 um fingers would be about 620 um long, so the PMOS are folded into two identical rows.

Dummy transistors have gate, source and drain on one net (vdd, the island's source, vss or
n1) and dummy resistors have both ends on vss, so LVS drops them.

Checks
------

``signoff run signoff/tilref_core.toml -j 2`` passes: DRC is clean in KLayout's deck and in
Magic's full rules, LVS matches, the extraction is capacitance only, and the planted fault
(tests/faults/fault_layout.patch) is caught by LVS. The layout covers 43,433 um².

The largest extracted capacitances (``signoff extract signoff/tilref_core.toml`` before the merge, sum over
all coupling capacitors of a net) are listed below. They replace the estimated wire loads
of the schematic, and the well islands dominate ns3 and ns3r.

.. list-table:: Extracted capacitance
   :header-rows: 1

   * - Net
     - fF
   * - ns3, ns3r
     - 1070, 1040
   * - vdd
     - 998
   * - vgp
     - 606
   * - vgn
     - 231
   * - itot
     - 204
   * - nr1, n1
     - 54, 52

The row of the core's own configuration holds It' at 27 C and 1.8 V, read by a 0 V meter
between the core and the real mirror, with the start-up, mirror and trim attached
(``signoff sim signoff/tilref_core.toml core --corner tt,ss_cold,ff_hot -j 2``, extracted
core, schematic start-up, mirror and trim).

.. list-table:: Core's own row, extracted
   :header-rows: 1

   * - Corner
     - It' (uA)
     - VDS2 (V)
   * - tt
     - 4.70
     - 0.655
   * - ss_cold
     - 5.86
     - 0.515
   * - ff_hot
     - 3.90
     - 0.784

Schematic and extracted figures
-------------------------------

The extracted core runs about 0.6% lower in It than the schematic and its slope about
6 ppm/C lower at every corner. The core deck of the design code (design/sweeps/core.sp, the
core alone from -40 to 125 C) was run once with the schematic and once with the extracted
core that signoff builds from build/layout/tilref_core.gds. At tt it gives 4.771 against
4.802 uA, and slopes at the low and high resistor corners of +71 and -113 against +77 and
-106 ppm/C. This comes from the fingers, which fall into other model
bins than the schematic's single wide devices, not from the layout's capacitance: a copy of
the schematic with M2, M3 and M4 split into the drawn fingers gave the same figures as the
extracted netlist to within 1 ppm/C in that deck (checked with R1 at 40 segments).

The whole circuit was run with the extracted core and start-up and the mirror and trim as
schematics (``signoff sim signoff/tilref.toml function drift line startup_ramp1us --corner
tt,ss_cold,ff_hot,ff_lowv,ff_hot_lowr --samples 0 -j 2``).

.. list-table:: Whole circuit with the extracted core and start-up
   :header-rows: 1

   * - Corner
     - Drift, sink (ppm/C)
     - Function sink (uA)
     - Line, sink (%/V)
     - Start-up, 1 us ramp (us)
   * - tt
     - 137
     - 9.41
     - 1.60
     - 26.7
   * - ss_cold
     - 188
     - 11.36
     - 1.70
     - 25.3
   * - ff_hot
     - 173
     - 7.63
     - 1.65
     - 25.9
   * - ff_lowv
     - 172
     - 7.59
     - 1.65
     - 28.1
   * - ff_hot_lowr
     - 168
     - 11.04
     - 1.52
     - 20.9

On the schematic (no wire loads, ``signoff sim signoff/tilref.toml drift --corner
tt,ss_cold,ff_hot,ff_lowv,ff_hot_lowr --samples 0 --schematic -j 2``) the drift reads 132,
189, 167, 166 and 170 ppm/C at the same corners. The function bench of the run above gives
VDS2 at ss_cold (1.62 V, -40 C) as 0.231 V on the extracted core.

Shared helpers and the merged extraction
----------------------------------------

Every layout script now sources layout/helpers.tcl for its rectangles, contacts, vias,
channel stubs, tracks and links, device cells, placement, probes and pins. The contact and
via pads became square, so a via may land on a wire of either direction. The core and the
start-up still pass DRC, LVS and extraction in their own configurations
(``signoff run signoff/tilref_core.toml --only drc,lvs,pex`` and the same for
tilref_startup), and their areas are unchanged at 43,433 and 2,846.5 um².

``make layout`` then hands signoff's extraction of each drawn leaf to tilref/merge.py,
which joins the parallel fingers into one device each (build/layout/CELL.merged.spice),
and every configuration simulates that file. The core goes from 82 MOS fingers, 24 of them
dummies, to 7 devices beside its 50 live resistor segments. Its function bench at tt reads a
sink of 9.406828 uA on the merged netlist against 9.406634 uA finger by finger, and
startup_ramp1us at tt takes 13.3 s against 15.4 s (``signoff sim signoff/tilref.toml
function startup_ramp1us --corner tt``, once with and once without the ``extracted``
keys).

The own rows of the core and the start-up, before the change (Magic scripts with their
own helpers, extraction finger by finger) and after it (shared helpers, merged
extraction), both from ``signoff sim signoff/CELL.toml BENCH --corner tt,ss_cold,ff_hot
--samples 0``:

.. list-table:: Own rows before and after the shared helpers
   :header-rows: 1

   * - Corner
     - It' before (uA)
     - It' after (uA)
     - Collapse before (us)
     - Collapse after (us)
   * - tt
     - 4.696722
     - 4.696694
     - 23.1133
     - 23.1154
   * - ss_cold
     - 5.862697
     - 5.866635
     - 19.2494
     - 19.2490
   * - ff_hot
     - 3.904764
     - 3.901829
     - 11.6328
     - 11.6213

The 0.07% at ss_cold and ff_hot comes from the merge, not from the drawing: the
finger-by-finger extraction of the new layout reads exactly the old figures. The kit
shifts a device's threshold at the process corners by a term in 1/w, and a merged device
carries the total width, as the schematic's multi-finger devices do.
