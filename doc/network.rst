Bias network
============

Besides the always-on isrc and isnk, tilref has three switched branches, each with one
sourced and one sunk 10 uA output and one enable pin. A branch serves one consumer (an
oscillator, an ADC, a comparator bank), which the host turns on and off while the others
run. pd turns every branch off together with the main outputs.

The branches copy tsum, so the main trim sets them too. The mirror carries one more copy of
MP1 (XMPNa and XMPNb with the cascode XMPCN), which feeds 5 uA into the network's NMOS master
at netin. tilref_network holds that master, an NMOS copy that feeds the PMOS master at pline,
and every branch's NMOS and PMOS mirror device. tilref_branch holds only a branch's two
output cascodes, its own cascode bias and its enable logic. Keeping the mirror devices of all
branches in one leaf lets the next layout place each polarity in one common-centroid array
with its master.

.. list-table:: Network devices
   :header-rows: 1

   * - Device
     - Size
     - Current
     - Note
   * - NMOS unit
     - nfet_01v8 10/16
     - 2.5 uA
     - about 0.2 V overdrive; master 2 units, PMOS-master feed 1 unit, each branch sink 4
   * - PMOS unit
     - pfet_01v8_lvt 17/8.5
     - 2.5 uA
     - W/L of 2 keeps the overdrive near 0.25 V; master 1 unit, each branch source 4
   * - NMOS cascodes
     - nfet_01v8 80/1 (branch), 40/1 (master)
     - 10 uA, 5 uA
     - weak inversion, so isnk holds down to 0.4 V
   * - PMOS cascodes
     - pfet_01v8 160/1 (branch), 40/1 (master)
     - 10 uA, 2.5 uA
     - regular VT, because an lvt cascode at VSG = 0 leaks 64 to 390 nA at ff_hot
   * - leg lines nleg, pleg
     - from a 15/10 lvt copy on vgp
     - about 0.2 uA each
     - decoupled by 3.4 pF each; they bias the master cascodes and every branch leg

The leg lines come from a copy on vgp and never from the network's masters. A bias fed from
the masters would have a zero-current state of its own, which the start-up cannot see.

Switching a branch
------------------

A branch is switched at its cascode gates, so no switch sits in an output's current path,
and no branch switches a line that another output uses. Enabling branch k starts its own
leg: a copy of pleg charges the NMOS cascode gate ncas, and a copy of nleg pulls the PMOS
cascode gate pcas down. Each gate carries a 5 pF MOS capacitor, so it ramps over several
microseconds. A small dead-zone kick carries each gate quickly up to its cascode's
threshold, so the slow part of the ramp is spent where the mirror copy leaves triode.
Disabled, the cascode gates are pulled to vss and vdd, the legs draw nothing, and the
branch's mirror devices sit at VDS = 0.

That last point sets the hard part of the design. A copy at VDS = 0 is fully inverted, and
on enable it returns about a third of its channel charge to its gate line, which every other
branch shares. The other branches then move by roughly dQ/(I_master T), where T is the time
over which the copy's drain rises. Matching asks for gate area and the switching step asks
for little. The network therefore runs at about 0.2 V overdrive rather than in weak
inversion (the charge for a given matching falls with the overdrive), ramps the cascode
gates, and adds a small cancelling capacitor from each branch's dp to netin and from each dn
to pline. As a branch turns on, its dn rises while its dp falls, so each capacitor returns
charge of the opposite sign to the other polarity's line.

Power-down follows the same rule as the main mirror: the cascodes turn off first and the
mirror lines are released after. In each branch, pd pulls the cascode gates through long
devices over about 1.5 us. In the network, the line clamps wait about 2 us (pdslow and
pdlate), so no mirror gate moves under a running cascode.

Figures
-------

The figures of every branch row at each corner are in the datasheet and the README, from the
CI run named there. The rows that the network misses are in signoff/pending with their best
figures. They are the matching of the branches against the main sink, the trimmed accuracy of
the branches at a few mismatch samples, the settling of a switched branch, and the
disturbance of the other outputs while a branch switches.

Matching was measured rather than assumed. Over 40 devices of 4/8 at tt the kit's mismatch
reads an AVT of about 3.7 mV um for nfet_01v8 and 8 to 10 mV um for pfet_01v8_lvt (a deck of
our own, 40 mismatch samples, schematic). The source branches pass through three PMOS pairs
(the feed against MP1, the PMOS master against its copy, and MP0 and MP1 themselves), and the
split of the 30-sample spread at tt gives 0.23% for the feed, 0.24% for the NMOS copy, 0.32%
for the PMOS-master feed and 0.75% for the PMOS copy. At 0.2 V overdrive a PMOS copy good
for 0.12% would return about 2 pC to pline on enable, and with a 2.5 uA master that takes
about 80 us of ramp to keep the others within 1%, against the 20 us a branch may take to
settle. The plan's 40 fC for the returned charge is 10 to 20 times short of what these
devices return.

Design attempts
---------------

Each attempt below was simulated on the schematic at tt with the enable bench and the trim
bench (30 samples where matching is named), in decks of our own and with signoff sim.

1. Small devices with a fast ramp (first cut): the switching step stayed small, but the
   branches spread by 1.4 to 1.6% against the main sink.
2. Devices of about today's area with a fast ramp: the other outputs moved by 13.8% when a
   branch switched on.
3. Leg switches on the drain side, 3.4 pF on the leg lines and weak enable logic: 1.4 to 4.4%.
4. Series-stacked masters for more area: the branch ratio moved by 3.7 to 8% between corners,
   because a stacked master does not match its unit copies, so the idea was dropped.
5. The dead-zone kicks and the cancelling capacitors (today's design): 1.04 to 1.50% over the
   five corners, with the switched branch settled in 16.4 to 21.9 us. A 1.27 times larger
   PMOS ramp capacitor gave 0.96, 1.34 and 1.12% at tt, ff_hot and ff_lowv, but 24.4, 22.7 and
   26.0 us of settling.

The ways out that remain are larger master currents, which the 30 uA supply budget does not
leave room for (28.7 uA at tt with every branch on), or a trim of each branch.
