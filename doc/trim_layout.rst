Trim layout
===========

The trim leaf holds the NMOS master MN0 and the copy of it that the trim code scales into
tsum. MN0 (72 units), the fixed segment A (40 units) and the six switched segments (1 to 32
units) are all built from one 4/16 unit, so they are drawn as one array of 175 units, and
their 2/2 cascodes as a second array beside it. Six bit slices of logic below the arrays
switch the cascode gates. layout/tilref_trim.tcl draws the leaf from Magic's sky130A device
generators, and ``make build/layout/tilref_trim.gds`` runs it in build/layout. As in the
core, m1 stays inside the devices, m2 carries the vertical stubs, m3 the horizontal tracks
and m4 the vertical links.

Floorplan
---------

The 4/16 array is on the west, the 2/2 array on the east, both in 11 rows, and the logic
sits under the west part of the 4/16 array. A column of m4 links runs along the west edge,
one for every net that the arrays share (ngate, ncasc, cas0 to cas5, vss, mn0d, fixd, seg0
to seg5, tsum). The leaf is 387 um wide and 208 um high.

Even rows have their source and drain strips on the channel below them and their gates on
the channel above, and odd rows the reverse. Each channel therefore serves two rows, and
there are two kinds of channel:

.. list-table:: Channel tracks
   :header-rows: 1

   * - Channel
     - Tracks
   * - Strips
     - vss, mn0d, fixd, seg0 to seg5, ngate, tsum
   * - Gates
     - ngate, ncasc, cas0 to cas5

The odd rows sit 1.43 um east of the even ones (half a cascode pitch). Without this shift the
stubs that come into one channel from its two rows would meet at the same x. Every track
runs the full width of the leaf, from its link to the east edge.

.. list-table:: Arrangement of the device groups
   :header-rows: 1

   * - Group
     - Arrangement
   * - MN0, A, XN0 to XN5
     - 11 rows of 18 units of 4/16, each unit on its own diffusion (generator option
       doverlap 0) with the source on the west strip. The 16 inner columns follow the plan
       below, and the two end units of every row are dummies.
   * - XMNC0, XCA, XC0 to XC5
     - 11 rows of 18 units of 2/2 in the same plan, each cascode in the place of its 4/16
       unit, the end units dummies
   * - Bit slices 0 to 5
     - One slice per bit, west to east, each with an NMOS row (inverter, NOR, driver, pass
       gate and pull-down) and a PMOS row above it. Every MOS has its own guard ring. Bit 5
       has no input inverter.

Each row of either array is one generator cell with its own guard ring, tied to vss through
the outer strips of its end dummies. A dummy has its gate strapped to its west strip and
both strips on vss, so LVS drops it.

The plan below is written top row first (M is MN0, A the fixed segment, 0 to 5 the switched
segments and x a dummy). Every unit has a twin of the same group at the point mirror through
the centre of the array, except segment 0, whose single unit sits next to the centre with a
dummy as its twin. The small segments are placed nearest the centre, and MN0, A, 5 and 4 are
interleaved over the rest.

.. code-block:: text

   MA5M4MAM5MAM5AM4
   MAM5MAM4M5AMMA5M
   5AM4M5AMMA5M4MAM
   AMMA5M433MAM5AM5
   5M4MAM31235MA5MA
   MA5M4M20x2M4M5AM
   AM5AM53213MAM4M5
   5MA5MAM334M5AMMA
   MAM4M5AMMA5M4MA5
   M5AMMA5M4MAM5MAM
   4MA5MAM5MAM4M5AM

Every group has its centroid on the middle row. In x, MN0, A and segments 2 to 5 lie within
0.2 um of each other (about 0.65 um east of the centre because of the odd-row shift),
segment 1 is on the centre and segment 0 is 7.7 um west of MN0's centroid.

The logic slices carry their nets on m2 tracks between the NMOS and PMOS rows. A net of one
slice (barK, norK, onK, offK, casK, trimK) shares its track height with the same net of the
other slices, and pd and ncasc run along all six. The line casK leaves its slice on an m4
riser at the slice's east end and joins the lowest gate channel, where the casK track meets
the west link. The trim and pd ports are labelled on their m2 tracks, ngate, ncasc and tsum
on m3 at the east edge, and vdd and vss on the m1 rails of the logic.

Checks
------

``signoff run signoff/tilref_trim.toml --only drc,lvs,pex -j 1`` passes: DRC is clean in
KLayout's deck and in Magic's full rules, LVS matches and the extraction is capacitance
only. The leaf covers 80,398 um² (tilref_trim.area_um2). Magic draws it in about 1 s, and the
three checks take 37, 9 and 9 s.

The planted fault (tests/faults/fault_trim_layout.patch) turns the dummy beside segment 0
into a segment 0 unit. ``signoff run signoff/tilref_trim.toml --only lvs,faults -j 1``,
run on a copy of the tree, reports it as a failed LVS: XN0 and XC0 come out at twice their
schematic width.

The largest extracted capacitances (``signoff extract signoff/tilref_trim.toml
tilref_trim``, sum over all coupling capacitors of a net) are listed below. The full-width
tracks set most of them, because every array net has one track in each of the six channels
of its kind, and ngate has twelve.

.. list-table:: Extracted capacitance
   :header-rows: 1

   * - Net
     - fF
   * - vss
     - 3274
   * - ngate
     - 2546
   * - mn0d
     - 776
   * - ncasc
     - 736
   * - fixd
     - 636
   * - seg0 to seg5
     - 462 to 587
   * - tsum
     - 568
   * - cas0 to cas5
     - 462 to 503
   * - vdd
     - 162

Trim law
--------

The row of the leaf's own configuration checks the weight of every trim bit on the
extracted leaf alone. The testbench (benches/trim_block.sp) feeds an ideal 10 uA into
the MN0 diode on ngate, biases ncasc from a copy of the mirror's bias diode XMB2 (1/10) at
0.4 uA, and holds tsum 0.6 V below vdd. The current into tsum is read at e = 0, each single bit,
32 and 63 (e is the code with trim5 inverted, so code 000000 is e = 32). The unit current is
the full span over 63, and each bit's weight is compared with its number of units. A pair of
crossed bit lines puts two bits at twice and half their weight, so the limit of 2% catches
it with a wide margin.

The figures come from ``signoff sim signoff/tilref_trim.toml trim_block --corner
tt,ss_cold,ff_hot --samples 0 -j 1`` on the extracted leaf. The ideal mid-scale ratio is 1
and the ideal span ratio 103/40 = 2.575.

.. list-table:: Trim law of the extracted leaf
   :header-rows: 1

   * - Corner
     - Worst bit weight error (%)
     - tsum at e = 32 over itot
     - tsum at e = 63 over e = 0
   * - tt
     - 0.000006
     - 1.0009
     - 2.5750
   * - ss_cold
     - 0.000004
     - 1.0007
     - 2.5750
   * - ff_hot
     - 0.00005
     - 1.0011
     - 2.5734

These figures contain no mismatch (samples 0), so they show only that each bit line reaches
the right segment and that the off segments leak too little to matter at 125 C.
