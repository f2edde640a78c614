Start-up design
===============

The core has two operating states: its running point and the state with no current at
all (vgn at vss, vgp at vdd). tilref_startup finds the second and pushes the core out of it.
It compares a PMOS copy of M4 on vgp with an NMOS copy of the M5 and M1 stack on vgn. While
the PMOS copy loses, the detector node det is low, and a NOR of det and pd turns on an NMOS
injector that pulls vgp down. The injected current flows in M4 and raises the PMOS copy, so
det rises, detb falls and injection ends by itself. Nothing latches, so a core that later
falls back is injected again.

Opened at either mirror, the core's loop gain is above one from the leakage floor up to the
running point, so once it carries any current it regenerates by itself. The start-up only
has to get it off zero. It must then let go at every running point and draw little while
the core runs.

Operation
---------

With both copies off, det would keep whatever charge it had, and a core that collapsed with
det high would never be restarted. det is therefore pulled low by XMpull whenever the core
is dead. XMpull is switched by the node dead, the output of a small inverter on vgn that is
fed from vgp rather than from vdd. Its PMOS, XMdeadp, sees vgp - vgn across gate and source.
That is the full supply in the collapsed core, so dead follows vgp to vdd and XMpull turns
on hard. At every running point vgp - vgn is at most 0.65 V (ff_hot), which leaves the hvt
XMdeadp in weak inversion against XMdeadn, so dead sits at vss and XMpull is off. The
margin of the detector at the running point is then the ratio of the two copies alone, and
the pull-down adds no idle current.

A flat pull-down could not do both jobs. At ff_hot the copies carry 55 nA and 29 nA with
det at mid-supply, so a 1.5 times margin leaves about 6 nA for a fixed sink, and 6 nA
discharges the 0.2 pF on det too slowly to meet 50 us from the collapsed state.

A 10 x 10 um MIM capacitor holds det low through a fast supply ramp, below the supply where
XMdeadp can drive dead. pd high clamps vgn to vss and vgp to vdd, resets det and holds the
NOR output low, so the injector and both outputs are off.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Kit device, W/L (um)
     - Role
   * - XMcopyp
     - pfet_01v8_lvt, 4.7/10
     - PMOS copy of M4 on vgp, about I2/43
   * - XMcopy5a to 5c, XMcopy1a to 1c
     - nfet_01v8_lvt, 0.45/16 each, three in series per device
     - NMOS copy of M5 over M1 on vgn, about I1/53
   * - XCdet
     - cap_mim_m3_1, 10 x 10
     - holds det low through a fast supply ramp
   * - XMreset
     - nfet_01v8, 0.42/0.15
     - clears det while powered down
   * - XMdeadp, XMdeadn
     - pfet_01v8_hvt 0.42/4, nfet_01v8 0.42/1
     - inverter on vgn, fed from vgp, drives dead
   * - XMpull
     - nfet_01v8, 0.42/1
     - pulls det low while dead is high
   * - XMnorp1, XMnorp2, XMnorn1, XMnorn2
     - pfet_01v8 0.84/0.5, nfet_01v8 0.42/0.5
     - NOR of det and pd, output detb
   * - XMinject
     - nfet_01v8, 1/4
     - pulls vgp down while detb is high
   * - XMclampn, XMclampp
     - nfet_01v8 1/1, pfet_01v8 2/1
     - power-down clamps of vgn and vgp
   * - XMpdp, XMpdn
     - pfet_01v8 0.84/0.15, nfet_01v8 0.42/0.15
     - pd inverter for the vgp clamp

Every device whose gate, drain or source sits on vgp or vgn has l of at least 1 um. The
first cut's vgp clamp, a pfet_01v8 of 2/0.15, leaked 24 nA at ff, 125 C, about 1% of I2, and
moved the trimmed drift. XMdeadp is an hvt device at l = 4 because it draws from vgp while
the core runs. At ff_hot it draws 0.40 nA. In a trial at ff_hot with a pfet_01v8 of
0.42/1 in its place (startup_copies with --schematic), the draw was 13.7 nA.

The M5 copies carry their bodies on copyx, the source of the lowest one, rather than each
on its own source. They then share one p-well in one deep n-well pocket instead of three.
The upper two see a small body bias, which lowers the NMOS copy current. In trial runs of
the copies bench with the first cut's core, the shared body raised the ratio at ff_hot_lowr
from 1.76 to 1.85, and bodies on vss, which would remove the pocket, cut the NMOS copy by
about 40% and moved the trip point away from the core's own stack. We kept the pocket.

The schematic carries no estimated wire loads, since the block is drawn and LVS refuses
ideal capacitors, so schematic figures are without wire loads. Unless a table says
schematic, the figures below were simulated with the extracted core and start-up and the
mirror and trim as schematics, on the core with R1 at 42 segments and the mirror's PMOS
copies as series pairs of 112/14. Figures from the first cut (its start-up on its own core)
were taken on that earlier circuit, with the mirror before its PMOS copies became series
pairs, and were not re-run. The drift comparison under Idle draw is the exception, since it
puts the first cut's start-up netlist into the present circuit.

Running point
-------------

The copy currents below are read at the operating point with det held at half the supply by
a source on the inner net, so both copies see the same drain voltage at every corner. They
are the drain currents of XMcopyp, XMcopy5a and XMpull. The runs are
``signoff sim design/startup.toml startup_copies --corner
tt,ss_cold,ff_hot,ff_lowv,ff_hot_lowr,ss_highr,tt_lowr,tt_highr --samples 0 --schematic -j 2``
and the same bench at tt with ``--samples 30``, on the schematic. The bench reads device
currents by their schematic names, so it fails on the extracted block and needs
``--schematic``.

.. list-table:: Detector copies at the running point, det at half the supply (schematic)
   :header-rows: 1

   * - Corner
     - PMOS copy (nA)
     - NMOS copy (nA)
     - XMpull (nA)
     - Ratio
     - vgp - vgn (V)
     - XMdeadp draw (nA)
   * - tt
     - 68.9
     - 29.7
     - 0.0001
     - 2.32
     - 0.066
     - 0.000
   * - ss_cold
     - 85.5
     - 27.5
     - 0.0000
     - 3.11
     - -0.434
     - 0.000
   * - ff_hot
     - 54.7
     - 28.9
     - 0.016
     - 1.89
     - 0.653
     - 0.40
   * - ff_lowv
     - 54.2
     - 28.4
     - 0.015
     - 1.90
     - 0.295
     - 0.000
   * - ff_hot_lowr
     - 78.4
     - 42.1
     - 0.016
     - 1.86
     - 0.535
     - 0.033
   * - ss, 1.62 V, -40 C, high R
     - 61.6
     - 19.6
     - 0.0000
     - 3.14
     - -0.362
     - 0.000
   * - tt, low R
     - 83.3
     - 36.2
     - 0.0001
     - 2.30
     - 0.013
     - 0.000
   * - tt, high R
     - 59.1
     - 25.3
     - 0.0001
     - 2.34
     - 0.106
     - 0.000
   * - tt, 30 mismatch samples
     - 66.6 to 72.4
     - 28.2 to 30.2
     - 0.0001
     - 2.23 to 2.46 (sigma 0.056)
     - 0.062 to 0.073
     - 0.000

The ratio is the PMOS copy over the NMOS copy and XMpull together. Its least value is 1.86
at ff_hot_lowr, against the 1.5 that the release needs. The spread between corners (1.86 to
3.14) comes from the narrow NMOS copy, whose current stays near 30 nA while I1 moves.

Release
-------

Each start-up bench prints ``release_i1_pct``, the I1 at the last fall of detb as a
percentage of the running I1. detb counts as high above half the supply of the moment (and
above 0.2 V), and I1 is read as the drop on R3 (vdd to xdut.xcore.ns3) against its value at
the bench's separate operating point. When detb never rises in the record, the bench prints
a line saying that the core ran before det rose, in place of a number.

.. list-table:: I1 at release, % of the running I1 (extracted core and start-up)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - ff_lowv
     - ff_hot_lowr
   * - startup_collapse
     - 309
     - 217
     - 372
     - 276
     - 307
   * - startup_pd
     - 310
     - 219
     - 365
     - 276
     - 305
   * - startup_ramp1us
     - 285
     - 224
     - 324
     - 260
     - 261
   * - startup_ramp100us
     - 4.8
     - 7.0
     - never rose
     - never rose
     - never rose

The run is ``signoff sim signoff/tilref.toml startup_collapse startup_pd startup_ramp1us
startup_ramp100us startup_idle --corner tt,ss_cold,ff_hot,ff_lowv,ff_hot_lowr --samples 0
-j 2``, with the extracted core and start-up.

At full supply the injector pulls vgp well below its running value, and I1 overshoots to two
to almost four times its running value before the PMOS copy wins. The core then relaxes
to its running point, and the outputs settle within 8 to 28 us.

On a slow ramp the injector fires below 1 V, where the core cannot yet reach its running
point, and it lets go at a few percent of the running I1. Note that the reading there is
not the conduction current of M3 alone. When the injector lets go, vgp steps up, and the
gate capacitance of M3 (a 400/10 device) drives ns3 up with it, so for a few microseconds the
drop on R3 is small or even negative. At ss_cold on the 100 us ramp, for example, the drop
on R3 reads 82% of its running value 1 us before the fall, 22% at the fall and -11% within
the next 5 us. The core still carries current after the release and regenerates as the
supply rises, so the outputs are settled before the ramp ends (settling 0 us after the
event at every corner).

Slow supply ramps at 125 C
--------------------------

The 100 us and 1 ms ramps were run at ff, 1.98 V, 125 C with high resistors (ff_hot) and at
ss, 1.62 V, 125 C with typical resistors, outside CI:
``signoff sim design/startup.toml startup_ramp1ms startup_ramp100us --corner ff_hot,ss_hot
--samples 0 -j 2`` (extracted core and start-up). The supply points below were read from
each run's release_wave.txt.

.. list-table:: Slow ramps at 125 C (extracted core and start-up)
   :header-rows: 1

   * - Corner and ramp
     - Injector
     - I1 at 0.99 V
     - Supply at which I1 reaches 90%
     - Settling after the ramp (sink, source)
   * - ff_hot, 100 us
     - never fired
     - 46%
     - 1.20 V
     - 0, 0 us
   * - ff_hot, 1 ms
     - never fired
     - 46%
     - 1.20 V
     - 0, 0 us
   * - ss, 1.62 V, 125 C, 100 us
     - fired at 0.50 V, released at 0.78 V (7.3% of I1)
     - 34%
     - 1.32 V
     - 0, 0 us
   * - ss, 1.62 V, 125 C, 1 ms
     - never fired
     - 26%
     - 1.32 V
     - 0, 0 us

Where the injector never fired, the core ran before det rose. At 125 C the leakage of the
wide lvt M3 lifts vgn with the supply from the start of the ramp, and I1 already reads 0.15
to 1.8% of its running value at 0.1 V. dead therefore stays at vss, det follows the supply
through the PMOS copy, and detb stays at or below 0.08 V throughout. The core's current then
grows with the supply by its own loop gain. A copy of the same decks that also records vgn
showed vgn within 13 mV of the supply up to 0.5 V in all three cases. On the 100 us ramp at
ss, 125 C the core is slower to leave zero, detb rises at 0.50 V and the injector fires.
The first cut showed the same leakage start, but there it was the only thing that started
the core. Now a core that sits at zero current has vgn at vss, which drives dead high and
fires the injector.

Collapsed core
--------------

startup_collapse starts from the collapsed state on a steady supply: vgn at vss, vgp and det
at vdd, pd low. The transient's initial point holds those nets with .ic, and they are
released at t = 0. The final values come from the bench's separate operating point.

.. list-table:: Settling from the collapsed core, us (extracted core and start-up)
   :header-rows: 1

   * - Corner
     - Sink
     - Source
   * - tt
     - 21.5
     - 20.4
   * - tt, 30 mismatch samples
     - 21.1 to 21.8
     - 20.0 to 20.7
   * - ss_cold
     - 17.0
     - 16.1
   * - ff_hot
     - 13.5
     - 12.2
   * - ff_lowv
     - 12.0
     - 9.2
   * - ff_hot_lowr
     - 9.6
     - 7.8
   * - ss, 1.62 V, -40 C, high R
     - 20.7
     - 19.5
   * - ss, 1.62 V, 125 C
     - 21.5
     - 20.4
   * - ff, 1.98 V, -40 C, low R
     - 16.9
     - 16.0
   * - tt, low R
     - 19.1
     - 18.2
   * - tt, high R
     - 23.5
     - 22.2

An output that has not settled by the end of its record reads as the record length after
the event (100 us here), and the bench prints a line saying how far the output still is
from its operating point. A core that never restarts therefore fails the 50 us rows
rather than voiding the run.

The planted start-up fault (tests/faults/fault_startup.patch) puts the gate of XMdeadn on
vgp, in the schematic and in the layout script. dead is then held low in the collapsed
core, and ``signoff run signoff/tilref.toml --only faults -j 2`` reports it caught by
startup_collapse_sink with 100 us at ss_cold on the extracted layout. At the other four
corners the core restarts from leakage without the injector. On a copy of the project with
the patch applied and ``make layout`` re-run, ``signoff sim signoff/tilref.toml
startup_collapse --corner tt,ss_cold,ff_hot,ff_lowv,ff_hot_lowr --samples 0 -j 2`` gives a
sink settling of 100 us at ss_cold, 40.1 us at tt, 20.5 us at ff_hot, 22.6 us at ff_lowv
and 17.2 us at ff_hot_lowr. Note that tt is within 10 us of the limit, so only ss_cold can
be relied on to catch the fault.

The five corners come from the run quoted under Release, the samples from ``signoff sim
signoff/tilref.toml startup_collapse --corner tt --samples 30 -j 2`` and the crossings from
``signoff sim design/startup.toml startup_collapse --corner
ss_highr,ss_hot,ff_cold_lowr,tt_lowr,tt_highr --samples 0 -j 2``. The first cut's start-up,
run on the same bench with the core of the first cut (schematic), left both outputs dead at
the end of the 100 us record at tt and at ss_cold, and settled in 19 us at ff_hot from
leakage alone.

Idle draw and leakage into the core
-----------------------------------

While the core runs, the start-up draws the NMOS copy current and little else, since
XMpull and the injector are off.

.. list-table:: Start-up idle draw, uA (startup_idle, extracted core and start-up)
   :header-rows: 1

   * - tt
     - ss_cold
     - ff_hot
     - ff_lowv
     - ff_hot_lowr
   * - 0.030
     - 0.028
     - 0.029
     - 0.029
     - 0.043

At the crossings the draw is 0.039 uA at ff, 1.98 V, -40 C with low resistors, 0.026 uA at
ss, 1.62 V, 125 C, 0.020 uA at ss, -40 C with high resistors, and 0.037 and 0.026 uA at tt
with low and high resistors (``signoff sim design/startup.toml startup_idle --corner
ff_cold_lowr,ss_hot,ss_highr,tt_lowr,tt_highr --samples 0 -j 2``).

With the longer clamps the trimmed sink drift on the schematic (``signoff sim
signoff/tilref.toml drift --corner tt,ss_cold,ff_hot,ff_lowv,ff_hot_lowr --samples 0
--schematic -j 2``) reads 167 ppm/C at ff_hot, 166 ppm/C at ff_lowv and 132 ppm/C at tt.
The same bench with the first cut's start-up netlist in place of the present one
(``--corner ff_hot,ff_lowv,tt``, otherwise the same command) reads 203, 201 and 141 ppm/C.
With the extracted core and start-up (``signoff sim signoff/tilref.toml function drift line
startup_ramp1us --corner tt,ss_cold,ff_hot,ff_lowv,ff_hot_lowr --samples 0 -j 2``) the
drift bench reads 173, 172 and 137 ppm/C.

Power-down
----------

When pd rises on a running part the mirror turns its output cascodes off before it lets go
of the mirror gates. Weak devices pull ncasc to vss and pcasc to vdd over about 0.5 us, which
cuts MNCO and MPCO off, and only then do long devices pull ngate, n1gate and tsum to their
rails, over about 10 us. The branches and the network follow the same order: each branch
steers its current into its dump, and the network's line clamps wait about 2 us behind them.
The outputs take microseconds to fall under 2% of their running value, the sourced outputs
longest at the fast, hot corners. A mirror gate that moved under a running cascode would push the channel charge
of the 576/20 MNO into isnk. In the first design it did, and the sink peaked at 2.0 to 3.9
times its running value.

Each output's peak after pd rises is held to 1.1 times its running value by the pd_glitch
rows, at the five corners in CI (the figures are in the datasheet), with the trim at code
000000. At other codes the sink's peak is larger, and at the highest codes it exceeds 1.1,
which fails that bound: the trim's bit decode gates each segment's cascode with pd directly,
so the switched segments turn off at the pd edge while the output cascodes still conduct. At
the crossings, at code 000000, with pd swinging to the corner's supply and every branch on (``make modes`` on commit c1988a2,
merged extractions of the core, start-up, mirror and trim, schematic network and branches):

.. list-table:: Peak after pd rises over the running value
   :header-rows: 1

   * - Corner
     - Sink
     - Source
     - Worst branch output
   * - ss_cold
     - 1.033
     - 1.024
     - 1.002
   * - ff_lowv
     - 1.024
     - 1.025
     - 1.003
   * - ff_hot_lowr
     - 1.024
     - 1.021
     - 1.003
   * - ss_highr
     - 1.037
     - 1.027
     - 1.003
   * - ss_hot
     - 1.021
     - 1.022
     - 1.003
   * - ff_cold_lowr
     - 1.037
     - 1.037
     - 1.130
   * - tt_lowr
     - 1.028
     - 1.020
     - 1.014
   * - tt_highr
     - 1.031
     - 1.027
     - 1.003

About 2% of what is left comes from the trim's own cascode switches and the core's clamps,
which still turn off at the pd edge. Once MNCO is off, n1gate finishes falling with MNO's
drain isolated, MNO pulls that drain about 0.2 V below vss, and MNCO then conducts a small
tail out of isnk. It reads 50 to 80 nA 10 us after pd rises (58 nA at ss_cold in the run
above) and decays over tens of microseconds, so a next stage that measures its bias in
power-down must wait for it.

The branch outputs miss the row at ff_cold_lowr with every branch on: 1.130. The peak is one
time step of 12.3 uA on the branch sources, 0.44 us after pd rises, inside the 1 ns in which
each branch's output switch turns off, after its dump switch has taken part of the current.
It carries a few femtocoulombs. With branch 2 disabled the same corner reads 1.004, the
schematic reads 1.001, and dropping one drawn leaf back to its schematic moves it between
1.008 and 1.210, so the figure depends on where the switch edge falls against the solver's
steps. The CI corners read at most 1.039 (tt). It is on the open list and in
doc/failures.rst.

Mode changes with the bias network
----------------------------------

Every start-up bench prints the slowest branch output besides the main two, and takes a
parameter that leaves one branch disabled for the whole record. With a branch disabled its
sink copy draws its current from the dump until the source copy conducts, which the dump
clamp carries (doc/network.rst). ``make modes`` on commit c1988a2 (the ramps, the pd release
and the pd glitch with no branch and with branch 2 disabled, ``--at disabled=0,2``, merged
extractions of the core, start-up, mirror and trim, schematic network and branches) gives,
in us after the event:

.. list-table:: Settling within 1% (main sink, main source, slowest enabled branch output)
   :header-rows: 1

   * - Corner
     - 1 us ramp
     - 100 us ramp
     - pd release
   * - ss_cold
     - 27.6, 26.7, 27.4
     - 0, 0, 0
     - 28.2, 27.3, 28.4
   * - ff_lowv
     - 24.3, 22.0, 33.7
     - 0, 0, 0
     - 26.0, 23.7, 34.7
   * - ff_hot_lowr
     - 18.3, 16.8, 26.1
     - 0, 0, 0
     - 19.7, 18.3, 27.2
   * - ss_highr
     - 35.1, 34.0, 34.9
     - 5.2, 4.0, 5.1
     - 35.3, 34.2, 35.6
   * - ss_hot
     - 24.8, 22.9, 31.4
     - 0, 0, 0
     - 26.8, 24.8, 32.4
   * - ff_cold_lowr
     - 24.3, 23.4, 25.7
     - 0, 0, 0
     - 24.6, 23.7, 26.2
   * - tt_lowr
     - 24.1, 23.1, 25.4
     - 0, 0, 0
     - 25.4, 24.4, 26.7
   * - tt_highr
     - 30.7, 29.4, 32.0
     - 0, 0, 0
     - 31.9, 30.6, 33.2

With branch 2 disabled every figure reads the same within 0.1 us, and the disabled outputs
settle at 0.0035 to 0.093 nA (the mean over the last 5 us of the record, largest at 125 C).
Within about 1.3 us of the end of a 1 us ramp they spike once, to 11 to 142 nA for a few
nanoseconds, and after pd falls they peak at 9 to 12 nA. Both last nanoseconds, and the
leakage rows judge the settled current.
Every case is within the 50 us of the start-up rows, and the slowest, the pd release at
ss_highr (35.6 us), is within the plan's 40 us target. The peak after pd rises is 1.021 to
1.038 times the running value on the sink and 1.020 to 1.037 on the source, with and
without branch 2 disabled, and 1.002 to 1.018 on the branch outputs except the 1.130 above.
The outputs settle 5.2 us after a 100 us ramp at ss_highr and before its end elsewhere.

``make modes`` exits non-zero, and the status is not a miss of the circuit. signoff sim
judges every row at every combination it is given, so the two leakage rows of a disabled
branch report "not measured" in the runs with none disabled, and disabled_supply, a row at
tt, 27 C, reads the untrimmed branch current at each crossing (7.6 to 11.4 uA). The run of c1988a2
also misses pd_glitch_branch at ff_cold_lowr, which is a miss of the circuit (above). The enable
bench at the same crossings, each branch in turn and with branch 2 disabled, is in
doc/corners.rst.

Layout
------

layout/tilref_startup.tcl draws the block in Magic (``make layout`` writes
build/layout/tilref_startup.gds). Every MOS and the MIM capacitor comes from the kit's
generator, each MOS in a cell of its own with its own guard ring, and the script reads each
drawn device's pads back before wiring it. The NMOS devices on the substrate sit in the
lower row with their rings tied to the vss rail below. The PMOS devices share one n-well
on vdd in the upper row, with their rings tied to the vdd rail above. The three M5 copies
sit at the left of the upper row in one p-well inside a deep n-well pocket, whose n-well
ring is tied to vdd and whose p-well rings are tied to copyx. Gates face the channel
between the rows, where each net has one metal2 track. The lower row reaches the tracks on
metal1 and the upper row on metal3, so the two never cross. The capacitor sits beyond the
channel's east end, its bottom plate on metal3 to the vss rail and its top plate on metal4
to the det track.

vdd and vss are labelled on the metal1 rails, vgn, vgp and pd on their metal2 tracks, and
the inner nets det, detb, dead, norm, pdb and copyx on theirs, so that benches can probe
and initialise det and detb on the extracted block.

``signoff run signoff/tilref_startup.toml -j 2`` passes: DRC is clean in KLayout's deck and
in Magic's full rules, LVS matches, and the extraction (capacitance only) gives an area of
2846.5 um^2. Its own row, the collapse settling of the sink with the extracted start-up and
the other leaves as schematics, reads 21.6 us at tt, 18.1 us at ss_cold and 13.0 us at
ff_hot (at most 50 us), from ``signoff sim signoff/tilref_startup.toml startup_block
--corner tt,ss_cold,ff_hot -j 2``.

With the layout keys of both drawn blocks in the main configuration, the start-up rows read
as below (``signoff sim signoff/tilref.toml startup_collapse startup_pd startup_ramp1us
startup_ramp100us startup_idle --corner tt,ss_cold,ff_hot,ff_lowv,ff_hot_lowr --samples 0
-j 2``, extracted core and start-up, mirror and trim as schematics).

.. list-table:: Start-up rows, extracted (sink and source settling in us, idle in uA)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - ff_lowv
     - ff_hot_lowr
   * - startup_collapse
     - 21.5, 20.4
     - 17.0, 16.1
     - 13.5, 12.2
     - 12.0, 9.2
     - 9.6, 7.8
   * - startup_pd
     - 25.6, 24.5
     - 24.3, 23.5
     - 25.0, 23.5
     - 27.1, 25.6
     - 20.2, 19.1
   * - startup_ramp1us
     - 26.7, 25.6
     - 25.3, 24.4
     - 25.9, 24.5
     - 28.1, 26.6
     - 20.9, 19.8
   * - startup_ramp100us
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - startup_idle
     - 0.030
     - 0.028
     - 0.029
     - 0.029
     - 0.043

Over the 30 mismatch samples at tt the collapse settling reads 21.1 to 21.8 us (sink) and
20.0 to 20.7 us (source).
