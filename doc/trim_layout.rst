Trim layout
===========

The trim leaf holds the NMOS master MN0 and the copy of it that the trim code scales into
tsum. MN0 (72 units), the fixed segment A (40 units) and the six switched segments (1 to 32
units) are all built from one 4/16 unit, so they are drawn as one array of 175 units. Every
unit has its own 2/2 cascode right beside its drain, and six bit slices of logic under the
array switch the cascode gates. layout/tilref_trim.tcl draws the leaf from Magic's sky130A
device generators, and ``make build/layout/tilref_trim.gds`` runs it in build/layout. As in
the core, m1 stays inside the devices, m2 carries the vertical stubs, m3 the horizontal
tracks and m4 the vertical links.

Floorplan
---------

The leaf is 312 um wide and 114 um high. The 4/16 array takes 11 rows of 18 units over the
full width, and the logic sits under its west part. A column of four m4 links (vss, ngate,
ncasc, tsum) runs along the west edge.

The rows alternate between gates up and gates down, so each channel is shared by the two
rows that face it, and the backs of the next pair touch. The top row has a channel of its
own. Each unit's source is tied on li to the ring behind its row, so vss needs no track in
the channels. The rings reach the vss link through the outer strip of each row's west
dummy. A channel therefore carries only the gate lines and the cascode outputs of its two
rows:

.. list-table:: Channel tracks, counted from the bottom
   :header-rows: 1

   * - Channel
     - Rows
     - Tracks
   * - 1
     - 1 and 2
     - ngate, ncasc, cas4, cas5, tsum
   * - 2
     - 3 and 4
     - as channel 1, and cas3
   * - 3
     - 5 and 6
     - as channel 1, and cas0 to cas3
   * - 4
     - 7 and 8
     - as channel 1, and cas1 to cas3
   * - 5
     - 9 and 10
     - as channel 1
   * - 6
     - 11
     - as channel 1

The cascodes of both rows of a channel sit in one band along its middle, and the tracks
run over them on m3. A channel is as high as its tracks need (0.8 um pitch) but never less
than the band, so the outer channels are 4.0 um high and the centre one 7.2 um.

Each unit's drain meets its cascode's source on a short m2 jumper, so the segment drains
(mn0d, fixd, seg0 to seg5) carry their current no further than the jumper. LVS still needs
every group joined into one net, so each row has one m3 track per group over the row
itself, where m3 is otherwise free, and an m4 link per group joins the rows east of the
logic slices. These tracks carry no current.

.. list-table:: Arrangement of the device groups
   :header-rows: 1

   * - Group
     - Arrangement
   * - MN0, A, XN0 to XN5
     - 11 rows of 18 units of 4/16, each unit on its own diffusion (generator option
       doverlap 0) with the source on the west strip. The 16 inner columns follow the plan
       below, and the two end units of every row are dummies.
   * - XMNC0, XCA, XC0 to XC5
     - One 2/2 cell per unit in the band of the channel its row faces. In a row facing up
       the cascode's west strip lies over its unit's drain strip. In a row facing down the
       cascode sits 0.9 um further west, its east strip reached by an m2 jog, so the two
       cascodes of one column share the band.
   * - Bit slices 0 to 5
     - One slice per bit, west to east, each with an NMOS row (inverter, NOR, driver, pass
       gate and pull-down) and a PMOS row above it. Every MOS has its own guard ring. Bit 5
       has no input inverter.

The cascode cells have no ring of their own. Their body is the substrate, tapped by the
rings of the two rows that face the channel, 1 to 2.6 um from the cascode diffusion. A dummy has its gate
strapped to its west strip and both strips tied to the ring, so LVS drops it. Dummies have
no cascode.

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

No row is shifted, so every group except segment 0 has its centroid on the centre column,
and segment 0 is one column (16.9 um) away from the dummy that is its twin. In y the rows
are not evenly spaced (a channel alternates with touching backs), so the centroids of MN0,
A and segments 2 to 5 lie 1.8 to 2.0 um below the middle row, within 0.17 um of each other.
Segment 1 is 1.8 um below MN0's centroid and segment 0, on the middle row, 1.8 um above it
and 8.4 um west.

The logic slices carry their nets on m2 tracks between the NMOS and PMOS rows. A net of one
slice (barK, norK, onK, offK, casK, trimK) shares its track height with the same net of the
other slices, and pd and ncasc run along all six. The line casK rises on m4 from the slice's
east end through every channel that carries it. The trim and pd ports are labelled on their
m2 tracks, ngate, ncasc and tsum on m3 at the east end of the lowest channel, and vdd and vss
on the m1 rails of the logic.

Checks
------

``make build/layout/tilref_trim.merged.spice`` builds the leaf and its merged extraction,
and ``signoff run signoff/tilref_trim.toml --only drc,lvs,pex -j 1`` then passes: DRC is
clean in KLayout's deck and in Magic's full rules, LVS matches 80 devices and 12 ports, and
the extraction is capacitance only. The leaf covers 35,450 um² (tilref_trim.area_um2),
about 3.0 times its 11,900 um² of gate area. Magic draws it in about 1 s, and the three
checks take 27, 8 and 8 s.

The planted fault (tests/faults/fault_trim_layout.patch) turns the dummy beside segment 0
into a segment 0 unit. ``signoff run signoff/tilref_trim.toml --only lvs,faults -j 1``,
run on a copy of the tree, reports it as a failed LVS: XN0 and XC0 come out at twice their
schematic width.

The largest extracted capacitances (``signoff extract -D merged= signoff/tilref_trim.toml
tilref_trim``, sum over all coupling capacitors of a net) are listed below, 3,958 fF in
all. ngate reaches every unit gate and every channel, and vss includes the rings of all
rows.

.. list-table:: Extracted capacitance
   :header-rows: 1

   * - Net
     - fF
   * - ngate
     - 1828
   * - vss
     - 1772
   * - mn0d
     - 701
   * - ncasc
     - 572
   * - fixd
     - 543
   * - seg5
     - 445
   * - tsum
     - 400
   * - cas5
     - 367
   * - seg4, cas4
     - 307, 253
   * - vdd
     - 163
   * - seg0 to seg3, cas0 to cas3
     - 14 to 72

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

The row's figures come from ``signoff sim signoff/tilref_trim.toml trim_block --corner
tt,ss_cold,ff_hot --samples 0 -j 1``, which simulates the merged extraction. The ideal
mid-scale ratio is 1 and the ideal span ratio 103/40 = 2.575.

.. list-table:: Trim law of the merged extraction (the row)
   :header-rows: 1

   * - Corner
     - Worst bit weight error (%)
     - tsum at e = 32 over itot
     - tsum at e = 63 over e = 0
   * - tt
     - 0.0002
     - 1.0009
     - 2.5750
   * - ss_cold
     - 1.94
     - 1.0004
     - 2.5726
   * - ff_hot
     - 1.32
     - 1.0013
     - 2.5751

The errors at ss_cold and ff_hot do not come from the drawing. The merged netlist describes
each segment as one device of nf fingers, as the schematic does. The kit shifts the
threshold at the process corners by an amount with a narrow-width factor in 1/w, where w is
the device's total width, so a segment of 32 fingers gets a smaller shift than a single
finger, and the small segments come out light (bit 0 by 1.94% at ss_cold). The schematic in the same
testbench at ss_cold gives the same 1.94%. Magic's own extraction, with one device per
finger, shows the drawn leaf itself (``signoff sim -D merged= signoff/tilref_trim.toml
trim_block --corner tt,ss_cold,ff_hot --samples 0 -j 1``):

.. list-table:: Trim law of Magic's extraction, one device per finger
   :header-rows: 1

   * - Corner
     - Worst bit weight error (%)
     - tsum at e = 32 over itot
     - tsum at e = 63 over e = 0
   * - tt
     - 0.000007
     - 1.0009
     - 2.5750
   * - ss_cold
     - 0.000005
     - 1.0007
     - 2.5750
   * - ff_hot
     - 0.00005
     - 1.0011
     - 2.5734

Note that the row's margin at ss_cold is only 0.06%, and it is set by the nf description,
not by the layout. None of these figures contains mismatch (samples 0), so they show only
that each bit line reaches the right segment and that the off segments leak too little to
matter at 125 C.
