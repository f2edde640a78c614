Bias network
============

Besides the always-on isrc and isnk, tilref has three switched branches, each with one
sourced and one sunk 10 uA output and one enable pin. A branch serves one consumer (an
oscillator, an ADC, a comparator bank), which the host turns on and off while the others
run. pd turns every branch off together with the main outputs.

The branches copy tsum, so the main trim sets them too. The mirror carries one more copy of
MP1 (XMPNa and XMPNb with the cascode XMPCN), which feeds 5 uA into the network's NMOS
master at netin. tilref_network holds that master, an NMOS copy that feeds the PMOS master
at pline, every branch's NMOS and PMOS mirror copy, and the two cascode lines nleg and pleg.
tilref_branch holds a branch's cascodes, its steering switches, its dump node with its
clamp, and its enable logic. Keeping the mirror copies of all branches in one leaf lets the
layout place each polarity in one common-centroid array with its master.

A branch is switched by steering its current. Its copies conduct whenever pd is low, and a
pair of switches above its cascodes sends the current either to the branch's outputs or into
the branch's dump node, where the sourced current flows straight into the sunk copy. The
copies and their cascodes see the same voltages in both states, so switching a branch moves
no channel charge onto netin or pline, and the other outputs barely notice it.

.. list-table:: Network and branch devices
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
     - weak inversion, so isnk holds down to 0.4 V; the branch's gate is a filtered copy of
       nleg
   * - PMOS cascodes
     - pfet_01v8 160/1 (branch), 40/1 (master)
     - 10 uA, 2.5 uA
     - regular VT, the same density as the master's cascode on pleg; the branch's gate is a
       filtered copy of pleg
   * - cascode lines nleg, pleg
     - nleg from a 15/10 lvt copy on vgp, pleg from a copy of nleg
     - about 0.2 uA each
     - nleg carries 0.85 pF, pleg none; each branch filters its own gates
   * - steering switches
     - nfet_01v8_lvt and pfet_01v8_lvt 8/0.5, the PMOS dump switch 16/1
     - 10 uA
     - NMOS gates swing from vss to nlegb, PMOS gates from vdd to plegb; the longer PMOS
       dump switch leaks little at VSG = 0 when isrc sits at the rail
   * - dump clamp
     - nfet_01v8_lvt 8/0.5 and pfet_01v8_lvt 1/1 followers, 1.7 pF
     - the mismatch, or a whole branch at start-up
     - followers on nlegb and plegb, both off while the branch's source and sink balance

The cascode lines come from a copy on vgp and never from the network's masters. A bias fed
from the masters would have a zero-current state of its own, which the start-up cannot see.

Steering a branch
-----------------

Each branch's NMOS copy drives the source of its cascode XNC, and above XNC two NMOS
switches share the node nsd: XSNO to isnk and XSND to the dump. The PMOS side is the mirror
image, with XPC and the switches XSPO to isrc and XSPD to the dump at psd. An enabled branch
has XSNO and XSPO on. A disabled one has XSND and XSPD on, so its 10 uA runs from vdd
through the PMOS copy, the dump and the NMOS copy to vss.

The switches are not driven to the rails. An NMOS switch gate swings from vss to nlegb,
about 0.2 V above nleg, and a PMOS switch gate from vdd to plegb, a copy of pleg. Each
switch that is on is then a second cascode in saturation, so nsd sits about 0.2 V above the
copy's drain and psd about 0.3 V below it at every corner, whichever switch carries the
current. XNC and XPC stay in saturation and their drains move by only the 30 mV that
separates one switch from two sharing the current. A rail-driven pair would also join the
output to the dump whenever both switches were on, and the load would then push its own
current into the dump.

The swap is make before break. The enable is decoded to on (en and not pd) and delayed by a
few tenths of a microsecond to ond, through a weak stage into a MIM capacitor. The output
switches follow on or ond and the dump switches follow not both, so on enable the output
switches turn on first and the dump switches turn off a few tenths of a microsecond later,
and on disable the dump switches turn on first. While both are on they share the current as
a differential pair, so the cascode never loses its path. The drivers are stiff, because a
weak driver lets a switch gate follow its own source and swing far beyond its level.

A switch gate still moves its cascode's drain a little on each edge, and the cascode's gate-
drain capacitance hands that to its gate. Each branch therefore takes its two cascode gates
from nleg and pleg through two long devices into 0.85 pF of its own (about 1 us). The kick
stays on that branch's own gates and reaches the shared lines, and through them the other
branches, only filtered. Without the filters a 0.8 mV step on nleg within a few nanoseconds
moved the other sinks by 0.66% in a run at ff_hot.

The dump node is held by two followers on the switch levels, XCN from vdd with its gate on
nlegb and XCP to vss with its gate on plegb, with 1.7 pF on the node. With source and sink
in balance both are off and the dump floats between them. A disabled branch's mismatch (a
few tenths of a microampere) flows through one of them, and no switch can then carry current
backwards, because the dump never falls below nsd or rises above psd. XCN matches the NMOS
switches, so it can source a whole branch current: at every start-up and pd release netin
settles before pline, and for those microseconds a disabled branch's sink copy draws its
full current from the dump while its source copy is still off. XCN holds nsd where a switch
would, so the sink copy stays in saturation instead of falling to VDS = 0 and returning its
channel charge to netin when the source arrives.

The switch levels come from small local generators, so their gate charge never lands on the
shared lines. plegb is a PMOS diode fed by 0.1 uA from nleg, and nlegb is nleg less the VGS
of a wide follower plus the VGS of a narrow diode, which adds n kT/q ln(160), about 0.2 V,
at every process corner. The logic runs from vddl, vdd filtered by a long PMOS into 0.85 pF,
so its edges do not show up on vdd.

Power-down and start-up
-----------------------

pd high takes on low, and with it every switch pair to the dump. The branch outputs go to
zero within about a microsecond, before the network's line clamps start about 2 us after pd
rises, so no mirror gate moves while a branch still drives its output. The clamps then pull
netin, nleg, pline and pleg to their rails, every copy turns off, and the followers of the
dump clamp turn off with their levels. With pd high the network draws nothing.

After a supply ramp or the release of pd the lines come up with vgp. nleg and the local
levels follow within about 15 us, before the copies carry current, and each branch's outputs
settle with the PMOS cascode line, a few microseconds after the main outputs. A disabled
branch dumps its current from the start, so its outputs stay at their leakage and the
enabled outputs settle as they do with every branch on.

Figures
-------

The figures of every branch row are in the datasheet and the README, with the runs they come
from (schematic network with the extracted core and start-up). At the five corners, in
``signoff sim`` of the enable bench with the PMOS dump switch at 8/1, one step before the final circuits, a switched branch's outputs are within 1% of their final value 0.50 to 1.15 us
after its enable rises or falls, every other output stays within 0.072 to 0.099% (tt, ss_cold and ff_hot) of its value at
every instant of the record, and a disabled branch draws 9.4 uA more supply than an
enabled one at tt, 27 C.

What steering does not fix is matching. The branches spread against the main sink by about
0.35% (sinks) and 1% (sources) over 30 samples, because pfet_01v8_lvt mismatches with an AVT
of 8 to 10 mV um (measured over 40 devices of 4/8 at tt, a deck of our own, schematic) and a
source branch passes through three PMOS pairs (the feed against MP1, the PMOS master against
its copy, and MP0 against MP1). With the copies never switched, area now buys matching
without a switching penalty, and what it costs is start-up time on the larger lines and the
macro's size. The branch matching rows and the trimmed branch rows stay open with their
figures in signoff/pending until the copies and masters grow.
