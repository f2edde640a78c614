Mirror layout
=============

The output mirror is drawn by layout/tilref_mirror.tcl, which places the device generators
of Magic's sky130A technology and wires them by hand, as the core does. ``make
build/layout/tilref_mirror.gds`` runs it in build/layout in under 2 s and writes
tilref_mirror.gds with one device cell for each distinct device shape. MN0 and its cascode
are not here, because they share the trim's array. The layers are those of the core: m1
inside the devices, m2 for the vertical stubs from the strips and gates, m3 for the
horizontal tracks of each net, and m4 for the vertical links between the channels.

Floorplan
---------

The leaf is 321.9 um wide and 251.8 um high. Its rows face each other in pairs across a
channel of m3 tracks, so every stub runs only as far as the channel of its own row. Rows
that sit back to back share a rail, which ties the rings of cells whose outer strips are not
on the body net.

.. list-table:: Rows from the top
   :header-rows: 1

   * - Row
     - Contents
     - Channel
   * - P1
     - PMOS copy group, upper row (316.1 x 30.2 um)
     - G, below
   * - P2
     - PMOS copy group, lower row, shifted by a quarter pitch (3.57 um)
     - G, above
   * - A
     - XMPC0, XMPC1, XMPCO, XMPCN, XMB1, XMB4, XMB7 and the PMOS power-down devices, rings
       on the vdd rail above
     - M, upper half
   * - N
     - XMPC, XMB5 and the small NMOS, rings on the vss rail below
     - M, lower half
   * - B1, B2
     - MN1/MNO banks
     - K1, between them
   * - B3
     - MN1/MNO bank
     - K2, upper half
   * - C
     - XMNC1 and XMNCO, rings on the vss rail below
     - K2, lower half

The two rows about channel G are the same cell, so their strips would fall at the same x.
The lower row is therefore moved by a quarter of the finger pitch, which keeps the stubs of
the two rows apart and moves every PMOS copy by the same amount. Rows A and N, and rows B3
and C, hold different cells, so their channels are split in two halves and a net that both
rows need has a track in each half, joined by an m4 link. Banks B1 and B2 are alike, so
their stubs meet on the same tracks.

The ports (vdd, vss, pd, vgp, itot, ngate, ncasc, tsum, netin, isrc, isnk, numbered in the
.subckt order) are labelled on m3 at the right end of their tracks, isnk in channel K2 and
the others in channel M.

Arrangement of the groups
-------------------------

.. list-table:: Device groups
   :header-rows: 1

   * - Group
     - Arrangement
   * - MP0, MP1, MPN, MPO (a and b halves)
     - Fingers of 28/14 in two rows of 22 fingers, each row one generator cell with its
       own ring on vdd. A unit is four fingers a b b a on the strips vdd m d m vdd, and
       neighbouring units share their vdd strip. MP0, MP1 and MPN have two units and MPO
       four, placed P0 PO PN PO P1 in the upper row and P1 PO PN PO P0 in the lower one,
       so the centroid of every copy is the centre of the group. A dummy finger ends each
       row.
   * - MN1, MNO
     - Three banks of 4/20 fingers, each one generator cell of six rows of 14 fingers with
       the gates joined through shared poly contacts. A row holds strip pairs
       (vss d vss) in the order MNO MN1 MNO MNO MN1 MNO with a dummy finger at each end,
       and every row of every bank is the same. MN1 has 72 fingers and MNO 144.
   * - XMNC1, XMNCO
     - Fingers of 2/2 in cells of three rows of 24, one cell for XMNC1 and two for XMNCO.
       The ring is tied to the bottom vss rail by m1 down its left side.
   * - XMPC0, XMPC1, XMPCN, XMPCO
     - One cell each of 8/4 fingers (8, 8, 8 and 16), sources on the outer strips
   * - XMPC
     - 50 fingers of 8/2 in an n-well of its own, the ring tied to the outer strips (itot)
   * - XMB5
     - One finger of 8/2 in an n-well of its own, the ring tied to its source (itotbias)
   * - XMB1, XMB4
     - Two fingers of 15/10 each, the source on the outer strips
   * - Other bias and power-down devices
     - One cell per device. A single finger takes its strips out sideways on m1 before the
       stub, because at l = 0.5 the strip and gate stubs would be too close.

Every dummy has gate, source and drain on its ring's net (vdd in the PMOS group, vss in the
banks), so LVS drops it. The rings come from the generators, so each group is ringed row by
row (two rings for the PMOS copies, three for the banks). The widest p-diffusion is the
28 um finger of the PMOS group, whose middle lies 14.83 um from the tap contacts of its
ring, inside the 15 um of LU.3. The banks stop at six rows for the same reason on the NMOS
side (LU.2). XMB1 and XMB4 are 30 um wide in the schematic and are drawn as two fingers of
15 um, which LVS merges.

Checks
------

``signoff run signoff/tilref_mirror.toml --only drc,lvs,pex -j 2`` passes in 19 s: DRC is
clean in KLayout's deck (18 s, with Magic's full rules run alongside), LVS matches 35
devices and 11 ports (7 s), and the extraction is capacitance only (7 s). The layout covers
81,063 um² (tilref_mirror.area_um2), against about 35,000 um² of device area.

The largest extracted capacitances (``signoff extract -D merged= signoff/tilref_mirror.toml
tilref_mirror``, Magic's own extraction with 622 devices, sum over all coupling capacitors
of a net) are listed below. ``make layout`` merges its 582 live fingers into 35 devices and
drops its 40 dummies, and every configuration simulates that merged netlist.
The schematic's estimated wire loads are gone from netlist/tilref_mirror.spice, and these
replace them. Note that tsum, n1gate and ncasc carry far more than the old estimates (30, 20
and 30 fF), mostly in tracks that run the full width of several channels.

.. list-table:: Extracted capacitance
   :header-rows: 1

   * - Net
     - fF
   * - vss
     - 4173
   * - vdd
     - 3238
   * - n1gate
     - 1138
   * - tsum
     - 735
   * - ncasc
     - 435
   * - mnod, mn1d
     - 334, 273
   * - pcasc
     - 291
   * - itot
     - 287
   * - itotcasc
     - 209
   * - ngate
     - 136

Own row
-------

The row of the mirror's configuration (benches/mirror_block.sp) runs the drawn mirror in
the whole circuit, with the core, start-up, trim, network and branches as schematics around
it, after a 10 us supply ramp. The figure is the sink output against the source output,
which only the mirror sets, held within ±0.2% (``signoff sim signoff/tilref_mirror.toml
mirror_block --corner tt,ss_cold,ff_hot --samples 0 -j 3``, merged extraction of the
mirror).

.. list-table:: Mirror's own row, extracted
   :header-rows: 1

   * - Corner
     - Source (uA)
     - Sink (uA)
     - Sink against source (%)
   * - tt
     - 9.461
     - 9.467
     - +0.061
   * - ss_cold
     - 11.443
     - 11.445
     - +0.018
   * - ff_hot
     - 7.669
     - 7.676
     - +0.095

A first version of the bench fed the mirror with an ideal itot and vgp source and read
+0.059, +0.016 and +0.093%, and +0.058, +0.013 and +0.094% on the schematic mirror, so the
drawn mirror adds no systematic error of its own. The row has no mismatch samples. The
random spread of the PMOS copies, about 0.2% σ by the sizing of the copy group, is larger
than the systematic figure above.
