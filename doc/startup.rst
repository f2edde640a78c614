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
on hard. At every running point vgp - vgn is at most 0.64 V (ff_hot), which leaves the hvt
XMdeadp in weak inversion against XMdeadn, so dead sits at vss and XMpull is off. The
margin of the detector at the running point is then the ratio of the two copies alone, and
the pull-down adds no idle current.

A flat pull-down could not do both jobs. At ff_hot the copies carry 57 nA and 30 nA with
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
the core runs. At ff_hot it draws 0.31 nA. In a trial at ff_hot with a pfet_01v8 of
0.42/1 in its place, the draw was 11 nA.

The M5 copies carry their bodies on copyx, the source of the lowest one, rather than each
on its own source. They then share one p-well in one deep n-well pocket instead of three.
The upper two see a small body bias, which lowers the NMOS copy current by about 5% and
raises the copy ratio by the same amount (1.76 to 1.85 at ff_hot_lowr). Tying all three
bodies to vss would remove the pocket, but it cuts the NMOS copy by 40% and moves the trip
point away from the core's own stack, so we kept the pocket.

The schematic carries no estimated wire loads, since the block is drawn and LVS refuses
ideal capacitors. Schematic figures below are without wire loads.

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
     - 72.1
     - 31.2
     - 0.0001
     - 2.31
     - 0.053
     - 0.000
   * - ss_cold
     - 89.9
     - 28.9
     - 0.0000
     - 3.11
     - -0.447
     - 0.000
   * - ff_hot
     - 57.0
     - 30.2
     - 0.016
     - 1.89
     - 0.639
     - 0.31
   * - ff_lowv
     - 56.5
     - 29.7
     - 0.015
     - 1.90
     - 0.282
     - 0.000
   * - ff_hot_lowr
     - 81.9
     - 44.2
     - 0.016
     - 1.85
     - 0.519
     - 0.023
   * - ss, 1.62 V, -40 C, high R
     - 64.7
     - 20.7
     - 0.0000
     - 3.13
     - -0.372
     - 0.000
   * - tt, low R
     - 87.4
     - 38.2
     - 0.0001
     - 2.29
     - -0.002
     - 0.000
   * - tt, high R
     - 61.9
     - 26.6
     - 0.0001
     - 2.33
     - 0.094
     - 0.000
   * - tt, 30 mismatch samples
     - 69.6 to 74.6
     - 30.1 to 32.1
     - 0.0001
     - 2.23 to 2.40 (sigma 0.048)
     - 0.050 to 0.060
     - 0.000

The ratio is the PMOS copy over the NMOS copy and XMpull together. Its least value is 1.85
at ff_hot_lowr, against the 1.5 that the release needs. The spread between corners (1.85 to
3.13) comes from the narrow NMOS copy, whose current stays near 30 nA while I1 moves.

Release
-------

Each start-up bench prints ``release_i1_pct``, the I1 at the last fall of detb as a
percentage of the running I1. detb counts as high above half the supply of the moment (and
above 0.2 V), and I1 is read as the drop on R3 (vdd to xdut.xcore.ns3) against its value at
the bench's separate operating point. When detb never rises in the record, the bench prints
a line saying that the core ran before det rose, in place of a number.

.. list-table:: I1 at release, % of the running I1 (schematic)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - ff_lowv
     - ff_hot_lowr
   * - startup_collapse
     - 302
     - 217
     - 356
     - 272
     - 290
   * - startup_pd
     - 303
     - 217
     - 351
     - 270
     - 284
   * - startup_ramp1us
     - 293
     - 215
     - 321
     - 260
     - 269
   * - startup_ramp100us
     - 2.7
     - -3.1
     - never rose
     - never rose
     - never rose

The run is ``signoff sim signoff/tilref.toml startup_collapse startup_pd startup_ramp1us
startup_ramp100us --corner tt,ss_cold,ff_hot,ff_lowv,ff_hot_lowr --samples 0 -j 2``.

At full supply the injector pulls vgp well below its running value, and I1 overshoots to two
to three and a half times its running value before the PMOS copy wins. The core then
relaxes to its running point, and the outputs settle within 7 to 16 us.

On a slow ramp the injector fires below 1 V, where the core cannot yet reach its running
point, and it lets go at a few percent of the running I1. Note that the reading there is
not the conduction current of M3 alone. When the injector lets go, vgp steps up, and the
gate capacitance of M3 (a 400/10 device) drives ns3 up with it, so for a few microseconds the
drop on R3 is small or even negative. At ss_cold on the 100 us ramp, for example, the drop
on R3 reads 68% of its running value 1 us before the fall and -3% at the fall. The core
still carries current after the release and regenerates as the supply rises, so the outputs
are settled before the ramp ends (settling 0 us after the event at every corner).

Slow supply ramps at 125 C
--------------------------

The 100 us and 1 ms ramps were run at ff, 1.98 V, 125 C with high resistors (ff_hot) and at
ss, 1.62 V, 125 C with typical resistors, outside CI:
``signoff sim design/startup.toml startup_ramp1ms startup_ramp100us --corner ff_hot,ss_hot
--samples 0 -j 2`` (schematic). The supply points below were read from each run's
release_wave.txt.

.. list-table:: Slow ramps at 125 C (schematic)
   :header-rows: 1

   * - Corner and ramp
     - Injector
     - I1 at 0.99 V
     - Supply at which I1 reaches 90%
     - Settling after the ramp (sink, source)
   * - ff_hot, 100 us
     - never fired
     - 44%
     - 1.21 V
     - 0, 0 us
   * - ff_hot, 1 ms
     - never fired
     - 44%
     - 1.21 V
     - 0, 0 us
   * - ss, 1.62 V, 125 C, 100 us
     - fired at 0.44 V, released at 0.76 V (6.6% of I1)
     - 24%
     - 1.34 V
     - 0, 0 us
   * - ss, 1.62 V, 125 C, 1 ms
     - never fired
     - 24%
     - 1.33 V
     - 0, 0 us

Where the injector never fired, the core ran before det rose. At 125 C the leakage of the
wide lvt M3 holds vgn within about 10 mV of the supply from the first 100 mV of the ramp,
where I1 already reads 0.07 to 0.8% of its running value. dead therefore stays at vss, det
follows the supply through the PMOS copy, and detb stays at or below 0.03 V throughout. The
core's current then grows with the supply by its own loop gain. On the 100 us ramp at ss,
125 C the core is slower to leave zero, det stays low until the supply reaches 0.44 V, and
the injector fires. The first cut showed the same leakage start, but there it was the only
thing that started the core. Now a core that sits at zero current has vgn at vss, which
drives dead high and fires the injector.

Collapsed core
--------------

startup_collapse starts from the collapsed state on a steady supply: vgn at vss, vgp and det
at vdd, pd low. The transient's initial point holds those nets with .ic, and they are
released at t = 0. The final values come from the bench's separate operating point.

.. list-table:: Settling from the collapsed core, us (schematic)
   :header-rows: 1

   * - Corner
     - Sink
     - Source
   * - tt
     - 12.1
     - 11.1
   * - tt, 30 mismatch samples
     - 11.9 to 12.3
     - 10.9 to 11.3
   * - ss_cold
     - 10.8
     - 9.9
   * - ff_hot
     - 9.0
     - 7.7
   * - ff_lowv
     - 9.4
     - 8.2
   * - ff_hot_lowr
     - 7.3
     - 6.4
   * - ss, 1.62 V, -40 C, high R
     - 13.1
     - 12.0
   * - ss, 1.62 V, 125 C
     - 12.3
     - 11.7
   * - ff, 1.98 V, -40 C, low R
     - 9.2
     - 8.3
   * - tt, low R
     - 10.8
     - 9.9
   * - tt, high R
     - 13.1
     - 11.9

The five corners come from the run quoted under Release, the samples from ``signoff sim
signoff/tilref.toml startup_collapse --corner tt --samples 30 -j 2`` and the crossings from
``signoff sim design/startup.toml startup_collapse --corner
ss_highr,ss_hot,ff_cold_lowr,tt_lowr,tt_highr --samples 0 -j 2``. The first cut's start-up,
run on the same bench, left both outputs dead at the end of the 100 us record at tt and at
ss_cold, and settled in 19 us at ff_hot from leakage alone.

Idle draw and leakage into the core
-----------------------------------

While the core runs, the start-up draws the NMOS copy current and little else, since
XMpull and the injector are off.

.. list-table:: Start-up idle draw, uA (startup_idle, schematic)
   :header-rows: 1

   * - tt
     - ss_cold
     - ff_hot
     - ff_lowv
     - ff_hot_lowr
   * - 0.032
     - 0.030
     - 0.031
     - 0.030
     - 0.045

At the crossings the draw is 0.041 uA at ff, 1.98 V, -40 C with low resistors, 0.028 uA at
ss, 1.62 V, 125 C, 0.021 uA at ss, -40 C with high resistors, and 0.039 and 0.027 uA at tt
with low and high resistors (``signoff sim design/startup.toml startup_idle --corner
ff_cold_lowr,ss_hot,ss_highr,tt_lowr,tt_highr --samples 0 -j 2``).

With the longer clamps the trimmed sink drift (drift bench, schematic, ``signoff sim
signoff/tilref.toml drift --corner ff_hot,ff_lowv,tt --samples 0 -j 2``) reads 195 ppm/C at
ff_hot, 197 ppm/C at ff_lowv and 140 ppm/C at tt. The same bench with the first cut's
start-up reads 230, 231 and 149 ppm/C.

Power-down
----------

When pd rises on a running circuit the clamps pull vgp to vdd and vgn to vss, and the
outputs pass through a short glitch before they turn off. The figures below come from
``signoff sim design/startup.toml startup_pd_glitch --corner
tt,ss_cold,ff_hot,ff_lowv,ff_hot_lowr --samples 0 -j 2``, with the extracted start-up and the
other leaves as schematics. pd rises at 10 us with a 1 ns edge, and the residual current is
read 10 us later.

.. list-table:: Outputs when pd rises (uA running and at peak, nA 10 us after)
   :header-rows: 1

   * - Corner
     - Sink running
     - Sink peak
     - Source running
     - Source peak
     - Sink, source after 10 us
   * - tt
     - 9.91
     - 24.1
     - 9.91
     - 11.4
     - 3.7, 0.25
   * - ss_cold
     - 12.0
     - 31.9
     - 12.0
     - 12.9
     - 3.0, 0.18
   * - ff_hot
     - 7.96
     - 16.7
     - 7.95
     - 9.40
     - 13.1, 18.5
   * - ff_lowv
     - 7.91
     - 16.5
     - 7.91
     - 8.87
     - 13.1, 18.5
   * - ff_hot_lowr
     - 11.6
     - 20.6
     - 11.5
     - 13.2
     - 12.7, 18.4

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
the other leaves as schematics, reads 11.6 us at tt, 10.4 us at ss_cold and 9.0 us at
ff_hot (at most 50 us).

With the layout key in the main configuration, the start-up rows on the extracted block
read as below (``signoff sim signoff/tilref.toml startup_collapse startup_pd
startup_ramp1us startup_ramp100us startup_idle --corner tt,ss_cold,ff_hot,ff_lowv,ff_hot_lowr
--samples 0 -j 2``, the other leaves as schematics).

.. list-table:: Start-up rows on the extracted block (sink and source settling in us, idle in uA)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - ff_lowv
     - ff_hot_lowr
   * - startup_collapse
     - 11.6, 10.5
     - 10.4, 9.6
     - 9.0, 7.7
     - 9.4, 8.2
     - 7.2, 6.3
   * - startup_pd
     - 14.5, 13.5
     - 14.4, 13.6
     - 12.6, 12.1
     - 13.1, 14.2
     - 10.9, 10.1
   * - startup_ramp1us
     - 15.4, 14.4
     - 15.1, 14.3
     - 12.5, 13.5
     - 14.4, 15.4
     - 11.8, 11.1
   * - startup_ramp100us
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - startup_idle
     - 0.032
     - 0.030
     - 0.031
     - 0.030
     - 0.045

Over the 30 mismatch samples at tt the collapse settling on the extracted block reads 11.4
to 11.8 us (sink) and 10.4 to 10.8 us (source).
