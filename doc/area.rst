Area
====

Each drawn leaf's area is the figure its own configuration prints (CELL.area_um2 of
``signoff run signoff/CELL.toml``, the bounding box of the drawn cell). Its gate area is
the sum of w × l over the leaf's netlist, with the MIM capacitors and the resistor bodies
added, and the density is the ratio of the two.

.. list-table:: Drawn leaves
   :header-rows: 1

   * - Leaf
     - Drawn (um²)
     - Gate, capacitor and resistor area (um²)
     - Drawn over device area
   * - tilref_core
     - 43,433
     - 14,082
     - 3.1
   * - tilref_startup
     - 2,847
     - 301
     - 9.5
   * - tilref_mirror
     - 81,063
     - 36,578
     - 2.2
   * - tilref_trim
     - 35,450
     - 11,929
     - 3.0

The start-up's density is that of small logic-sized devices, each in its own guard ring.
The mirror is the densest, because its copies are wide fingers of long devices in
common-centroid rows. The trim's first layout covered 80,398 um² (6.7 times) before its
cascodes were moved beside their units (doc/failures.rst).

Macro estimate
--------------

The network and the branches are not drawn yet. The network is mostly matched copy arrays
like the mirror's, so it is taken at the mirror's density. Each branch mixes cascodes and
capacitors with small logic, so it is taken between the trim's density and the start-up's.

.. list-table:: Estimate of the macro
   :header-rows: 1

   * - Part
     - Device area (um²)
     - Density
     - Estimate (um²)
   * - Drawn leaves
     -
     -
     - 162,793
   * - tilref_network
     - 5,112
     - 2.2
     - 11,300
   * - tilref_branch, three
     - 3 × 1,178
     - 3.0 to 9.5
     - 10,500 to 33,400
   * - Sum of the leaves
     -
     -
     - 184,600 to 207,500

With 15% added for the macro's rails and the routing between the leaves (an allowance, not a
measured figure), the macro comes to 0.21 to 0.24 mm², inside the plan's budget of
0.25 mm². The margin is thin at the upper end, so the branches should be drawn near the
trim's density rather than the start-up's.
